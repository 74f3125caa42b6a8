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
Nbias_main     ib_ring    ib_ring    vss  vss  nmos_lvt  nfin=16  l=80n  $ 10 uA ring mix at the stage tails' length and density, 1/60 of a tail
Nreplica_sink  bias_load  tail_gate  vss  vss  nmos_lvt  nfin=16  l=80n  $ 1:1 with the diode, on the tails' own filtered gate
Nreplica_load  bias_load  bias_load  vdd  vdd  pmos_lvt  nfin=8   l=40n  $ 1.25 uA a fin, the density of each load device at full switch
Nbias_fast     itune_p    itune_p    vss  vss  nmos_lvt  nfin=32  l=80n  $ diode for itune_p, about 35 uA at balance, at the tune tails' length
Nbias_slow     itune_n    itune_n    vss  vss  nmos_lvt  nfin=32  l=80n  $ matches Nbias_fast

* Bias filters
* The tail gate moves the ring by about 57 GHz/V (54 GHz/V measured with the
* 40 nm tails, scaled by the tails' gm/I), so the noise of the bias mirrors
* and of the two diodes is filtered at 80 kHz, far below the 10 MHz
* loop crossover, which takes out what the filter lets through. The 10 pF
* also holds the gates against kickback from the 2f tail nodes, so the diode
* nodes keep no capacitor. Each resistor's own 4kTR is rolled off by the same
* pole. Gate leakage drops 20 uV across Rfilter_main and 0.11 mV across
* Rfilter_load at tt (0.04% of frequency); a MOS capacitor in place of the
* ideal one would leak far more (about 3 nA as nmos_lvt at the tail gate).
* As a MOS capacitor 10 pF is about 160,000 fins at l = 40 nm, some 300 um2.
Rfilter_main  ib_ring    tail_gate  {200k*res_scale}  $ 2 us with Cfilter_main; 0.1 nA of tail gate leakage at tt
Cfilter_main  tail_gate  vss        {10p*cap_scale}   $ with 200k, 80 kHz at tt and 60 kHz at ss, 1/125 of the crossover
Rfilter_load  bias_load  load_gate  {200k*res_scale}  $ matches Rfilter_main, so both gates follow a bias step together
Cfilter_load  load_gate  vdd        {10p*cap_scale}   $ to vdd, so that the load Vsg holds against supply steps

* -----------------------------------------------------------------------------
* Stages
* -----------------------------------------------------------------------------
* Stage k drives p_k and p_k+4 from p_k-1 and p_k+3 (one twist at stage 0)
* and takes its tune input from p_k-2 and p_k+2.
xstage0  vdd  vss  p7  p3  p6  p2  p0  p4  tail_gate  load_gate  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage
xstage1  vdd  vss  p0  p4  p7  p3  p1  p5  tail_gate  load_gate  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage
xstage2  vdd  vss  p1  p5  p0  p4  p2  p6  tail_gate  load_gate  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage
xstage3  vdd  vss  p2  p6  p1  p5  p3  p7  tail_gate  load_gate  itune_p  itune_n  band0  band1  band2  band3  band4  ring_stage

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwire_ib_ring    ib_ring    vss  {0.15f*wire_scale}
Cwire_itune_p    itune_p    vss  {0.15f*wire_scale}
Cwire_itune_n    itune_n    vss  {0.15f*wire_scale}
Cwire_bias_load  bias_load  vss  {0.15f*wire_scale}
Cwire_tail_gate  tail_gate  vss  {0.15f*wire_scale}
Cwire_load_gate  load_gate  vss  {0.15f*wire_scale}
Cwire_p0         p0         vss  {0.15f*wire_scale}
Cwire_p1         p1         vss  {0.15f*wire_scale}
Cwire_p2         p2         vss  {0.15f*wire_scale}
Cwire_p3         p3         vss  {0.15f*wire_scale}
Cwire_p4         p4         vss  {0.15f*wire_scale}
Cwire_p5         p5         vss  {0.15f*wire_scale}
Cwire_p6         p6         vss  {0.15f*wire_scale}
Cwire_p7         p7         vss  {0.15f*wire_scale}

.ends ring
