* =============================================================================
* tune_vi.sp: differential tune voltage to ring tune currents
* =============================================================================

.subckt tune_vi vdd vss ctrl_p ctrl_n ib_tune itune_p itune_n

* -----------------------------------------------------------------------------
* Degenerated pair
* -----------------------------------------------------------------------------
* Each side has its own sink, so a common-mode move of ctrl_p and ctrl_n
* leaves the split of the two currents alone.
Nbias     ib_tune   ib_tune  vss       vss  nmos_lvt  nfin=4   l=40n  $ 10 uA from the bias
Nsink_p   source_p  ib_tune  vss       vss  nmos_lvt  nfin=8   l=40n  $ twice the diode, 20 uA a side
Nsink_n   source_n  ib_tune  vss       vss  nmos_lvt  nfin=8   l=40n  $ matches Nsink_p
Ninput_p  drain_p   ctrl_p   source_p  vss  nmos_lvt  nfin=64  l=40n  $ 0.3 uA a fin: 0.23 V Vgs leaves the sink 0.1 V at vdd/2
Ninput_n  drain_n   ctrl_n   source_n  vss  nmos_lvt  nfin=64  l=40n  $ matches Ninput_p
Rdegen  source_p  source_n  {20k*res_scale}  $ half the current steers at 0.2 V differential, tt

* -----------------------------------------------------------------------------
* Output mirrors
* -----------------------------------------------------------------------------
Ndiode_p  drain_p  drain_p  vdd  vdd  pmos_lvt  nfin=8   l=40n  $ 2.5 uA a fin at balance
Ndiode_n  drain_n  drain_n  vdd  vdd  pmos_lvt  nfin=8   l=40n  $ matches Ndiode_p
Nout_p    itune_p  drain_p  vdd  vdd  pmos_lvt  nfin=16  l=40n  $ 1:2, about 35 uA into the ring at balance
Nout_n    itune_n  drain_n  vdd  vdd  pmos_lvt  nfin=16  l=40n  $ matches Nout_p

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwire_source_p  source_p  vss  {0.15f*wire_scale}
Cwire_source_n  source_n  vss  {0.15f*wire_scale}
Cwire_drain_p   drain_p   vss  {0.15f*wire_scale}
Cwire_drain_n   drain_n   vss  {0.15f*wire_scale}
Cwire_itune_p   itune_p   vss  {0.15f*wire_scale}
Cwire_itune_n   itune_n   vss  {0.15f*wire_scale}

.ends tune_vi
