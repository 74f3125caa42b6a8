=====================================
Receive Clock PLL: Datasheet
=====================================

1. Design
=========

The receive clock PLL multiplies a 250 MHz reference by N = 13 to 19 and
delivers eight phases, 45 degrees apart, from 3.25 to 4.75 GHz to the four
lanes of a serial-link macro. It is an integer-N charge-pump loop on ASAP7
low-threshold FinFETs (nmos_lvt, pmos_lvt), supplied at 0.7 V ±5% and
specified from -40 to 125 °C. Every analog block is a hand-written transistor
subcircuit.

The oscillator is a four-stage differential ring with one twist. Each stage is
an NMOS pair on a 1.2 mA tail with replica-biased PMOS loads. Coarse frequency
is set by 32 bands of binary-weighted switched capacitors on every output, and
a higher band code gives a lower frequency. Fine tuning uses no varactor. Each
stage carries a signed transconductor, a fast and a slow pair both fed from
the stage two positions back (90 degrees earlier). The tune currents itune_p
and itune_n are the tails of those two pairs, so steering current from one to
the other moves the stage's net feed-forward transconductance from positive
(faster) to negative (slower). A degenerated V-to-I converts the differential
control voltage ctrl_p - ctrl_n into the two tune currents, and a common-mode
move of the control pair leaves their split alone to first order.

The loop is closed by a tri-state PFD with NAND reset, a differential
current-steering pump with CMFB and a passive filter on each side. Icp is
(16 + trim) × 1.4 µA of the bias current's mirror, so mid-scale is about
45 µA. The filter has R = 9 kΩ in series with C1 = 8.5 pF and C2 = 0.35 pF in
shunt on each side. The divider is four TSPC 2/3 cells with range extension,
clocked from ph0, with equal dummy loads on ph1 to ph7. The bias is a
resistor-referenced beta multiplier with a start-up leg. It also makes
vcm = vdd/2 from a resistive divider and the preset taps vcm ± 50 mV.

2. Pins
=======

The ports of pll_core are listed in the following table. Digital inputs are
CMOS levels from the calibration logic.

================  =========  ====================================================
Port              Direction  Description
================  =========  ====================================================
vdd, vss          supply     0.7 V
ref_in            input      250 MHz reference
ph0 to ph7        output     Eight phases, 45 degrees apart, to the lane wires
div_out           output     Divided clock to the logic and the PFD
band[4:0]         input      Band code, 0 fastest
trim[4:0]         input      Pump current code, Icp = (16 + trim) × 1.4 µA
div_mod[4:0]      input      N in binary, 8 to 31; bit 4 high selects four cells
pfd_en            input      Low holds both PFD flip-flops in reset
preset[1:0]       input      00 loop closed, 01 mid-scale, 10 tune low, 11 tune high
================  =========  ====================================================

3. Operating conditions
=======================

Every figure is given at one of the corners in the following table. The kit
has no passive models, so the ±15% spread of resistors and capacitors enters
through res_scale and cap_scale. Every net carries 0.15 fF of wire, and each
phase carries 30 fF of lane wire, four INVx2_ASAP7_75t_L receiver inputs and
one divider input or its dummy.

======  =======  =======  ================  =========  =========
Corner  Process  vdd (V)  Temperature (°C)  res_scale  cap_scale
======  =======  =======  ================  =========  =========
tt      tt       0.700    25                1.00       1.00
ss      ss       0.665    125               1.15       1.15
ff      ff       0.735    -40               0.85       0.85
======  =======  =======  ================  =========  =========

4. Results
==========

The rows of the specification, with the run behind each figure, are tabled
in the README. The block figures below come from the block benches, run on the
schematic at each corner as named, and explain those rows.

The oscillator and pump figures are given in the following table.

=======================================  ========  ========  ========  =========================
Figure                                   tt        ss        ff        Run
=======================================  ========  ========  ========  =========================
Band picked for 4 GHz                    11        14        16        lock bench, ring search
Local Kvco at the lock point (GHz/V)     1.77      1.87      1.51      lock bench, ring bisection
Kvco, band 0 / band 31 secant (GHz/V)    1.92/1.19                     ring bench, tt
Ring and V-to-I current (mA)             4.30                          ring bench, tt, band 11
Icp at trim 16 (µA)                      47.0      55.9      44.2      pump bench
Charge gain in pulses (µA)               43.1      51.3      40.7      pump bench
Icp at trim 0 and 31, share of trim 16   0.50/1.46                     pump bench, tt
Least voltage across a pump source (V)   0.209     0.173     0.235     pump bench
PFD reset pulse (ps)                     62.7      83.4      49.4      pump bench
PFD and pump static offset (ps)          -0.27     -0.33     -0.26     pump bench, tune 0
PFD and pump power (µW)                  114       129       113       pump bench
=======================================  ========  ========  ========  =========================

The power at tt splits as in the following table. The whole loop's figure is
the lock bench's, and the parts are the block benches' at 4 GHz.

========================================  ===========  ===========================
Block                                     Power (mW)   Run
========================================  ===========  ===========================
Ring and tune V-to-I                      3.0          ring bench, band 11
Four phase buffers into their lane loads  1.95         phase buffer bench
Bias                                      0.10         bias bench
PFD and pump                              0.11         pump bench
Divider                                   0.02         divider bench
Whole loop in lock                        4.64         lock bench
========================================  ===========  ===========================

The ring's band coverage at tune ±0.2 V is 2.74 to 5.30 GHz at tt, 2.85 to
5.81 GHz at ss and 3.06 to 5.52 GHz at ff, against 3.25 to 4.75 GHz. A band
step is at most about 2% of frequency against a fine range of about 16%, so
adjacent bands overlap by 86 to 87%. With doubled wire loads the fastest band
falls by 2.0% and the slowest at ff by 0.6% (ring bench ends, schematic).
At a fixed process the frequency rises by about 64% from -40 to 125 °C, so a
band picked at one end of the temperature range does not reach 4 GHz at the
other. The band_hold row fails, and the range rows fail at the crossings
(ss at -40 °C, ff at 125 °C).

5. Caveats
==========

The jitter, loop bandwidth and phase margin rows, the phase spacing over
mismatch and the logic rows are not built yet and stand on the pending list.
No figure here is a random-jitter or phase-noise figure. ngspice has no
periodic noise analysis and its devices are silent in transient, so such
figures will be estimates from simulated sensitivities and BSIM-CMG's default
noise parameters, since the model cards carry none.
