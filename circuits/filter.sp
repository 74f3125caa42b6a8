* =============================================================================
* filter.sp: passive loop filter, one R-C1 and C2 each side
* =============================================================================

.subckt filter vss ctrl_p ctrl_n

* positive side
Rzero_p   ctrl_p zero_p  {9k*res_scale}      $ zero at 2.1 MHz with C1, a fifth of the trimmed 10 MHz crossover
Cint_p    zero_p vss     {8.5p*cap_scale}    $ integrating capacitor
Cshunt_p  ctrl_p vss     {0.35p*cap_scale}   $ C1/C2 = 25, ripple pole near 50 MHz

* negative side
Rzero_n   ctrl_n zero_n  {9k*res_scale}      $ equal to the positive side
Cint_n    zero_n vss     {8.5p*cap_scale}    $ equal to the positive side
Cshunt_n  ctrl_n vss     {0.35p*cap_scale}   $ equal to the positive side

* wire loads
Cwire_zero_p zero_p vss {0.15f*wire_scale}
Cwire_zero_n zero_n vss {0.15f*wire_scale}

.ends filter
