* =============================================================================
* phase_buffer.sp: ring pair to rail-to-rail complementary phases
* =============================================================================

.subckt phase_buffer vdd vss in_p in_n out_p out_n

* -----------------------------------------------------------------------------
* Input coupling and self-bias
* -----------------------------------------------------------------------------
* Rf and Cc give an RC of 3 ns (53 MHz), far below the lowest ring frequency.
* Rf also feeds the first inverter's inverted output back into the ring node
* through Cc, a load near Rf over the inverter's gain. At 8.2 kOhm that took
* 10% off the ring's swing at tt and 25% at ss and raised the tuning gain
* by 14 to 25%. The ring's bands are sized with Cc, Rf and the first
* inverter in place, so none of them may change without the ring.
Cc_p  in_p  a_p  {120f*cap_scale}   $ the gate keeps about 90% of the ring swing
Cc_n  in_n  a_n  {120f*cap_scale}   $ matches Cc_p
Rf_p  b_p   a_p  {25k*res_scale}    $ RC 3 ns with Cc; lower loads the ring, higher settles slower
Rf_n  b_n   a_n  {25k*res_scale}    $ matches Rf_p

* first inverter
* The self-bias cancels only part of this inverter's threshold offset, and the
* rest moves the output phase, so it gets the most units.
Nn1_p  b_p    a_p    vss  vss  nmos_lvt  nfin=4   l=20n m=24   $ 24 units, the largest phase error term
Np1_p  b_p    a_p    vdd  vdd  pmos_lvt  nfin=4   l=20n m=24   $ equal fins put the trip point near vdd/2
Nn1_n  b_n    a_n    vss  vss  nmos_lvt  nfin=4   l=20n m=24   $ matches side p
Np1_n  b_n    a_n    vdd  vdd  pmos_lvt  nfin=4   l=20n m=24   $ matches side p

* -----------------------------------------------------------------------------
* Inverter chain
* -----------------------------------------------------------------------------
* A larger second stage loads b, which slows the first inverter's edge and
* raises its phase error more than the second stage's own offset falls.
Nn2_p  c_p    b_p    vss  vss  nmos_lvt  nfin=4   l=20n m=16   $ next largest offset term, kept light on b
Np2_p  c_p    b_p    vdd  vdd  pmos_lvt  nfin=4   l=20n m=16   $ next largest offset term, kept light on b
Nn2_n  c_n    b_n    vss  vss  nmos_lvt  nfin=4   l=20n m=16   $ matches side p
Np2_n  c_n    b_n    vdd  vdd  pmos_lvt  nfin=4   l=20n m=16   $ matches side p

Nn3_p  d_p    c_p    vss  vss  nmos_lvt  nfin=8   l=20n m=12   $ fanout 1.5 from the second inverter
Np3_p  d_p    c_p    vdd  vdd  pmos_lvt  nfin=8   l=20n m=12   $ fanout 1.5 from the second inverter
Nn3_n  d_n    c_n    vss  vss  nmos_lvt  nfin=8   l=20n m=12   $ matches side p
Np3_n  d_n    c_n    vdd  vdd  pmos_lvt  nfin=8   l=20n m=12   $ matches side p

* output driver
Nn4_p  out_p  d_p    vss  vss  nmos_lvt  nfin=8   l=20n m=16   $ matches the pmos for an even duty cycle
Np4_p  out_p  d_p    vdd  vdd  pmos_lvt  nfin=8   l=20n m=16   $ drives the rising phase edge into the lane load
Nn4_n  out_n  d_n    vss  vss  nmos_lvt  nfin=8   l=20n m=16   $ matches side p
Np4_n  out_n  d_n    vdd  vdd  pmos_lvt  nfin=8   l=20n m=16   $ matches side p

* -----------------------------------------------------------------------------
* Cross-coupled pairs
* -----------------------------------------------------------------------------
* The pairs pull each side's rising edge toward the other side's falling edge,
* which averages the two sides' duty errors.
Nxcn_p  c_n    c_p    vss  vss  nmos_lvt  nfin=4   l=20n m=8   $ half of the second inverter
Nxcp_p  c_n    c_p    vdd  vdd  pmos_lvt  nfin=4   l=20n m=8   $ half of the second inverter
Nxcn_n  c_p    c_n    vss  vss  nmos_lvt  nfin=4   l=20n m=8   $ matches side p
Nxcp_n  c_p    c_n    vdd  vdd  pmos_lvt  nfin=4   l=20n m=8   $ matches side p

* This pair is strong because it halves the rise and fall skew of the pair at
* ss, where the pmos is slowest.
Nxdn_p  d_n    d_p    vss  vss  nmos_lvt  nfin=8   l=20n m=8   $ two thirds of the third inverter
Nxdp_p  d_n    d_p    vdd  vdd  pmos_lvt  nfin=8   l=20n m=8   $ two thirds of the third inverter
Nxdn_n  d_p    d_n    vss  vss  nmos_lvt  nfin=8   l=20n m=8   $ matches side p
Nxdp_n  d_p    d_n    vdd  vdd  pmos_lvt  nfin=8   l=20n m=8   $ matches side p

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cw_ap   a_p     vss  {0.15f*wire_scale}
Cw_an   a_n     vss  {0.15f*wire_scale}
Cw_bp   b_p     vss  {0.15f*wire_scale}
Cw_bn   b_n     vss  {0.15f*wire_scale}
Cw_cp   c_p     vss  {0.15f*wire_scale}
Cw_cn   c_n     vss  {0.15f*wire_scale}
Cw_dp   d_p     vss  {0.15f*wire_scale}
Cw_dn   d_n     vss  {0.15f*wire_scale}
Cw_outp out_p   vss  {0.15f*wire_scale}
Cw_outn out_n   vss  {0.15f*wire_scale}

.ends phase_buffer
