* =============================================================================
* ring.sp: four-stage differential ring with 32 bands
* =============================================================================

.subckt ring vdd vss itune_p itune_n ib_ring band0 band1 band2 band3 band4
+ p0 p1 p2 p3 p4 p5 p6 p7

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* The replica diode carries the tail reference current at the density of one
* stage load device at full switch, so bias_load sits where a fully switched
* output settles. The swing is then one load Vsg below vdd at any supply.
Nbias_main     ib_ring    ib_ring    vss  vss  nmos_lvt  nfin=8   l=40n  $ 10 uA ring mix at 1.25 uA a fin, the stage tail density
Nreplica_sink  bias_load  ib_ring    vss  vss  nmos_lvt  nfin=8   l=40n  $ 1:1 with the diode, 10 uA through the replica
Nreplica_load  bias_load  bias_load  vdd  vdd  pmos_lvt  nfin=8   l=40n  $ 1.25 uA a fin, the density of each load device at full switch
Nbias_fast     itune_p    itune_p    vss  vss  nmos_lvt  nfin=16  l=40n  $ diode for itune_p, about 35 uA at balance
Nbias_slow     itune_n    itune_n    vss  vss  nmos_lvt  nfin=16  l=40n  $ matches Nbias_fast
Cfilter_main  ib_ring    vss        {2000f*cap_scale}  $ holds the tail gates against kickback from the 2f tail node
Cfilter_load  bias_load  vdd        {2000f*cap_scale}  $ holds the load Vsg, on which the frequency depends most

* -----------------------------------------------------------------------------
* Stages
* -----------------------------------------------------------------------------
* Stage k drives p_k and p_k+4 from p_k-1 and p_k+3 (one twist at stage 0)
* and takes its tune input from p_k-2 and p_k+2.
xstage0  vdd  vss  p7  p3  p6  p2  p0  p4  ib_ring  bias_load  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage
xstage1  vdd  vss  p0  p4  p7  p3  p1  p5  ib_ring  bias_load  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage
xstage2  vdd  vss  p1  p5  p0  p4  p2  p6  ib_ring  bias_load  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage
xstage3  vdd  vss  p2  p6  p1  p5  p3  p7  ib_ring  bias_load  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwire_ib_ring    ib_ring    vss  {0.15f*wire_scale}
Cwire_itune_p    itune_p    vss  {0.15f*wire_scale}
Cwire_itune_n    itune_n    vss  {0.15f*wire_scale}
Cwire_bias_load  bias_load  vss  {0.15f*wire_scale}
Cwire_p0         p0         vss  {0.15f*wire_scale}
Cwire_p1         p1         vss  {0.15f*wire_scale}
Cwire_p2         p2         vss  {0.15f*wire_scale}
Cwire_p3         p3         vss  {0.15f*wire_scale}
Cwire_p4         p4         vss  {0.15f*wire_scale}
Cwire_p5         p5         vss  {0.15f*wire_scale}
Cwire_p6         p6         vss  {0.15f*wire_scale}
Cwire_p7         p7         vss  {0.15f*wire_scale}

.ends ring
