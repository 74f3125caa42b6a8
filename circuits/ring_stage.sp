* =============================================================================
* ring_stage.sp: differential delay stage with signed tune transconductor
* =============================================================================

.subckt ring_stage vdd vss in_p in_n ff_p ff_n out_p out_n bias_main bias_load
+ bias_fast bias_slow band0 band1 band2 band3 band4

* -----------------------------------------------------------------------------
* Delay cell
* -----------------------------------------------------------------------------
Npair_p1  out_n  in_p       tail  vss  nmos_lvt  nfin=4  l=40n m=32   $ 128 fins: 2.3 uA a fin at balance keeps Vgs low for tail headroom
Npair_n1  out_p  in_n       tail  vss  nmos_lvt  nfin=4  l=40n m=32   $ matches Npair_p
Ntail     tail   bias_main  vss   vss  nmos_lvt  nfin=4  l=80n m=240  $ 60 times the bias diode; 240 units at 80 nm keep the density, and 960 coupled the start into the tail gate
Nload_p1  out_p  bias_load  vdd   vdd  pmos_lvt  nfin=4  l=40n m=60   $ 240 fins: 1.25 uA a fin at full switch, the replica density
Nload_n1  out_n  bias_load  vdd   vdd  pmos_lvt  nfin=4  l=40n m=60   $ matches Nload_p
Ndiode_p1 out_p  out_p      vdd   vdd  pmos_lvt  nfin=4  l=40n m=60   $ equal to Nload_p, so the load is symmetric about the swing
Ndiode_n1 out_n  out_n      vdd   vdd  pmos_lvt  nfin=4  l=40n m=60   $ matches Ndiode_p

* -----------------------------------------------------------------------------
* Signed tune transconductor
* -----------------------------------------------------------------------------
* The fast pair adds the input of two stages back in phase with the main pair,
* the slow pair subtracts it. The tune currents set the net sign and size.
Nfast_p1    out_n      ff_p       tail_fast  vss  nmos_lvt  nfin=4  l=40n m=8   $ 32 fins: +-10% of frequency at 0.2 V of tune
Nfast_n1    out_p      ff_n       tail_fast  vss  nmos_lvt  nfin=4  l=40n m=8   $ matches Nfast_p
Nfast_tail  tail_fast  bias_fast  vss        vss  nmos_lvt  nfin=4  l=80n m=10  $ 5:4 with the tune diode in ring.sp at its density; twice the units and length cut the current error
Nslow_p1    out_p      ff_p       tail_slow  vss  nmos_lvt  nfin=4  l=40n m=8   $ matches Nfast_p
Nslow_n1    out_n      ff_n       tail_slow  vss  nmos_lvt  nfin=4  l=40n m=8   $ matches Nslow_p
Nslow_tail  tail_slow  bias_slow  vss        vss  nmos_lvt  nfin=4  l=80n m=10  $ matches Nfast_tail

* -----------------------------------------------------------------------------
* Band loads
* -----------------------------------------------------------------------------
* The stage sees about 36 fF of its own devices, the buffer input and wire, so
* Cfixed and 31 units span about 2.48 to 6.11 GHz at tt and mid-tune. That
* leaves band 0 above 4.75 GHz and band 31 below 3.25 GHz through the process,
* res_scale and cap_scale spread, which moves the frequency by 0.81 to 1.29
* times.
Cfixed_p  out_p  vss      {13f*cap_scale}     $ the larger buffer input and tails add about 5 fF; band 0 keeps its margin at ss
Cfixed_n  out_n  vss      {13f*cap_scale}     $ matches Cfixed_p
Cband0_p  out_p  band0_p  {2.3f*cap_scale}    $ 2.3 fF a unit: 31 units take tt down to 2.48 GHz at mid-tune
Cband1_p  out_p  band1_p  {4.6f*cap_scale}    $ 2 units
Cband2_p  out_p  band2_p  {9.2f*cap_scale}    $ 4 units
Cband3_p  out_p  band3_p  {18.4f*cap_scale}   $ 8 units
Cband4_p  out_p  band4_p  {36.8f*cap_scale}   $ 16 units
Cband0_n  out_n  band0_n  {2.3f*cap_scale}    $ matches Cband0_p
Cband1_n  out_n  band1_n  {4.6f*cap_scale}    $ matches Cband1_p
Cband2_n  out_n  band2_n  {9.2f*cap_scale}    $ matches Cband2_p
Cband3_n  out_n  band3_n  {18.4f*cap_scale}   $ matches Cband3_p
Cband4_n  out_n  band4_n  {36.8f*cap_scale}   $ matches Cband4_p
Nswitch0_p  band0_p  band0  vss  vss  nmos_lvt  nfin=10  l=20n m=1   $ 10 fins a unit: on-resistance times capacitance about 2 ps
Nswitch1_p  band1_p  band1  vss  vss  nmos_lvt  nfin=10  l=20n m=2   $ one unit for each of its two capacitor units
Nswitch2_p  band2_p  band2  vss  vss  nmos_lvt  nfin=10  l=20n m=4   $ four units, as Cband2 holds four
Nswitch3_p  band3_p  band3  vss  vss  nmos_lvt  nfin=10  l=20n m=8   $ eight units, as Cband3 holds eight
Nswitch4_p  band4_p  band4  vss  vss  nmos_lvt  nfin=10  l=20n m=16  $ sixteen units, as Cband4 holds sixteen
Nswitch0_n  band0_n  band0  vss  vss  nmos_lvt  nfin=10  l=20n m=1   $ matches Nswitch0_p
Nswitch1_n  band1_n  band1  vss  vss  nmos_lvt  nfin=10  l=20n m=2   $ matches Nswitch1_p
Nswitch2_n  band2_n  band2  vss  vss  nmos_lvt  nfin=10  l=20n m=4   $ matches Nswitch2_p
Nswitch3_n  band3_n  band3  vss  vss  nmos_lvt  nfin=10  l=20n m=8   $ matches Nswitch3_p
Nswitch4_n  band4_n  band4  vss  vss  nmos_lvt  nfin=10  l=20n m=16  $ matches Nswitch4_p

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwire_tail       tail       vss  {0.15f*wire_scale}
Cwire_tail_fast  tail_fast  vss  {0.15f*wire_scale}
Cwire_tail_slow  tail_slow  vss  {0.15f*wire_scale}
Cwire_band0_p    band0_p    vss  {0.15f*wire_scale}
Cwire_band1_p    band1_p    vss  {0.15f*wire_scale}
Cwire_band2_p    band2_p    vss  {0.15f*wire_scale}
Cwire_band3_p    band3_p    vss  {0.15f*wire_scale}
Cwire_band4_p    band4_p    vss  {0.15f*wire_scale}
Cwire_band0_n    band0_n    vss  {0.15f*wire_scale}
Cwire_band1_n    band1_n    vss  {0.15f*wire_scale}
Cwire_band2_n    band2_n    vss  {0.15f*wire_scale}
Cwire_band3_n    band3_n    vss  {0.15f*wire_scale}
Cwire_band4_n    band4_n    vss  {0.15f*wire_scale}
Cwire_out_p      out_p      vss  {0.15f*wire_scale}
Cwire_out_n      out_n      vss  {0.15f*wire_scale}

.ends ring_stage
