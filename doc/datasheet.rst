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
subcircuit, and the calibration and monitor logic is synthesisable
SystemVerilog.

The oscillator is a four-stage differential ring with one twist. Each stage is
an NMOS pair on a tail of about 600 µA at tt with symmetric PMOS loads, a
current-source load with an equal diode across it, so the low level sits one
load Vsg below vdd at any supply and the swing is about 0.2 V a side. Coarse
frequency is set by 32 bands of binary-weighted switched capacitors on every
output, and a higher band code gives a lower frequency. Fine tuning uses no
varactor. Each stage carries a signed transconductor, a fast and a slow pair
both fed from the stage two positions back (90 degrees earlier). The tune
currents itune_p and itune_n are the tails of those two pairs, so steering
current from one to the other moves the stage's net feed-forward
transconductance from positive (faster) to negative (slower). The fine range
is about ±10% at ±0.2 V of differential tune. Every wide device of the
stage is a set of 4-fin or 10-fin units, so that each unit draws its own
share of the threshold spread. The tails, which set each stage's delay, are
240 units at 80 nm and the tune tails 10 units at 80 nm, which lowers their
current error under mismatch at the same density (design notes, section
5.28). The tail gate takes its bias through 800 kΩ and the load gate
through 200 kΩ, each into 10 pF (poles at 20 and 80 kHz), far below the
10 MHz loop crossover, so that the noise of the bias mirrors does not reach
the stages. A filter resistor's own noise is not removed, because above the
pole it reaches the gate as 4kT/(R ω² C²), so the tail resistor, to which
the ring is the more sensitive, is the larger (design notes, section 5.34).
Both capacitors must be metal finger capacitors (section 6). At power-up
two switches short the filter resistors while the logic holds bias_start
high, from reset until 512 reference cycles after its release, so the
bias diodes charge the capacitors directly and the filters have settled
before the first band count (section 5.12).

Each ring pair drives a phase buffer: an AC-coupled, self-biased first
inverter of 24 units (Cc 120 fF, Rf 25 kΩ, an RC of 3 ns), two more
inverters and an output driver into the lane load, with cross-coupled
inverters that hold each pair of outputs complementary.

The tune V-to-I is a degenerated NMOS pair whose current difference is
mirrored onto two fixed currents, so itune_p + itune_n is set by the bias and
does not follow the control's common mode, even where the pair's own sinks
leave saturation. Most of the degeneration is two NMOS in triode, whose
resistance rises with temperature, so that the pair's gain falls 13 to 20%
from -40 to 125 °C at every process. That offsets most of the ring's own
rise in tuning sensitivity, about 23% over the range, and holds the
crossover within its row when the trim is frozen at one end of the range
(design notes, section 5.25).

The bias holds a PTAT loop (ΔVgs over a resistor) and a CTAT loop (the Vgs of
a low-density device over a resistor). The ring mix (4 parts PTAT to 17 CTAT)
feeds the ring tail and the V-to-I, and it falls about 29% from -40 to 125 °C,
as much as the ring's devices speed up, so the frequency at a fixed band is
flat over temperature. The flat mix (10 to 11) feeds the pump unit and the
preset taps and stays within 2% over temperature. No branch is referenced to
the supply. vcm is vdd/2 from a resistive divider.

The loop is closed by a tri-state PFD with NAND reset, a differential
current-steering pump with CMFB and a passive filter on each side. Icp is
(16 + trim) × 1 µA of the flat mix's mirror, about 31 µA at mid-scale. The
pump's sinks, sources and steering switches are 4-fin units. The
filter has R = 9 kΩ in series with C1 = 8.5 pF and C2 = 0.35 pF in shunt on
each side. The divider is four TSPC 2/3 cells with range extension, clocked
from ph0, with equal dummy loads on ph1 to ph7.

The logic calibrates the loop after reset. A binary search with a sixth
window picks the band whose count over 1024 reference cycles is nearest 1024
at mid-scale tune. The trim then counts four windows at each tune preset and
sets the pump code from the count difference, code = clamp(round(11000 /
Δcount) − 16, 0, 31), which holds the crossover near 10 MHz whatever the
resistor spread, bias current, N and Kvco. The loop is then closed and lock
is declared. The same counter serves as the frequency monitor.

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
trim[4:0]         input      Pump current code, Icp = (16 + trim) × 1 µA
div_mod[4:0]      input      N in binary, 13 to 19; bit 4 high selects four cells
pfd_en            input      Low holds both PFD flip-flops in reset
preset[1:0]       input      00 loop closed, 01 mid-scale, 10 tune low, 11 tune high
bias_start        input      High shorts both ring bias filter resistors (start-up)
================  =========  ====================================================

The ports of the logic's top level, rxpll_logic, are listed in the following
table. It runs on the reference clock.

================  =========  ====================================================
Port              Direction  Description
================  =========  ====================================================
ref_clk           input      250 MHz reference
rst_n             input      Asynchronous reset, released on each clock. It must
                             come from a power-on reset (section 4)
div_out           input      Divided clock from pll_core
reg_addr[2:0]     input      Register address
reg_wdata[15:0]   input      Write data
reg_write         input      Write strobe, one reference cycle
reg_rdata[15:0]   output     Read data, one cycle after reg_addr
bias_start        output     High from reset until 512 reference cycles after release
band, trim,       output     The pll_core codes above
div_mod, pfd_en,
preset
================  =========  ====================================================

3. Registers
============

The registers are given in the following table. A DIVIDE write outside 13 to
19 is refused whole, keeps the old N and sets bad_n.

=======  ======  ===================================================================
Address  Name    Fields
=======  ======  ===================================================================
0        CTRL    0 enable, 1 start (self-clearing), 2 band override, 3 trim override,
                 4 open loop
1        DIVIDE  4:0 N, 13 to 19 (reset 16)
2        BAND    4:0 override on write, band in use on read
3        TRIM    4:0 override on write, trim in use on read
4        STATUS  0 locked, 1 lost_lock (sticky, write 1 to clear), 2 cal_done,
                 3 cal_fail, 4 band_out_of_range, 5 trim_limit, 6 bad_n, 7 bias_start,
                 11:8 state
5        COUNT   11:0 last monitor count
6        FREQ    15:0 output frequency in MHz, count × N × 250 / 1024
7        KVCO    15:0 count difference measured by the trim
=======  ======  ===================================================================

4. Operating conditions
=======================

Every figure is given at one of the corners in the following table. The kit
has no passive models, so the ±15% spread of resistors and capacitors enters
through res_scale and cap_scale. Every net carries 0.15 fF of wire, and each
phase carries 30 fF of lane wire, four INVx2_ASAP7_75t_L receiver inputs and
one divider input or its dummy. Mismatch is a threshold offset (BSIM-CMG
delvtrand) of 12 mV at one sigma for each transistor instance, 12 mV/√m for
an instance of m units, drawn from the fixed seeds 1 to 30.

======  =======  =======  ================  =========  =========
Corner  Process  vdd (V)  Temperature (°C)  res_scale  cap_scale
======  =======  =======  ================  =========  =========
tt      tt       0.700    25                1.00       1.00
ss      ss       0.665    125               1.15       1.15
ff      ff       0.735    -40               0.85       0.85
======  =======  =======  ================  =========  =========

The crossings in the following table are run once a block outside CI
(`make crossings`).

==================  =======  =======  ================  =========  =========
Crossing            Process  vdd (V)  Temperature (°C)  res_scale  cap_scale
==================  =======  =======  ================  =========  =========
slow_cold           ss       0.665    -40               1.15       1.15
fast_hot_low        ff       0.665    125               0.85       0.85
slow_fast_passives  ss       0.665    125               0.85       0.85
fast_slow_passives  ff       0.735    -40               1.15       1.15
==================  =======  =======  ================  =========  =========

rst_n must come from a power-on reset that is also asserted on any supply
dip that can upset the bias. bias_start, which shorts the ring's bias
filter resistors, is set only by reset. Without it the 800 kΩ tail filter
recovers with its own time constant of 8 to 11 µs at tt and ss (section
5.12), while the logic allows about 1 µs (256 reference cycles) of settling
before each count of a calibration, so a re-calibration after such a dip
would count a ring that has not settled.

5. Results
==========

The rows of the specification at every corner, with the run behind each
figure, are tabled in the README. The tables below give the block figures
behind them. Every figure comes from the schematic (transistor netlists with
estimated wire loads, nothing extracted) unless it says model.

5.1 Oscillator and pump
-----------------------

The oscillator, tune and pump figures at each corner are given in the
following table, from the ring, ring_hold, tune and pump benches of the CI
run of commit 7fa09c8 (schematic). The ring bench reads the overlap on the
bands 0 to 4, 7, 8, 15, 16, 23, 24, 30 and 31, which hold the largest steps
and the carries of the band code. A run over all 32 bands at tt (commit
45348f4) gave the same worst pair, bands 1 and 2.

==========================================  =======  =======  =======  =========
Figure                                      tt       ss       ff       Bench
==========================================  =======  =======  =======  =========
Lowest frequency, band 31 at -0.2 V (GHz)   2.176    1.772    2.733    ring
Highest frequency, band 0 at +0.2 V (GHz)   6.894    5.988    8.008    ring
Band 0 at mid-tune (GHz)                    6.110    5.302    6.990    ring
Band 31 at mid-tune (GHz)                   2.477    2.011    3.134    ring
Worst adjacent overlap (%)                  83.6     81.8     87.5     ring
Band step over fine range                   0.164    0.182    0.125    ring
Kvco, band 0 (GHz/V)                        3.80     3.25     4.72     ring
Kvco, band 16 (GHz/V)                       2.20     1.79     2.91     ring
Kvco, band 31 (GHz/V)                       1.56     1.24     2.13     ring
band_hold margin (MHz)                      468.7    350.5    443.3    ring_hold
Slowest band at tune-low preset (GHz)       2.328    1.885    2.936    ring_hold
Fastest band at tune-high preset (GHz)      6.500    5.632    7.468    ring_hold
Differential over common-mode slope         20391    2342     22246    tune
Differential slope (GHz/V)                  2.684    2.655    2.845    tune
Least V-to-I output device margin (mV)      124      81       150      tune
Least V-to-I pair sink margin (mV)          -51      -55      -40      tune
Least pump source or sink voltage (V)       0.222    0.205    0.240    pump
CMFB error, control common mode (mV)        6.67     8.75     10.50    pump
Icp at trim 16 (µA)                         31.5     28.4     36.6     pump
PFD reset pulse (ps)                        62.5     83.1     49.3     pump
PFD and pump static offset (ps)             -0.28    -0.34    -0.26    pump
==========================================  =======  =======  =======  =========

The ring holds its band over temperature and supply. At tt, band 10 at
mid-tune reads 3.942, 4.012 and 4.000 GHz at -40, 25 and 125 °C, and supply
pushing is 1.05 to 1.69 GHz/V at a fixed band (ring bench deck, commit
45348f4). The ring and tune V-to-I draw about 2.8 mA at tt.

5.2 Bias
--------

The bias mixes over temperature are given in the following table, from the
bias bench (`python3 -m rxpll.bias --corner CORNER`, a steady copy of the
bias swept over temperature at the corner's process, supply and passives,
read into the consumers' own input diodes, commit dc7d27e, schematic). The
bias starts from a 1 µs supply ramp in 3.0, 3.6 and 2.1 ns at tt, ss and ff.

======  ====================================  =======  ====================================  =======  =========
Corner  Ring mix at -40, 25, 125 °C (µA)      Change   Flat mix at -40, 25, 125 °C (µA)      Change   Taps (mV)
======  ====================================  =======  ====================================  =======  =========
tt      10.51, 9.572, 7.683                   -29.5%   9.127, 9.213, 9.199                   +0.8%    45.1, 47.4
ss      9.273, 8.550, 7.044                   -26.1%   7.982, 8.106, 8.162                   +2.2%    46.0, 48.6
ff      12.25, 11.08, 8.742                   -31.7%   10.74, 10.80, 10.73                   -0.1%    44.4, 47.0
======  ====================================  =======  ====================================  =======  =========


5.3 Crossings
-------------

Every block's shortest bench and the lock bench were run once at each
crossing of the corner ranges (`make -j4 crossings`, schematic). The ring,
ring_hold, tune, pump, phase buffer, divider and bias benches ran on commit
dc7d27e. The lock bench ran on commit c676a1e, whose ten cycles start 3 ps
from the PFD and pump offset, except at slow and cold, where its settling
figures come from that run and its ten cycles from commit a6d1a03 (2.5 ps
from the offset, with the second free run of design notes, section 7.21).
The circuits were those of this release before the tune V-to-I of design
notes, section 5.25, and the figures below are of those circuits. With that
V-to-I the tune bench ran at all four crossings (cm_rejection 236 to
289118, least pair sink margin -28 to -73 mV) and the ring and ring_hold
benches at slow and cold (range 1.637 to 5.664 GHz, overlap 81.0%, end
bands 5.046 and 1.850 GHz, band_hold 272.2 MHz), every row met (commit
f3f9413, schematic); the other benches were not run again there, and the
item stands on the pending list. The earlier figures are given in the
following table. At ss with
fast passives the fast bands settle later than the ring bench's first window
allows, so the ring, ring_hold and tune benches timed every run of that
crossing from 2.5 ns (design notes, section 5.16). The divider bench there
is the bare divider behind a bench driver, which counts N = 13 to 19 at 2.3
and 6.7 GHz and searches for its highest clock at N = 19 in steps of 1.5
times up to 20 GHz. Where it reads > 15.1, the divider counted right at
every step below 20 GHz.

==========================================  ==========  ============  ==================  ==================
Figure                                      slow_cold   fast_hot_low  slow_fast_passives  fast_slow_passives
==========================================  ==========  ============  ==================  ==================
Lowest frequency, band 31 at -0.2 V (GHz)   1.658       2.747         2.818               1.703
Highest frequency, band 0 at +0.2 V (GHz)   5.582       7.590         8.018               5.328
Band 0 at mid-tune (GHz)                    5.048       6.829         7.195               4.839
Band 31 at mid-tune (GHz)                   1.850       3.132         3.178               1.889
Worst adjacent overlap (%)                  78.4        85.0          84.6                78.0
band_hold margin (MHz)                      219.8       219.9         83.2                355.6
Slowest band at tune-low preset (GHz)       1.742       2.960         2.988               1.806
Fastest band at tune-high preset (GHz)      5.345       7.217         7.630               5.053
Differential over common-mode slope         3082        1510          3065                5560
Least V-to-I pair sink margin (mV)          -106        -88           -123                -78
Least pump source or sink voltage (V)       0.193       0.212         0.192               0.246
CMFB error (mV)                             21.5        12.1          6.3                 8.5
Icp at trim 16 (µA)                         26.6        36.9          40.0                26.7
PFD reset pulse (ps)                        69.9        63.9          83.2                49.3
PFD and pump static offset (ps)             -0.27       -0.32         -0.34               -0.27
Buffer duty at 3.25 and 4.75 GHz (%)        49.9, 49.8  49.9, 49.9    49.7, 49.6          50.0, 50.0
Buffer pair delay spread (ps)               0.37, 0.40  0.24, 0.25    0.87, 0.88          0.08, 0.03
Divider miscounts                           0           0             0                   0
Divider's highest clock at N = 19 (GHz)     13.8        > 15.1        12.6                > 15.1
Bias start-up from a 1 µs ramp (ns)         6.6         1.6           2.2                 3.7
Ring mix over -40 to 125 °C (%)             -26.1       -31.7         -21.8               -36.5
Flat mix over -40 to 125 °C (%)             +2.2        +0.1          +4.8                -2.8
Least bias device saturation margin (mV)    8.0         161.2         91.6                151.5
Lock, wander over the last 16 cycles (ps)   0.61        0.65          0.69                1.23
Lock, static phase (ps)                     0.57        1.98          0.12                2.85
Lock, reference spur (dBc)                  -75.9       -74.9         -74.3               -73.2
Lock, model agreement (%)                   2.3         3.2           1.3                 3.5
Lock, ten cycles: count and sign errors     0, 0        0, 0          0, 0                0, 0
Lock, ten cycles: peak-to-peak error (ps)   2.75        4.20          4.47                3.48
Lock, power (mW)                            2.99        4.31          3.79                4.19
==========================================  ==========  ============  ==================  ==================

Every row of the ring, hold, preset, end-band, common-mode, pump and
divider benches, and every lock row, is met at every crossing. The V-to-I
pair sinks leave saturation there as at the locked corners (the tune-split item on the
pending list). Three figures have less room than at the locked corners and
are judged by no row: the bias's least saturation margin is 8 mV at slow
and cold, the CMFB error there is 21.5 mV against the 25 mV of the own row at
the locked corners, and the PFD reset pulse at fast with slow passives is
49.3 ps, just under the plan's 50 to 85 ps.

5.4 Loop after trim
-------------------

The blocks bench fits the core model to the transistor benches at the
corner (tuning curves of the bands that the search visits, the preset tunes
through the real taps, the pump current of every code and the filter as the
netlist gives it), runs the logic in Icarus around it for N = 13 to 19, and
computes the loop figures at the local Kvco of each lock point with the code
that the logic returns. The held figures freeze each N's band and code and
refit at the other end of the temperature range (tt: -40 and 125 °C, ss:
-40 °C, ff: 125 °C). The loop figures come from the model on fitted
transistor benches. The divider counts come from the transistor divider
behind one phase buffer with its lane and divider loads, driven through the
ring stage's output resistance by a source with the ring's frequency, swing,
mean and edge at its slowest and fastest setting, read from the fit's own
ring runs at the corner. Each code is held for two divider periods and
judged on the second. At tt this counted the same pairs as the divider on
the running ring, for half the CPU (design notes, section 6.7).

====================================  =======  =======  =======
Figure                                tt       ss       ff
====================================  =======  =======  =======
Trimmed crossover, least (MHz)        9.69     9.64     10.05
Trimmed crossover, greatest (MHz)     10.25    10.17    10.14
Least phase margin (deg)              60.1     59.5     58.9
Closed-loop -3 dB, least (MHz)        16.3     16.6     16.6
Closed-loop -3 dB, greatest (MHz)     17.4     17.8     16.8
Least trim distance from a clamp      5        5        4
Held crossover, least (MHz)           9.63     9.03     11.21
Held crossover, greatest (MHz)        11.11    9.59     11.35
Held phase margin (deg)               59.5     60.2     58.7
Divider miscounts                     0        0        0
Slowest setting (GHz)                 2.153    1.758    2.702
Fastest setting (GHz)                 6.785    5.850    7.880
Drive swing at slowest (V, diff.)     0.566    0.412    0.639
Band, N = 13 to 19                    18 to 6  12 to 2  28 to 12
Trim code, N = 13                     5        6        4
Trim code, N = 14                     5        5        4
Trim code, N = 15                     6        6        4
Trim code, N = 16                     5        6        4
Trim code, N = 17                     5        5        4
Trim code, N = 18                     5        5        4
Trim code, N = 19                     6        6        4
====================================  =======  =======  =======

These figures come from the blocks bench of the CI run of commit 9257a00.
Every tuning curve of the fit is timed from 2.5 ns, after ph0 has settled
from the kick (design notes, section 2.8), and the held crossover at ff is
held within its row by the V-to-I's falling gain with temperature (section
5.25 there). The trim codes sit 4 to 6 codes from the lower clamp, because
the V-to-I's larger gain asks for less pump current.

5.5 Phase buffer
----------------

The phase buffer's figures are given in the following table, from the phase
buffer bench (`python3 -m rxpll.buffer CORNER`, commit c4828fc, whose ring has
the symmetric loads but the earlier Cfixed of 20 fF). The bench drives one
buffer at the ring's measured swing, mean and edge through the ring stage's
output resistance, loaded by two lane loads and two divider inputs, and reads
after the self-bias has settled. Power is for four buffers.

======  =====  ==================  ==========  =========  ========  ==========  ==========
Corner  GHz    Swing, mean (V)     Delay (ps)  Skew (ps)  Duty (%)  Power (mW)  Settle (ns)
======  =====  ==================  ==========  =========  ========  ==========  ==========
tt      3.25   0.571, 0.526        26.35       0.27       49.91     1.51        4.9
tt      4.75   0.571, 0.526        26.62       0.31       49.85     1.95        4.8
ss      3.25   0.430, 0.517        36.51       0.86       49.72     1.44        5.5
ss      4.75   0.432, 0.517        35.78       0.87       49.58     1.82        5.5
ff      3.25   0.637, 0.547        18.64       0.07       50.02     1.87        3.7
ff      4.75   0.636, 0.547        20.00       0.03       50.01     2.38        3.8
======  =====  ==================  ==========  =========  ========  ==========  ==========


5.6 Lock
--------

The whole 40-cycle transistor run takes over 30 CPU-minutes a corner, so
the specification's two runs stand in its place. S is the settling run
(bias, PFD, pump, filter and tune V-to-I on transistors, behavioural ring
and divider fitted at the corner, released 20 ps off lock). T is two runs of
ten reference cycles of the whole transistor core (ring, phase buffers and
lane loads, divider, PFD, pump, filter and bias), started in lock. Their
lock tune and Kvco come from ring runs read from 8 ns on and from the
core's own 34 ns free run at the run's 2 ps cap. Both start from the free
run's node voltages 2.3 ns before the divider edge that they are released
on, with the tune corrected for the ring's remaining drift (design notes,
section 7.23). One is released with that edge 20 ps later than the PFD and
pump static offset, which the PFD bench gives at the lock tune, and the
other 20 ps earlier. The first phase error of each must lie within 0.5 ps
of its aim, or the bench fails.

Over both runs every divider period must hold exactly 16 ph0 periods. A
cycle whose error lies 2 ps or more from the static offset is judged for
sign, and its change of differential control over the reference edge must
have the sign of that distance. The run that judges fewer cycles must
judge at least four (row lock_sign_cycles), and the undershoot after each
step is judged too, so corrections of both signs are checked at every
corner. The wander figure is the peak-to-peak of the mean of the two error
trains, in which the loop's responses to the two opposite steps cancel and
the ring's drift, the error of the tune correction and any difference
between the up and down responses remain. Each run's own peak-to-peak,
mostly the 20 ps step, is given beside it and not judged. The power is the
higher of the two runs over their last four cycles. Until commit 9257a00 a
single run was released 2.5 ps from the offset, which judged one cycle for
sign at every corner (design notes, section 7.26).

The lock figures at each corner are given in the following table, from the
lock bench of the CI run of commit 7fa09c8 (schematic). Its CPU includes the
30 pump-mismatch seeds of section 5.9.

====================================  =============  =============  =============  ====
Figure                                tt             ss             ff             Run
====================================  =============  =============  =============  ====
Band                                  11             6              19             S
First error (ps)                      19.64          19.55          19.67          S
Wander, last 16 cycles (ps)           0.51           0.47           0.63           S
Static phase (ps)                     0.20           0.19           0.34           S
Reference spur (dBc)                  -74.3          -75.8          -73.7          S
Model agreement (%)                   2.0            1.1            3.3            S
Common-mode drift (mV)                0.032          0.031          0.048          S
Local Kvco (GHz/V)                    2.737          2.688          2.923          T
PFD and pump offset at lock (ps)      0.29           0.40           0.72           T
First error, late and early (ps)      20.14, -19.79  20.28, -19.69  20.55, -19.21  T
Miss of the aim, late, early (ps)     -0.15, -0.08   -0.13, -0.10   -0.17, +0.07   T
Last error, late and early (ps)       -2.83, 1.71    -2.66, 1.69    -2.52, 2.90    T
Own peak-to-peak, late, early (ps)    22.97, 21.50   22.94, 21.48   23.07, 22.11   T
Wander of the mean (ps)               0.73           0.97           0.53           T
Count errors                          0              0              0              T
Sign errors                           0              0              0              T
Cycles judged, late and early         8, 5           8, 5           8, 7           T
Power (mW)                            5.05           4.40           6.44           T
Ten-cycle runs (CPU-s, late, early)   359, 370       361, 369       422, 411       T
Bench CPU of ngspice (s)              1762           1721           1935
====================================  =============  =============  =============  ====

The whole 40-cycle transistor run (`make lock-whole`) was run at tt, ss and
ff on commit 54c77a9 (schematic, 2 ps step cap, three corners side by side on
a loaded machine). Since then the pump's decode has been redrawn as gate
subcircuits with the same devices, the bias's CTAT start-up has gained a
bleeder, the ring stage's and the pump's wide devices have been split into
units of the same total fins (ring bench within 0.01%, pump bench the same
to its printed digits), and the ring's tail and load gates have gained the
200 kΩ and 10 pF bias filter, which moved the ring by 0.03 to 0.05%, and
since then the tail filter has become 800 kΩ with the start-up switches. The
whole run was not repeated on the release. Each run finds the
lock tune from the core's own free runs at the run's cap and is released
20 ps off lock. Its figures are given in the following table. The phase error
at tt is plotted in doc/plots/lock_transient.png with the model's curve from
the same start.

==============================  =======  =======  =======
Figure                          tt       ss       ff
==============================  =======  =======  =======
Band                            11       6        19
Whole-deck Kvco (GHz/V)         2.162    2.394    2.035
Ring bench tune (mV)            12.4     22.7     1.8
Lock tune (mV)                  25.9     44.9     7.2
First error (ps)                19.96    19.91    19.85
Wander, last 16 cycles (ps)     1.35     1.18     0.28
Static phase (ps)               2.22     4.23     0.52
Reference spur (dBc)            -69.8    -67.2    -73.1
Model agreement (%)             3.3      13.3     4.5
Common-mode drift (mV)          0.059    0.066    0.066
Power (mW)                      3.87     3.20     4.96
Bench CPU (minutes)             36.5     35.6     41.2
==============================  =======  =======  =======

5.7 Logic
---------

The logic bench runs the logic in Icarus around the core model with the
record tests/cases/plant_tt.json (`python3 -m rxpll.logic`, model). The
record is fitted at tt on the transistor benches, with the whole tuning
curve of every band, the preset tunes through the real taps, the pump
current of every code, the static offset and the bias settling from the
start-up bench (`make record`, which runs `python3 -m rxpll.fit --corner tt
--all-bands`, refitted on commit 5b1e7e6 with the 10 GΩ bench shunt).
Every case derives its targets from the record. Its cases are given in the
following table, from the logic bench on that record (commit 5b1e7e6).
Every case passed, failures = 0, monitor_error_pct = 0.0652 (worst of the
logic bench's cases; a reading is exact to one count of the window, 1/count
of the frequency), range_flag_misses = 0 and reset_unknown_bits = 0.

=======================  ======  =====================================================================
Case                     Result  Detail
=======================  ======  =====================================================================
reset                    pass    every output bit known in and after reset, bias_start high
lock_n13 to lock_n19     pass    bands 18, 15, 13, 11, 9, 7, 6, trim 5 (6 at N = 19), count 1024, locked
just_above_mid_band11    pass    band 11 kept after five search windows, locked
just_below_mid_band11    pass    band 11 kept after six search windows, locked
just_above_mid_band12    pass    band 12 kept after six search windows, locked
just_below_mid_band12    pass    band 12 kept after five search windows, locked
beyond_fast_end          pass    ring scaled by 0.645, band 0, count 829, cal_fail and band_out_of_range
beyond_slow_end          pass    ring scaled by 1.630, band 31, count 1260, cal_fail and band_out_of_range
inside_fast_end          pass    band 0, trim 6, locked, no flag
inside_slow_end          pass    band 31, trim 5, locked, no flag
dead_tune                pass    KVCO 0, trim 31, cal_fail and trim_limit
kvco_three_times_high    pass    KVCO 1538, trim 0, cal_fail and trim_limit
kvco_three_times_low     pass    KVCO 172, trim 31, cal_fail and trim_limit
refused_n                pass    20, 12, 0, 0x0110 and 0xffff refused with 17 kept, then 19 taken
frequency_step           pass    band 11 scaled by 0.860, lost_lock set, kept through relock, cleared by writing 1
cold_start               pass    from -0.3 V through mid-scale to lock
power_up_calibration     pass    enable and start at power-up, held until bias_start falls 513.5 cycles
                                 after rst_n, first count 518 cycles later with the ring settled, band 11,
                                 trim 5, locked
power_up_without_short   pass    the filter's own 8.1 µs in place of the shorted settling, ring at rest
                                 at the first count (count 0 of 877), as the case requires
lock_timeout             pass    cal_fail 64.2 windows after loop closure
overrides                pass    band 10 and trim 5 kept, locked
open_loop                pass    band 11 held at mid-scale, cal_done
=======================  ======  =====================================================================

The planted logic fault (the sixth window counting the band on the wrong
side of the target) fails three cases, lock_n19, just_below_mid_band11 and
just_above_mid_band12 (a copy of 5b1e7e6 with the patch and the same
record).

5.8 Phase spacing over mismatch
-------------------------------

The mismatch bench runs the ring with its four phase buffers, the lane load
on every phase and the divider-input dummies at three points: 3.25 GHz and
4.75 GHz at the tune that a band and tune search on nominal runs finds, and
3.25 GHz with the tune held at the ±0.15 V extreme whose tune tails carry
the larger current (at ff no band reaches 3.25 GHz at +0.15 V, so the bench
takes -0.15 V). Seeds 1 to 30 draw a threshold offset for every transistor
of the stages, buffers and loads, each from its own stream keyed by the
seed and the instance path. Each seed starts from the settled nominal
state and settles 3.5 ns (longer where res_scale times cap_scale exceeds 1)
at a 1.5 ps step, and each adjacent interval of ph0 to ph7 (rising crossings
at vdd/2) is the mean of its error against T/8 over the next four ph0
cycles. A seed whose intervals drift by more than 0.1 ps over those cycles
runs again from the same start with 5 ns of settling, and fails if it
drifts then too.
The figures are given in the following table, from the mismatch bench of
the CI run of commit 9257a00 (schematic). The row is met at every corner
with these draws. With every transistor drawn the ring does not run on some
seeds, on some at neither end band, so the row is not met under the
specification's mismatch.

========================================  ========  ========  ========
Figure                                    tt        ss        ff      
========================================  ========  ========  ========
Band at 3.25 GHz, mid-tune                18        12        29      
Band at 3.25 GHz, tune extreme            22        15        23      
Tune at the extreme (V)                   +0.15     +0.15     -0.15   
Band at 4.75 GHz                          6         2         12      
Nominal spacing error (ps)                0.027     0.044     0.012   
Worst error, 3.25 GHz (ps)                1.964     2.094     1.898   
Worst error, 3.25 GHz extreme (ps)        1.914     2.078     1.961   
Worst error, 4.75 GHz (ps)                1.524     1.639     1.446   
Interval sigma, 3.25 GHz (ps)             0.613     0.569     0.690   
Interval sigma, 3.25 GHz extreme (ps)     0.585     0.558     0.736   
Interval sigma, 4.75 GHz (ps)             0.433     0.416     0.490   
Median of the seeds, 3.25 GHz (ps)        0.984     0.953     1.148   
Frequency spread, 3.25 GHz (%)            3.77      3.20      4.56    
Largest drift in the read (ps)            0.097     0.091     0.070   
Seeds run again, of 90                    2         0         0       
Failed seeds                              0         0         0       
Bench CPU (minutes)                       34.46     37.98     30.80   
========================================  ========  ========  ========

One interval's sigma is above the plan's budget of 0.55 ps at every corner
(0.558 to 0.736 ps), though the worst interval over the seeds and points
sits 0.41 to 0.54 ps inside the 2.5 ps row. With every seed read after
5 ns of settling, the CI run of 4b64d82 gave worst errors that differ from
these by -0.044 to +0.004 ps (design notes, section 5.32). The attempts are in design
notes, sections 3.9, 3.10 and 5.28, and the item stands on the pending
list. A design with 960 tail units reached 0.457 ps at tt and 0.496 ps at
ss, but its frequency depended on how the ring was started, and the lock
bench stopped. Phase averaging between adjacent buffer inputs was not tried.

5.9 Static phase with mismatch
------------------------------

The lock bench runs the PFD bench at the lock tune over seeds 1 to 30, with
a threshold offset drawn for every transistor of the PFD and its input
buffers, the pump with its CMFB, and the bias. Each seed's static offset is
the ref-to-fb offset at which the net charge into the filter is zero, read
on cycles 0.75 ns apart at a 2 ps step, first at the nominal offset ±20 ps
and then at ±3 ps around its own zero for the seeds near the largest shift.
The row adds the largest shift from the nominal offset to the settling
run's static phase. The figures are given in the following table, from the
lock bench of the CI run of commit 9257a00 (schematic).

==================================  =======  =======  =======
Figure                              tt       ss       ff
==================================  =======  =======  =======
Static phase, settling run (ps)     0.26     0.30     0.31
Largest shift over the seeds (ps)   9.06     9.23     9.87
Seed of the largest shift           23       19       23
Sigma of the shift (ps)             3.42     3.49     3.52
static_phase_mismatch (ps)          9.32     9.53     10.17
Failed seeds                        0        0        0
==================================  =======  =======  =======

With the keyed draws of design notes, section 5.27, the seeds draw other
offsets than before. On commit d618b61, with the draws then in the deck's
order, seed 25 held the largest shift at tt, and its pump sources gave
-6.2 ps of it, its sinks -2.4 ps and the PFD -1.6 ps (one group's draws at a
time, outside signoff). Before the pump's sinks and sources were split into 4-fin
units the row read 20.23 ps at tt.

5.10 Noise budget
-----------------

Integrated jitter is an estimate from simulated sensitivities and device
noise, with BSIM-CMG's default noise parameters. The blocks bench at tt
finds the N = 16 lock point (4 GHz) and trim code as the logic sets them.
The ring's impulse sensitivity comes from 16 differential charge kicks of
0.4 fC, 3 periods apart, in one transient of the ring with its buffers and
loads, and four kicks of twice the charge agree with it within 3.3% of the
peak. Each block's device noise comes from .noise at its bias points: the
ring stage at 16 points of its cycle, the V-to-I, the bias with the ring's
own filters, the pump with UP and DN off and during the reset pulse, the
filter resistors, and the PFD and divider inputs and the reference source
at their switching points. The flicker of each stage device is averaged
over the cycle with the sign of its transfer before it is squared. The
tune, bias and filter parts use the fitted Kvco of the lock point, and the
gain rebuilt from the impulse sensitivity and the bias nodes must agree
with it within 2%, or the budget stops. The loop's transfers come from the
model with the fitted Kvco, Icp at the trim code and the filter.

The budget by source, integrated from 100 kHz to 100 MHz, is given in the
following table (blocks bench of the CI run of commit 7fa09c8 at tt,
schematic and model, estimate), beside that of the CI run of 9257a00 on the
200 kΩ tail filter, which used two gains and unsigned flicker.

==========================  ===========  ===========
Source                      7fa09c8      9257a00
==========================  ===========  ===========
Tune V-to-I                 2.097        2.118
Ring stages                 1.822        1.846
Filter resistors            0.782        0.797
Bias                        0.484        0.932
Pump                        0.259        0.260
PFD, feedback input         0.045        0.044
PFD, reference input        0.045        0.044
Divider                     0.036        0.035
Reference                   0.006        0.006
Total (rss, ps)             2.938        3.078
==========================  ===========  ===========

The total of 2.938 ps meets the 4 ps row and the 3 ps stretch row (CI run
of 7fa09c8, an estimate from simulated sensitivities and BSIM-CMG's default
device noise, schematic and model). The fitted Kvco is
2.732 GHz/V and the gain rebuilt from the impulse sensitivity 2.724 GHz/V
(ratio 0.997). On commit db05167, whose benches shunted every node through
1 GΩ (design notes, section 5.35), the same bench read 3.010 ps at a fitted
Kvco of 2.768 GHz/V, the tune part 2.162 ps. There the 800 kΩ tail filter
resistor gave 0.456 ps of the bias part and the 200 kΩ load filter resistor
0.209 ps, against 0.89 ps from the 200 kΩ tail resistor before (design
notes, section 5.34). The phase noise is -106.0, -103.4, -99.2 and
-119.1 dBc/Hz at 100 kHz, 1, 10 and 100 MHz from 4 GHz, and
doc/plots/phase_noise.png plots it by source from the CI run of 7fa09c8.
Below 1 MHz the bias part dominates. The impulse sensitivity's rms is
1.54 ps/fC and its cycle mean 0.010 ps/fC.

`make noise-check` injects seeded white currents across every stage's
output pair, at 0.54 of the stages' own white level, and low-passed
currents (400 MHz pole) into both V-to-I outputs at the same lock point,
and compares the timing wander over 1 to 8 periods, edge by edge against
the same deck without sources, with the budget's own point-weighted
formulas. It accepts a mean ratio within ±30% of 1 with a standard error
under 0.1. Over seeds 1 to 8 the ratios were 0.941, 0.861, 0.426, 0.375,
1.154, 0.769, 0.767 and 0.675, a mean of 0.746 with a standard error of
0.091, so the check passed, 2.8 standard errors below 1 (on commit
bdceaac, tt, schematic, 45 CPU-minutes). The same eight seeds run with the
tune sources alone gave 0.607 ± 0.057 of the tune path's prediction, and
the stage sources about 0.90 of theirs (scratch runs on the code of
db05167), so the tune part of the table is the less certain one and may
be overstated. The cause was not found. Because the tune path gives 2.097
of the 2.938 ps, the stretch row's margin of 2% is unconfirmed until `make
noise-check` holds the stages and the tune path each within ±20% of their
predictions over seeds 1 to 8.

The planted circuit fault for this row writes the tail filter's resistor as
800 Ω in place of 800 kΩ, which puts the filter's roll-off near 4 MHz. The
blocks bench at tt then gave 5.55 ps, of which the bias 4.71 ps, with every
loop row still met (copies of commit db05167 with the patch applied,
without the divider counts, which do not enter the row).

5.11 Doubled wire loads
-----------------------

Nothing analog is drawn on ASAP7, so every signoff bench also runs with the
wire loads doubled (wire_scale = 2, `make wire-scale`), in place of an
extraction. doc/margins.rst gives, for every row at every corner, the figure
at wire_scale = 1 and 2 and the margin to the limit as a share of the limit;
it is made by `make margins` (`python3 -m rxpll.margins`) from the values of
the CI run of commit 9257a00 and the make wire-scale records of the same
commit, and says so. Commit 9257a00 is an older circuit, before the 800 kΩ
tail filter, the start-up switches and the 10 GΩ bench shunt, and its
figures stand until the release's wire-scale records replace them (the
wire-scale-release item on the pending list). On it no binding row fails at
wire_scale = 2. The held crossover at ff reads 11.35 MHz at wire_scale = 1
and 11.71 MHz at 2 against its 12 MHz row (2.4% margin), and phase_spacing
reads 2.03, 2.18 and 1.99 ps at tt, ss and ff. Its jitter budget at tt
reads 3.08 ps at wire_scale = 1 (the 9257a00 column of section 5.10) and
3.13 ps at 2. The blocks runs at ss and ff are listed as failed in the
records only because the jitter rows are judged at tt alone.

5.12 Start-up
-------------

The start-up bench (`python3 -m rxpll.startup`) ramps every supply from 0
to vdd in 50 ns, each from its own source through 1 Ω, into the bias, the
tune V-to-I with its control at mid-scale through the filter's 9 kΩ, the
ring, the four phase buffers, the eight lane loads and the eight divider
loads. Reset is released at the end of the ramp, bias_start falls 512
reference cycles later (2.098 µs) through 1 kΩ with a 20 ps edge, and the
first band count can open no earlier than 256 cycles after that
(3.122 µs). Short ring runs at bands 0 and 31 then start from the run's
bias, V-to-I and filter voltages at the first count and from the settled
operating point. A symmetric ring in simulation rests at its balance point,
so each run gets a 0.1 fC charge kick every 2 ns, and its frequency is
timed over three periods from 2 ns. The time until the ring runs is found
by bisection on the run's states at band 16, the band that reset leaves,
with 3 ns kicked trials. The row startup_frequency holds the ring within
0.5% of its settled frequency at the first count. The figures are given in
the following table, from the start-up bench of the CI run of commit
7fa09c8 (schematic), which printed the same figures as the bench on
f07dad2, where it was built.

==============================================  ========  ========  ========
Figure                                          tt        ss        ff
==============================================  ========  ========  ========
Error at the first count, band 0 (%)            +0.084    +0.136    +0.037
Error at the first count, band 31 (%)           +0.083    +0.132    +0.026
Both filter gates within 0.5% of settled (µs)   0.833     1.253     0.558
Ring runs from, band 16 (µs)                    0.678     0.958     0.478
Tail gate at the first count, settled (V)       0.28275,  0.25511,  0.29495,
                                                0.28271   0.25504   0.29494
Load gate at the first count, settled (V)       0.39350,  0.40630,  0.40302,
                                                0.39362   0.40659   0.40305
Bench CPU (minutes)                             2.18      1.99      2.34
==============================================  ========  ========  ========

The filters settle in a quarter to three fifths of the time that bias_start
is held. What is left at the first count comes from the resistors' gate
leakage drops, which build up again with the filters' own time constants
once the switches open. The same bench gives the core model's bias
settling, which the logic bench's power-up cases use, in the following
table (`python3 -m rxpll.startup --settling` on f07dad2, schematic). g is
the share of the settled bias, the lesser of the tail gate's and the load
gate's. The ring runs above the run level, and its frequency is 1 - k (1 - g)
of settled.

==============================================  ========  ========  ========
Figure                                          tt        ss        ff
==============================================  ========  ========  ========
Run level                                       0.947     0.933     0.958
Slew while shorted (share a µs)                 1.057     0.783     1.466
Time constant while shorted (ns)                67.2      120.7     37.8
Time constant of the filter (µs)                8.14      10.61     5.90
Sensitivity k                                   0.359     0.231     0.408
==============================================  ========  ========  ========

Without the switches the tail filter settles with 8.1 µs at tt, and the
logic bench's power_up_without_short case shows the ring still at rest at
the first count (section 5.7).

5.13 Logic layout
-----------------

The logic is taken through the kit's stock OpenROAD flow on asap7 by
`make layout` with flow/config.mk. Yosys reads the SystemVerilog with its
slang front end and maps it at the slow corner. The flow then places the
cells at 40% core utilisation, builds both clock trees, routes and writes
the final report with parasitics extracted by OpenRCX. Timing is repaired
and reported at two corners, the platform's SS RVT libraries (0.63 V,
100 °C) as slow and its FF RVT libraries (0.77 V, 0 °C) as fast, with a 5%
derate (early 0.95, late 1.05) in the SDC and a hold repair margin of
40 ps.

The SDC sets ref_clk at 250 MHz and div_out at 1.6 ns (625 MHz). That is
faster than the fastest band at ff divided by 13 (8.008 GHz / 13,
616 MHz), which the band search counts. The two clocks are asynchronous,
because every path between them passes the two-flop synchronisers of the
counter, the lock detector and the reset. The register port and the code
outputs to pll_core carry 20% of the reference period as input and output
delay. rst_n is excluded from timing, because it reaches the flops only
through the reset synchronisers.

The stock report gives the worst slack over both corners. A hook after the
final report (flow/corner_slack.tcl) writes each corner's worst setup and
hold slack as well, and the flow bench (`python3 -m rxpll.flow`) reads it
together with the detailed router's violation count and DRC report. The
bench fails if a report, a corner or a line is missing or unparsed, or if
the corner slacks disagree with the stock report. The figures are given in
the following table, from the flow bench run by `signoff sim
signoff/pll.toml flow` on the sources of commit ae5bee7 (routed layout).
The flow bench of the CI run of commit bad266e printed the same figures.

====================================  =========  =========
Figure                                slow       fast
====================================  =========  =========
Worst setup slack (ns)                0.7133     1.1904
Worst hold slack (ns)                 0.1038     0.0360
====================================  =========  =========

The same run left no violation after detailed routing (route_violations = 0)
and placed 3572 standard cells, 266 of them tap cells, with 390.4 µm² of
cell area in a core of 826.8 µm² and a die of 957.7 µm². The hold repair
added about 350 buffers against the 3225 cells of the first flow run
(outside signoff, before commit ae5bee7) with a 20 ps margin, which left
15.7 ps of hold slack at the fast corner. The flow took
18.2 CPU-minutes with two threads, 11.8 of them in the detailed router.
The routed layout is shown below (metals M1 to M6, drawn by `make
layout-plot` from the same run's GDS).

.. image:: plots/logic_layout.png
   :width: 60%

The planted layout fault writes the div_out period in ns (1.6) in the
SDC, whose times are in ps. The flow then closes with a setup slack of
-0.689 ns at the slow corner and -0.321 ns at the fast corner, and the
setup_slack row fails (the fault's own rerun of the flow bench under
`signoff run --only faults` on commit ae5bee7, with the flow bench and
this fault alone in the configuration).

6. Caveats
==========

The jitter and phase noise figures are estimates from simulated
sensitivities and device noise: the ring's impulse sensitivity from charge
kicks in one transient, the device noise of each block from .noise at its
bias points, and the loop's transfer from the model. ngspice has no
periodic noise analysis and its devices are silent in transient, and the
ASAP7 model cards carry no noise parameters, so flicker and thermal noise
come from BSIM-CMG's defaults (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7,
EF 1, EM 4.1e7, TNOIMOD 0). The phase buffers' own noise, the PFD
flip-flops and the divider's dynamic cells are not in the budget, and the
impulse sensitivity is taken for differential kicks only.

The kit has no capacitor device, so every capacitor is ideal, scaled by
the corner's cap_scale. The ring's two 10 pF filter capacitors must be
metal finger capacitors. A MOS capacitor of 10 pF leaks about 1.3 nA at
25 °C and 3 nA at 125 °C, 1 to 2.4 mV across the 800 kΩ tail filter and a
shift of a few percent over temperature, against the 14 to 87 µV that the
devices' own gate leakage drops there (operating points at -40 and 125 °C
at tt, ss and ff on f07dad2, schematic). From the unit wire capacitances of
the stock OpenROAD flow's asap7 platform (0.15 to 0.19 fF/µm) with half of
each wire's capacitance taken between fingers at the minimum pitches of M2
to M5 (36 and 48 nm), a finger capacitor holds about 9 fF/µm², so each
10 pF takes about 1100 µm² (an estimate, not drawn or extracted). The
benches shunt every node to ground through 10 GΩ so that the operating
point converges with the floating band plates, which leaves about 45 µV
(0.07% of frequency) across the tail filter that the circuit does not have
(design notes, section 5.35).

The mismatch bench draws no offset in the bias, the tune V-to-I or the
ring's replica and tune diodes, which feed all four stages alike. With
those drawn as well, the ring does not run on 4 of seeds 1 to 30 at tt and
3 at ss, and the others spread with a sigma of 31% and 21% (band 0 at
mid-tune, a deck outside the project's benches on b99a694, schematic).
Some of the samples that run do not reach 3.25 or 4.75 GHz at the end bands
(seeds 1 to 20 at tt on 7739479, schematic). Each seed would need its own
band and tune search, which is not built, so the item stands on the pending
list. One interval's sigma at 3.25 GHz is 0.57 to 0.74 ps against the plan's
0.55 ps, and phase_spacing is met only with the stages, buffers and loads
drawn (section 5.8).

The mismatch bench follows the specification's 12 mV per device, and an
instance of m units draws 12 mV/√m whatever its fins and length, so a change
of length is invisible to the bench and the figure depends on how a device
is split. Under area scaling of the threshold offset the same bench reads
otherwise. Against a 4-fin, 20 nm device of 12 mV, one interval's sigma at
tt and 3.25 GHz mid-tune is 0.386 ps (worst 1.532 ps), and against a 4-fin,
40 nm device 0.548 ps (worst 2.161 ps), against 0.607 ps (worst 1.931 ps)
under the bench's own rule with the 5 ns read (mismatch bench with --area
4x20n and 4x40n, seeds 1 to 30, on ed8e713, schematic, against the CI run
of 4b64d82). The pump and PFD mismatch
gives 4.5 to 4.7 ps of static phase at one sigma against the plan's 8 ps at
three sigma, and its row is met.

The sinks of the tune V-to-I's input pair leave saturation at the bottom of
the control's range (vdd/2 - 0.1 V of common mode and 0.2 V of tune), which
moves the split of the tune currents by 12 to 27% at 0.1 V of tune, though
not their sum (tune bench on 5fd67a7). The cm_rejection row is read at mid-scale tune, where the
lock points lie.

The logic bench's core model record is fitted at tt only. The blocks bench
closes the same logic around the model fitted to the transistor benches at
every corner.

The lock rows come from the specification's split runs, with a step cap of
2 ps. With every cap at 1 ps the split bench at tt moved the wander by
0.028 ps and the static phase by 0.046 ps (design notes, section 7.18, on the
split bench before its ten-cycle run was started in lock). The whole
40-cycle lock run was not compared at 1 ps, and the ring bench moved by -83
to -530 ppm from 1 to 2 ps.

The ring bench reads its points over a short window after a kick, while the
phase buffers' self-bias and the ring's filtered tail bias still settle, and
reads 0.5 to 1.2% faster than from 12 ns on (tt at mid-tune: band 0 +1.23%,
band 11 +0.99%, band 31 +0.48%, ring bench deck at 2 ps on commit 85e4355,
outside signoff, schematic).
The error raises the high range and end-band figures and lowers the low
ones, so end_band_fast at ss keeps about 7.2% of margin instead of 8.5%, and
range_high about 18.5% instead of 19.9%. The hold and overlap figures read
pick and hold, or both ends, in the same window.

The flow warns 28 times (STA-1111) that the slow Liberty lacks timing
groups of the HAxp5, XOR2 and XNOR2 cells that the fast one has. The
platform's fast SIMPLE library is a later release, which adds a non-unate
arc from each input beside the positive and negative unate arcs. Both
libraries carry the unate arcs (read in both for the RVT cells), so every
transition of these cells is timed at both corners.
