* =============================================================================
* lane_load.sp: lane wire and four lane receivers on one phase
* =============================================================================

.subckt lane_load vdd_lane vss ph

* -----------------------------------------------------------------------------
* Lane wire
* -----------------------------------------------------------------------------
Cw_lane  ph  vss  {30f*wire_scale}                          $ lane wire of one phase

* -----------------------------------------------------------------------------
* Receivers
* -----------------------------------------------------------------------------
* Four INVx2_ASAP7_75t_L inputs lumped as one inverter of four times the fins.
Nrx_n  rx  ph  vss       vss       nmos_lvt  nfin=24  l=20n   $ four cells of two 3-fin nmos each
Nrx_p  rx  ph  vdd_lane  vdd_lane  pmos_lvt  nfin=24  l=20n   $ four cells of two 3-fin pmos each
Cw_rx    rx  vss  {4*0.15f*wire_scale}                      $ four receiver output nets

.ends lane_load
