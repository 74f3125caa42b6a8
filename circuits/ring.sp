* =============================================================================
* ring.sp: four-stage differential ring with 32 bands
* =============================================================================

.subckt ring vdd vss itune_p itune_n ib_ring band0 band1 band2 band3 band4
+ p0 p1 p2 p3 p4 p5 p6 p7 bias_start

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
* The tail gate moves the ring by about 57 GHz/V, so the filters roll off the
* noise of the bias mirrors and diodes above their pole. A resistor's own
* 4kTR is not removed: above the pole it reaches the gate as 4kT/(R w^2 C^2),
* so it falls only as 1/(R C^2). Rfilter_main is therefore 800 kOhm, which
* halves its part of the jitter against 200 kOhm. The 10 pF also holds the
* gates against kickback from the 2f tail nodes, so the diode nodes keep no
* capacitor.
*
* Only a metal finger capacitor serves for Cfilter_main. A 10 pF MOS
* capacitor leaks about 1.3 nA at 25 C and 3 nA at 125 C, which would drop
* 1 to 2.4 mV across 800 kOhm, several percent of frequency. The kit has no
* capacitor device, so both capacitors here are ideal. Gate leakage of the
* tails and the replica devices still flows through the resistors, see the
* drops beside them.
Rfilter_main  ib_ring    tail_gate  {800k*res_scale}  $ 8 us with Cfilter_main; leakage drops 50 uV at tt, at most 87 uV (ss, 125 C)
Cfilter_main  tail_gate  vss        {10p*cap_scale}   $ metal; with 800k a pole 500 times below the 10 MHz crossover
Rfilter_load  bias_load  load_gate  {200k*res_scale}  $ the smaller noise share; leakage drops -114 uV at tt, -271 uV at ss 125 C, four times that at 800k
Cfilter_load  load_gate  vdd        {10p*cap_scale}   $ to vdd, so that the load Vsg holds against supply steps

* Start-up
* The filters start from 0 V and from vdd at power-up, and through the
* resistors they would settle over tens of us. While bias_start is high each
* resistor is shorted, so the diodes charge the capacitors directly and the
* gates sit at their settled voltages when it falls.
Ninvert_p     bias_start_b  bias_start    vdd        vdd  pmos_lvt  nfin=2  l=20n  $ small, drives only the load switch gate
Ninvert_n     bias_start_b  bias_start    vss        vss  nmos_lvt  nfin=2  l=20n  $ as Ninvert_p
Nstart_main   ib_ring       bias_start    tail_gate  vss  nmos_lvt  nfin=8  l=20n  $ 2 kOhm on at ss -40 C, under the diode's 1/gm; off above 0.9 GOhm hot
Nstart_load   bias_load     bias_start_b  load_gate  vdd  pmos_lvt  nfin=16 l=20n  $ twice the fins, as its Vsg is the smaller; 2.2 kOhm on at ss -40 C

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
Cwire_ib_ring       ib_ring       vss  {0.15f*wire_scale}
Cwire_itune_p       itune_p       vss  {0.15f*wire_scale}
Cwire_itune_n       itune_n       vss  {0.15f*wire_scale}
Cwire_bias_load     bias_load     vss  {0.15f*wire_scale}
Cwire_tail_gate     tail_gate     vss  {0.15f*wire_scale}
Cwire_load_gate     load_gate     vss  {0.15f*wire_scale}
Cwire_bias_start    bias_start    vss  {0.15f*wire_scale}
Cwire_bias_start_b  bias_start_b  vss  {0.15f*wire_scale}
Cwire_p0            p0            vss  {0.15f*wire_scale}
Cwire_p1            p1            vss  {0.15f*wire_scale}
Cwire_p2            p2            vss  {0.15f*wire_scale}
Cwire_p3            p3            vss  {0.15f*wire_scale}
Cwire_p4            p4            vss  {0.15f*wire_scale}
Cwire_p5            p5            vss  {0.15f*wire_scale}
Cwire_p6            p6            vss  {0.15f*wire_scale}
Cwire_p7            p7            vss  {0.15f*wire_scale}

.ends ring
