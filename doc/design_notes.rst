=====================================
Receive Clock PLL: Design Notes
=====================================

Each design failure met while building the blocks is kept here with its cause
and fix. Figures come from schematic runs at the corner named, unless a note
says model.

1. Bias
=======

1.1 Fast supply ramp aborted
----------------------------

The fast-ramp start-up run stopped with "Timestep too small" at 0.19 to
0.22 V of supply (ss at -40 °C, tt and ff at 25 °C). The stop did not depend
on tolerances or integration method and moved when any part of the circuit was
removed, so it is numerical. The fast ramp is now a 200 ns run of its own with
a 20 ps maximum step, and the slow ramp keeps a 1 ns step.

1.2 Slow start-up with overshoot
--------------------------------

A 100 fF start-up capacitor held the kick on for 20 to 65 ns and pushed the
outputs to 24 µA. It is now 10 fF, which gives 1.7 to 6.7 ns.

1.3 Output headroom
-------------------

With 4-fin PMOS output units the consumer diode at 0.45 to 0.49 V (ss) left
3 mV of saturation margin. The units are now 8 fins, which gives 82 mV at
0.44 V at ss.

1.4 Start-up time read from the ramp
------------------------------------

Counting start-up from 90% of the supply gave 47 ns on the slow ramp, which
was the current following the last tenth of the ramp. It is now counted from
the supply within 1% of its final value.

1.5 Start-up leg current read high
----------------------------------

The leg current read 206 nA at ss and -40 °C because the short fast-ramp run
ended while the start-up capacitor was still charging. It is taken from the
slow run, where it is leakage only (3.8 nA at most).

1.6 Tap asymmetry
-----------------

vtap_lo sat 2 to 5 mV further from vcm than vtap_hi, because the NMOS
reference carries the current of a PMOS at a higher drain voltage. An 80 nm
PMOS barely helped, so 40 nm was kept. The differential preset stays
symmetric, and the effect is a 1 to 2 mV common-mode shift of the presets.

1.7 Taps follow temperature
---------------------------

The beta multiplier's current is a thermal voltage over a resistor, so the
preset step moved from 37 mV at -40 °C to 71 mV at 125 °C. The preset taps
and the pump unit now take the flat mix, PTAT and CTAT currents in the ratio
that cancels their slopes (10 and 11 fins of the two mirrors). At tt the flat
mix is 9.13, 9.21 and 9.20 µA at -40, 25 and 125 °C, so the preset step stays
within 1% over temperature. A tap is still a (Vgs or ΔVgs)/R current through
a resistor of the same kind, so it does not move with res_scale.

1.8 CTAT sense device wired drain for gate
------------------------------------------

The first CTAT loop had the sense device's drain and gate swapped. The loop
latched at the supply, the ring mix read 123 µA and the ring did not
oscillate. With the sense device as a diode-referenced common source, the
loop holds its Vgs across the CTAT resistor.

1.9 CTAT slope too shallow
--------------------------

With the sense device at 0.34 µA a fin (32 fins, 22 kΩ) the CTAT current fell
only 25% from -40 to 125 °C, less than the 29% that the ring needs even with
no PTAT in the mix. At 0.07 µA a fin (160 fins, 18 kΩ) its Vgs sits lower in
weak inversion and falls from 0.23 to 0.12 V, and the current falls 43%
(13.4 to 8.0 µA at tt). The fall is curved, faster when hot, so a little PTAT
(4 of 21 fins) straightens the ring mix.

1.10 CTAT loop held in its zero state, fast and hot at low supply
------------------------------------------------------------------

At ff, 125 °C and 0.665 V (a crossing) the bias did not start on the 1 µs
supply ramp. The PTAT loop started, but the CTAT loop stayed off (ring mix
2.79 µA, pump mix 6.80 µA, the PTAT part alone). The leakage of the 1-fin
CTAT charging device charged cstart_sense to about 0.7 vdd while the supply
rose, so the kick was off before the CTAT loop could conduct. A 1-fin PTAT
copy now bleeds cstart_sense, and the charging device is 8 fins, so the kick
holds until the CTAT current passes about a fifth of the PTAT current. The
bias then starts at every corner and crossing (1.6 ns at that crossing). At
tt, ss and ff every bias current, mix and tap is the same to the bias
bench's printed digits, and the supply rises by 0.6 to 0.8 µA (bias bench
on dc7d27e against d554ae2, schematic).

1.11 Mix check against the wrong loads
--------------------------------------

At ss with fast passives the bias bench read the tune current 5.1% above the
ring mix, over its 5% check, because its two test loads sat 0.2 V apart. The
steady copy now loads the mixes with the consumers' own input diodes (4 fins
for the V-to-I, 8 for the ring), where the two agree within 0.9 to 1.1%. With
these loads the ring mix at tt reads 10.51, 9.572 and 7.683 µA at -40, 25 and
125 °C (-29.5%). The steady copy's operating point then failed at ff, -40 °C
and 0.665 V, so the bench sets the copy's CTAT start-up to its started state.

1.12 Bias bench load after the V-to-I change
--------------------------------------------

The bias bench's steady copy loaded the tune mix with a 4-fin diode, the
V-to-I's input diode before its sinks went to 0.6 µA a fin (section 5.25).
That diode is now 16 fins, and so is the bench's load. The bench then ran at
tt, ss and ff with the same ring and flat mixes to its printed digits and
no failed check (commit cd3b8d5, outside signoff, schematic).

2. Loop model
=============

2.1 Ideal phase detector with sharp thresholds
----------------------------------------------

The behavioural loop first used sharp thresholds, so its pump switched within
one time step and put up to 1 ps of error into each cycle (5.3% difference
from the sampled model). Edges of about 10 ps and a pump current that follows
the flip-flop state brought the difference to 0.15% of the step.

2.2 Soft flip-flops that never cleared
--------------------------------------

With softer thresholds the reset no longer cleared the flip-flops fully, and
the behavioural loop ran away at 133 ns. A cubic positive-feedback term makes
each flip-flop bistable, so a partial set or clear ends on a rail.

2.3 Held bandwidth read from an unsettled window
------------------------------------------------

The first held fit gave 13.3 MHz at 125 °C, because it timed the first tune
level of each run from 0.6 ns, where the slow bands are still about 2% off,
which steepened the held curves near -0.1 V. With the first window one
period later the held crossover is 9.66 to 11.52 MHz at tt.

2.4 Band search ties in the fit
-------------------------------

The logic's count can fall on either side of 1024 when a band is within 0.1%
of the target, and the search then passes through other bands. The fit
follows both branches of every such tie and measures every band that the
search might keep. If the logic still keeps a band without a measured
curve, the blocks bench measures it and calibrates again.

2.5 Blocks bench run time
-------------------------

The blocks bench took 31 to 34 minutes a corner in the CI run of e3253e3,
and the planted pump fault ran it again at every corner for 29 minutes more,
which put the whole run at 62 minutes. Its ring runs went one at a time, and
the two divider settings (about 25 CPU-minutes a corner) started only after
the whole fit. The ring runs now go four at a time, and the divider settings
start as soon as the probes give their frequencies, so at tt and ss the
bench's wall time is the slowest divider setting (about 22 minutes at ss
on a loaded machine). A run's result is also kept under a hash of its deck,
the cells that the deck uses, the files that it includes, the simulator
and the bench's code (build/cache). A fault in a cell that a ring deck does
not use, such as the pump, then reads the ring, held and divider results back
and runs only what the fault can move. In the CI run of c0794c9 the
bench took 33 to 39 minutes a corner under a load of up to 20 ngspice
processes, and the fault rerun 5.6 minutes, because the pump fault moves the
preset tunes and with them the fit's band-curve decks, which are run again.
The whole run took 49.5 minutes and 358 CPU-minutes, still over the 45
minutes and 350 CPU-minutes.

The band curves are now measured at fixed tunes (-0.2 to +0.2 V in 0.1 V
steps), and the presets are read off them, so a change in the pump leaves
every ring deck of the fit as it was. The slowest divider setting, about
20 CPU-minutes in one run at tt, is counted in two runs side by side. With
the ring decks that no longer ran twice (section 5.19), the CI run of
b1dccca took 43.6 minutes and 303 CPU-minutes. The pump fault read all 84
ring and divider runs back, and both faults took 74 seconds. The blocks
bench took 30.5 to 35.5 minutes a corner and the lock bench 33.2 to 36.6,
both under a load of up to about 30 ngspice processes on 8 cores, and the lock
bench at ff, started at 5.7 minutes, ended the run.

A result kept between runs hid the pump fault's real cost and let a bench
report what it had not simulated, so the store under build/cache is gone,
and every run of the bench, a planted fault's too, simulates all that it
reports. No deck is asked for twice within one run (35 decks at tt), so
nothing is reused in memory either. Most of the bench's cost was the divider
counted on a running ring, which is now counted behind one phase buffer
(section 6.7). With two ngspice runs at a time the bench took 939, 735 and
818 CPU-seconds and 8.4, 6.5 and 7.3 minutes at tt, ss and ff, against 47 to
54 CPU-minutes a corner before (26f8da8, outside signoff, schematic).

2.6 Tune steps unsettled with doubled wire loads
------------------------------------------------

With wire_scale = 2 the blocks bench at ff stopped in its first fit round,
because a probe's first tune level still drifted by 2.3% of period in its
short window (make wire-scale on 3854a6b). The fit's runs had no second
window, unlike the ring, ring_hold and tune benches. A run whose level has
not settled is now run again with the ring bench's later, longer windows
(2.5 ns, eight periods). The bench then met every row there.

2.7 Held crossover read from an unsettled first level
-----------------------------------------------------

With wire_scale = 2 the blocks bench at ff read a held crossover of
13.07 MHz at N = 17, held at +125 °C, over the 12 MHz row, against 10.9 to
12.7 MHz for the other N and 11.58 MHz at wire_scale = 1 (make wire-scale on
3033640). Each held band is swept at -0.1, 0 and +0.1 V in one run started
by a kick, and its first level was timed from 0.6 ns. At 125 °C ph0 still
drifts there, mostly while the phase buffer's self-bias settles, by less
than the 2% spread gate, so that level read up to 1.8% fast and the
parabola's Kvco up to 13% low (band 19, 2.14 against 2.47 GHz/V settled).
Only the bands that drifted past the gate were swept again in the long
windows, so N = 17 read its true Kvco and the other N read low. A nine-point
settled sweep of band 16 at 125 °C gave 2.63 GHz/V at the held tune, where
the parabola from settled levels gives 2.61 GHz/V. The first level is now
timed from 2.5 ns, where it reads within 0.07% of a settled run. The held
crossover at ff then read 12.64 to 13.11 MHz at wire_scale = 1 and 12.61 to
13.08 MHz at wire_scale = 2 (blocks bench on fc52988, schematic), so the row
failed on the circuit itself (section 5.25).

2.8 Fit curves timed before ph0 settled
---------------------------------------

The fit's own curves had the same fault. At ss and 125 °C the first two
levels of band 1 read 0.74% and 1.06% fast from 0.6 ns against the same run
timed from 2.5 ns, which put the Kvco near -0.04 V, where N = 19 locks,
13% low. At tt and ff only the first level at -0.2 V read 0.5 to 1.0% fast.
Every sweep of the fit now starts its first window at 2.5 ns, which adds
1.9 ns to each run. The calibrated crossover at ss then read 9.67 to
10.09 MHz against 8.64 to 10.57 MHz before, and the trim codes moved by
2 to 4 (blocks bench without divider or noise on 0d0c460, before the V-to-I
of section 5.25, outside signoff, schematic).

3. Phase buffer
===============

3.1 Delay spread under mismatch
-------------------------------

The first cut had a 4-fin first inverter, and its rising-edge delay had a
sigma of 0.77 to 1.17 ps under 12 mV threshold offsets. The self-bias only
forces the output's mean to equal the input's, and with a large swing its loop
gain is below one, so it cancels part of the first inverter's offset and the
rest moves the edges. The first inverter is now 12 units of 4 fins, the second
stage 8 units and the output 8 units of 8 fins, which gives 0.34 ps at ss and
3.25 GHz (scratch estimate over 16 seeds). The ring now sees about 13 fF a node.

3.2 Pair skew at ss
-------------------

The pair skewed by 1.2 ps at ss, where the PMOS is slowest. Cross-coupled
inverters at the output did not help. A strong pair after the third stage
halved it.

3.3 Slow self-bias
------------------

With Rf = 500 kΩ and Cc = 20 fF the self-bias took 9 ns to settle to 2 mV,
because the loop gain is low with the swing present. RC is now 3 ns
(50 kΩ, 60 fF). With a near rail-to-rail ring swing it still takes up to 11 ns
at ss, so a ring or lock run must let the buffers settle before it reads phase.

3.4 Sign of the pair skew
-------------------------

The two edge pairings of out_p and out_n are mirror images, so the sign of the
pair skew changed from run to run. The figure is now a magnitude.

3.5 Device count
----------------

Written as one instance per unit, the four buffers were 672 of about 1450
devices in the lock deck. Parallel units are now one instance each with a
multiplier (m), which simulates the same (delay 26.45 ps at tt before and
after). The mismatch bench must draw such an instance's offset with a sigma of
12 mV over the square root of m, which is what separate draws of m units give
to first order.

3.6 Buffer bench driven at a quarter of the swing
-------------------------------------------------

The buffer bench drove 0.3 V differential from a pulse through 1 kΩ, where
the first ring gave 1.18 V, and it read the last 8 periods of 12 ns without
checking the self-bias. The bench now takes the ring's differential swing,
mean and 20 to 80% edge from the ring nodes p0 and p4 in a copy of the ring
bench, drives the buffer through the ring stage's output resistance (a
node's swing over a quarter of the ring current, 350 to 550 Ω), runs 11 ns
plus 8 periods and fails a run whose self-biased inputs still move by more
than 2 mV inside the window.

3.7 Power rises as the swing falls
----------------------------------

At the bounded swing of the symmetric-load ring (0.57 V differential at tt)
four buffers take 1.73 mW at 4 GHz against 1.62 mW at 4.75 GHz on the old
1.18 V swing, because the first inverter conducts through both devices for
longer on a slower, smaller input. This is above the 1.5 mW that the power
budget gives the buffers, and far inside the 20 mW limit.

3.8 Self-bias settling depends on the start
-------------------------------------------

The old bench started its sources at their low and high levels, so the
coupling capacitors began a quarter of the swing off their final charge, and
the self-bias took 8.6 ns at tt. The ring starts its nodes at vdd/2, and the
bench now does the same. The self-bias then settles in 3.6 to 7.7 ns at
every corner and frequency, inside the 11 ns allowed.

3.9 Buffer share of the phase spacing
-------------------------------------

With the first inverter in 12 units the buffers carried 0.18 ps² of the
interval variance at tt and 3.25 GHz, 0.11 ps² of it in the first inverter,
and the 3 ns self-bias left every 2 ns seed run of the mismatch bench still
settling. The first inverter is now 24 units with Cc at 120 fF, the later
inverters and cross-coupled pairs are doubled, and Rf is 25 kΩ, an RC of
3 ns (section 3.10). With every other group's draws set to zero and Rf at
8.2 kΩ, one interval's sigma fell from 0.424 to 0.299 ps at tt, from 0.539 to
0.396 ps at ss and from 0.394 to 0.268 ps at ff, and with Rf at 25 kΩ it read
0.298 ps at tt (mismatch bench at 3.25 GHz, 1f41160 against 1986b42,
schematic, the bench's fit window moved as section 5.30 describes). The
first inverter alone still carries 0.077 ps². A second inverter of 24 units
or stronger cross-coupled pairs loaded nodes b and c and raised the first
inverter's error more than their own fell (0.307 and 0.315 ps at tt). The
four buffers take 3.39 mW at 4 GHz and tt against 1.73 mW before.

3.10 Rf loads the ring
----------------------

Rf returns the first inverter's inverted output to the ring node through
Cc, a load near Rf over the inverter's gain. With Rf at 8.2 kΩ (an RC of
1 ns, chosen so that the mismatch seeds settle fast) the ring's differential
swing fell from 0.570 to 0.513 V at tt and from 0.428 to 0.322 V at ss, and
the ring's tuning gain rose 14 to 25% (tune bench differential slope 3.02,
3.12 and 3.29 GHz/V at tt, ss and ff against 2.56, 2.48 and 2.77 GHz/V). In
the CI run of 56b78a3 the trim codes fell to 2 from the lower clamp at ss
and ff, under the 3 codes of trim_margin, and the held crossover at ff read
12.71 MHz against 12 MHz. With Rf at 25 kΩ the slope read 2.62, 2.59 and
2.86 GHz/V (tune bench on that commit with Rf changed, schematic). Rf is
now 25 kΩ, so the self-bias settles as slowly as with the first buffer (RC
3 ns), and the mismatch bench settles each seed for 5 ns (section 5.30).

3.11 Filtered self-bias
-----------------------

The self-bias sets how long every mismatch seed must settle, so a T-network
was tried in place of Rf: a resistor from the first inverter's output to a
capacitor at ground, and a second resistor from there to the gate. The
capacitor takes the ring-rate swing off the feedback, so the gate resistor
alone loads the ring node and the loop settles faster. With 6 kΩ, 40 fF and
10 kΩ the seeds at tt and 3.25 GHz settled within the 0.1 ps drift rule
after 2.5 ns against 5 ns, but one interval's sigma rose from 0.604 to
0.643 ps and the worst seed from 1.934 to 1.993 ps. With 10 kΩ, 25 fF and
8 kΩ the seeds needed 3.5 ns and the sigma read 0.633 ps. Both lowered the
tuning gain at band 18 from 2.203 to 2.095 and 2.119 GHz/V and raised the
mid-tune frequency by 0.6% (scratch runs on ed8e713 with the buffer
changed, seeds 1 to 30 run for 8 ns, tt, schematic). The phase spacing is
the tighter budget, so Rf stays at 25 kΩ.

4. PFD and pump
===============

4.1 Pump current read from a ringing meter
------------------------------------------

Current read through the meter in series with a capacitive node alternated by
±1.07 µA every step, which is trapezoidal ringing and not a real current. The
bench now integrates charge over a window and never reads the instantaneous
current.

4.2 Pump current high at ss
---------------------------

Icp read 30% high at ss. The mirror ratio was right (4.61 against 4.48, the
difference from the drain voltage). The cause is ib_pump itself, 12.1 µA at
ss, because the bias current is a thermal voltage over a resistor. The trim
takes this out, because the preset step follows the same current.

4.3 Charge sharing at the steering nodes
----------------------------------------

The source and sink drains move by the tune voltage when the current is
steered, so the static offset grew with tune, to 7.6 ps at +0.1 V with
336-fin PMOS sources. Sources of 12 units of 7 fins brought it to 4.9 ps.

4.4 Dummy nodes that followed each side
---------------------------------------

One dummy node per side, tracking ctrl_p and ctrl_n, cut the offset to 1.2 ps
at +0.1 V. During a one-sided pulse the idle current of the other side was
unbalanced in its dummy, and a simple follower could not carry it (45 to
120 mV error, 17 mV left across a source). The design went back to one dummy
node at vcm.

4.5 Dummy follower offset
-------------------------

With a 10 µA tail the dummy node sat 10 to 17 mV from vcm and kicked the
common mode at every reset. A 40 µA tail brings it to 1 to 3 mV.

4.6 CMFB error
--------------

The CMFB pairs saturated at vcm ± 0.1 V (24 mV error at ss, 41 mV at ff).
Degeneration of 20 kΩ and doubled tails fixed that, after which narrow pairs
starved their tails at ss and -40 °C (62 mV). Pairs of 4 × 48 fins at 20 nm
fixed that.

4.7 PFD bench operating point at ss and -40 °C
----------------------------------------------

The PFD bench's operating point failed at ss and -40 °C with "timestep too
small" at the bias gate. The bench sets gmin to 1e-13.

4.8 Pump re-centred by its unit
-------------------------------

On the first ring the untrimmed loop crossed at 14.0 MHz at tt. On the new
ring (Kvco 1.67 to 2.45 GHz/V at the lock points at tt) a 52-fin reference
still gave 14.4 MHz, so the reference is now 70 fins and the step 1 µA, and
mid-scale crosses near 11.0 MHz at tt. The filter zero and the phase margin
stay where they were (about 60° at tt). A 54-fin reference made the pump
bench's operating point with UP and DN both on fail to converge at ss. The
trim constant of the logic moved from 8400 to 11000 with the unit.

4.9 False operating point of the DN side
----------------------------------------

At 125 °C the DN operating point of code 4 once settled in a false state
(13.3 µA against 20.5 µA UP). The fit's check of the bit currents against
codes 15 and 31 caught it. The DC deck now runs the UP current only, which
equals the DN current at zero differential.

4.10 PFD operating point at slow and cold, by tune
--------------------------------------------------

At ss, 0.665 V and -40 °C with slow passives, the lock bench's PFD deck
still ended its operating point in NaN ("timestep too small" at the bias
gate) at some starting tunes, with gmin at 1e-13. Which tunes failed changed
with element names, nodesets, rshunt, KLU and gmin, while a transient from a
supply ramp always started. When the operating point fails, the bench now
runs the same deck from a 100 ns supply ramp with the PFD held in reset and
runs it again with every node held at that settled state for the operating
point. At tt, ss and ff the operating point converges, so the deck and its
figures are as before. At that crossing and -0.2 V of tune the static
offset read -18.08 ps (pump bench code on a3f9b64, schematic).

4.11 Decode gates and element order
-----------------------------------

The pump's decode is now inverter, NAND and NOR subcircuits in place of 58
single devices. With the stack nodes' wire loads inside the gates the tt
figures moved in their sixth digit (cmfb_error_mv 6.66865 against 6.66869),
because ngspice's matrix ordering follows element order. The gates bring
their stack node out, so the expanded netlist holds the same 140 devices and
53 capacitors in the same order, and the pump bench at tt gives every figure
to its last digit (c26f275 against 54c77a9, schematic).

4.12 Pump DC bench at ss and -40 °C
-----------------------------------

In the CI run of 05d3fa5 the blocks bench at ss stopped in its held run at
-40 °C, because the pump DC bench's operating point for trim code 8 failed at
the bias gate. Run alone, the same deck failed at a different point (the
first preset sweep), and with the bias's CTAT start-up as it was before
section 1.10 the whole deck passed while its parts did not, so which analysis
fails follows the analyses before it. The old gmin, rshunt and step options
did not help. Where an operating point fails, the bench now runs the deck
again with a .nodeset on every node at the state that a supply ramp settles
to, as the PFD bench does with .ic (section 4.10), and that run passed (ss
at -40 °C on a6d1a03, schematic).

4.13 Static phase with pump mismatch
------------------------------------

The first run of the static phase with PFD and pump mismatch gave 20.23,
22.36 and 19.13 ps at tt, ss and ff, over the 20 ps row (lock bench at tt
on fc03ee4; seeds alone at the CI lock tunes at ss and ff; schematic). The
offset's sigma was 8 to 9 ps. With one group's draws kept at a time, the
worst seed at tt took +18.1 ps from the pump alone (sinks +9.1, sources
+6.7, switches +0.9 ps) and under 0.6 ps from the PFD and the bias: an
UP and DN imbalance of about 30% over the 62.5 ps reset pulse. The sinks
were 28-fin units and the sources 7-fin units, each with a full draw. The
sinks, sources and steering switches are now 4-fin units with m, keeping
every device's total fins, length and binary weight, and the pump bench at
tt gives the same figures to every printed digit but the static offset
(-0.28133 against -0.28124 ps). The row now reads 11.91, 13.75 and 11.44 ps
(seeds alone at the CI lock tunes, d618b61). The sources still carry the
largest share, and the sigma of 4.5 ps stays over the plan's 8 ps at three
sigma.

4.14 Cost of the mismatch seeds
-------------------------------

The seeds first ran the PFD bench's reset cycle and three offsets at a 2 ps
cap, about 35 CPU-seconds a run, and half the seeds needed a second
schedule because their offsets spread ±20 ps. A corner took 1500 to 1750
CPU-seconds, and at tt the seeds ended 451 s after the ten-cycle run. One
wide schedule with a linear zero missed zeros by up to 0.9 ps, because the
charge slope changes by about 10% near zero offset. The seeds now run
cycles 0.75 ns apart with no reset cycle, first at the nominal offset
±20 ps for every seed, then at ±3 ps around its own zero for the nominal
and every seed within 3 ps of the largest shift; a fine run that moves a
shift by over 1.5 ps sends every seed to its fine run. A run costs 5 to 7
CPU-seconds, and against 4 ns schedules at 1 ps the shift agrees within
0.1 ps. Four seeds at ff fail their operating point and use the settled
start, which takes ff to 390 CPU-seconds against 173 to 200 at tt and ss.

5. Ring and tune V-to-I
=======================

5.1 Loads with grounded gates
-----------------------------

With the PMOS load gates grounded, the NMOS tail sat in triode and the stage
current moved from 1.5 to 3.7 mA over corners. The load gates now come from a
replica with a level shift, and tail and loads run at 2.5 µA a fin.

5.2 Bias current rising with temperature
----------------------------------------

The first bias current was a thermal voltage over a resistor, and taken
straight into the tail it made ss the fastest corner (8.5 GHz in band 0). A
38 kΩ resistor from vdd into the ib_ring diode was then added on the belief
that its current falls with temperature. It does not. Its current,
(vdd − Vgs)/R, rises with temperature as Vgs falls, and it rises with vdd by
26 µA/V, which was most of the supply pushing. The resistor is removed, and
the ring mix of the bias is now mostly CTAT (notes 1.8, 1.9 and 5.8).

5.3 Period drift after the kick
-------------------------------

The period drifted by 3 to 7% over the first 2 ns while the tail and load-gate
bias nodes recovered from the start-up kick. 2 pF on each holds them, and the
period settles to 0.3% in 0.6 ns.

5.4 Kick on every node
----------------------

Starting all eight nodes at full swing charged the buffers' coupling
capacitors for the peak, so ph0 stuck or gave thin pulses. The kick is now
±50 mV on stage 0 only.

5.5 Operating point with floating band plates
---------------------------------------------

The operating point failed at some settings (tt band 15 at +0.2 V, ff band 31
at -0.2 V), and the whole loop's failed at tt, because the plates of the
unselected band capacitors float. The benches set rshunt to 1 GΩ (under 1 nA a
node) and start the ring nodes from vdd/2.

5.6 V-to-I fully steered at ff
------------------------------

With 13 kΩ of degeneration the V-to-I was fully steered at 0.2 V at ff, where
the slope is zero. It is now 20 kΩ, which steers 56 to 73% of the current at
±0.2 V.

5.7 Frequency drift in the whole loop
-------------------------------------

The first free run of the whole loop at the ring bench's lock point (tt, band
11, +19.7 mV) drifted from 4.034 to 3.989 GHz over 14 ns, 0.27% below 4 GHz at
the end, because the buffers' self-bias moves the ring's load for about 20 ns.
The model gives 6.4 to 8.1 ps of wander from that error, over the 5 ps row. The
lock bench now lets the loop free-run for 22 ns, reads the frequency over the
last 4 ns and corrects the tune by the local Kvco until it is within 1 mV,
and releases the loop only after that.

5.8 Frequency follows temperature at a fixed process
----------------------------------------------------

At a fixed process the first ring's frequency rose about 61% from -40 to
125 °C (tt, band 11), against a fine range of about ±8%, so a band picked at
one end of the temperature range lost 4 GHz at the other by 1.2 to 2.1 GHz.
With the devices at a fixed tail current the ring rose 16%, and the PTAT
reference and the supply-referenced resistor added the rest. With the
symmetric loads of note 5.9 the ring at a fixed current rises 27% (4.07, 4.45
and 5.11 GHz at 10 µA, band 11, tt), because the swing is a load Vsg that
falls with temperature. The frequency goes as the tail current to the power
0.81 cold and 0.64 hot, so a flat frequency needs the current to fall from
11.2 to 8.1 µA over the range. The ring mix (4 fins of PTAT to 17 of CTAT)
does this, and band 10 at tt reads 3.942, 4.012 and 4.000 GHz at -40, 25 and
125 °C (1.7% peak to peak, ring bench deck, schematic).

5.9 Supply pushing from the rail-to-rail swing
----------------------------------------------

With the supply resistor removed and the tail current held, the old ring
slowed by 7.2% over 0.665 to 0.735 V (4.16 to 3.87 GHz, band 11, tt), because
the swing grew with vdd and the tail left saturation at the bottom of each
cycle. A diode-connected PMOS equal to each load device now sits across it
(symmetric load), and the replica is a diode at the density of one load
device at full switch. The low level is then one load Vsg below vdd at any
supply, the tail stays saturated, and the ring at a fixed current moves 1.5%
over the supply range. The swing is now about 0.2 V a side, against 0.6 V
before. What pushing remains (1.05 to 1.88 GHz/V at a fixed band) comes mostly
from the output conductance of the bias mirrors, which raises the ring mix
with vdd.

5.10 Fine range doubled by the halved tail
------------------------------------------

The symmetric load halved the tail current (600 µA a stage) for the same
frequency, while the tune currents stayed at about 34 µA, so the fine range
doubled to ±17%. The transconductor tails are now 20 fins (5:4 with the tune
diodes), which gives ±10.4% at every band at tt, a little wider than the ±8%
before, because supply pushing at -40 °C stays at ±1.5 to ±1.7%, at or just
over its budget.

5.11 Slow start after a small kick
----------------------------------

With the smaller swing the ring took about 1 ns to grow from the 50 mV kick,
and its period fell from 254 to 238 ps over the ring bench's window at
125 °C, which failed the 2% settling check. The kick is now 0.15 V, about the
ring's own swing, and the periods after 0.2 ns stay within 2%.

5.12 Band capacitors re-sized
-----------------------------

At a fixed band the ring's frequency now follows res_scale (through every
bias current) and cap_scale, by 0.81 to 1.29 of tt. Cfixed is 20 fF and the
unit 2.3 fF (switch 10 fins a unit), which gives 5.83 GHz in band 0 and
2.42 GHz in band 31 at tt and mid-tune.

5.13 Tune sinks out of saturation
---------------------------------

At ss a control node spans 0.13 to 0.53 V on 0.665 V, and an nmos_lvt sink
needs about 98 mV to stay saturated there (76 mV tt, 61 mV ff), so no input
pair keeps its own sinks saturated over vdd/2 ± 0.1 V and ±0.2 V of tune.
The old V-to-I took its output sum through the pair, and the sum moved from
38 to 77 µA at tt over vdd/2 ± 0.1 V. Each output now gets a fixed current
I0 (35 µA at tt, a 3.5:1 PMOS copy of ib_tune) plus its own side's pair
current less the other side's, through a PMOS and an NMOS mirror, so
itune_p + itune_n = 2 I0 whatever the pair's sinks do. The devices that set
the output currents keep at least 66 mV of saturation margin at every
corner. The pair's own sinks still leave saturation at the bottom of the box
(down to -137 mV at ss), which moves only the split: at 0.1 V of tune the
split is 23 to 35% larger 0.1 V below vdd/2 and 9 to 25% smaller 0.1 V
above. The rejection row is read at mid-scale tune and does not see this.

5.14 Input devices in triode at the top of the box
--------------------------------------------------

With 8-fin PMOS diodes the drains of the input pair sat at vdd less 0.31 V,
so at ss with 0.53 V on a gate the input device was 100 mV into triode and
the split at +0.2 V fell from 36.7 to 23.9 µA at +0.1 V of common mode. The
diodes and their mirror outputs are now 16 fins, which raises the drains by
about 30 mV and the split there to 29.6 µA.

5.15 Ring bench step cap
------------------------

The ring bench ran at a 1 ps step cap. At 2 ps and tt its points read
4.010637 against 4.011590 GHz (band 10, mid-tune, -238 ppm), 6.425 against
6.428 GHz (band 0 at +0.2 V, -530 ppm) and 2.16015 against 2.16033 GHz
(band 31 at -0.2 V, -83 ppm), and the slope over 20 mV of tune 2.126 against
2.132 GHz/V, for 38% less CPU (107 against 174 s for the four points, on a
loaded machine). Every margin of the ring rows is over a hundred times these
shifts, so the ring bench runs at 2 ps, the step cap of the lock bench.

5.16 Ring bench at ss with fast passives
----------------------------------------

The ring bench starts p0 and p4 by .ic at vdd/2 ± kick, about 0.2 V below
the common mode that the symmetric loads hold. At ss with fast passives
(0.665 V, 125 °C, res_scale and cap_scale 0.85) bands 0 to 4 had not settled
within the window (3 to 4.8% period spread at 6 to 8 GHz), and the bench gave
no figures. A start from the ring's own operating point with a current kick
settled there, but its operating point failed at ss (band 1 at -0.2 V), and
a kick about vdd - 0.15 V left ss unsettled at bands 0 and 1. The bench keeps
the kick about vdd/2, and the crossing is listed as open. It is a bench
limit, because the ring runs there (band 0 at 7.3 GHz and band 23 at 3.35 GHz
from the other two starts).

The bench now times every point again from 2.5 ns over 8 periods when any
point of its table has not settled, so one table never mixes two windows.
Repeating only the unsettled points was tried first and dropped, because
the short window reads 1.6 to 3.6% high at every band there and the mixed
table gave an irregular Kvco. The tune and ring_hold benches repeat their
runs in the same way. At ss with fast passives band 0 at mid-tune reads
7.195 GHz and band 31 3.178 GHz (crossings record on fc6bf6a, schematic),
and at tt, ss and ff every point settles in its first window, so the figures
there are as before.

5.17 Fast band short at ff with slow passives
---------------------------------------------

At ff, 0.735 V and -40 °C with res_scale and cap_scale 1.15, band 0 at
mid-tune read 4.677 GHz against the 4.7025 GHz that the end-band row asks
for. Cfixed is now 18.5 fF instead of 20 fF, which moves every band up by
about 2 to 3% and leaves band 31 at mid-tune below 3.2825 GHz at every
corner.

5.18 Tune bench band walk at ss
-------------------------------

In the CI run at ss the tune bench stopped with three ring edges where it
needs four, because its runs were sized for 4 GHz while its walk toward the
band nearest 4 GHz started at band 11, which runs at 3.29 GHz at ss. With
longer runs its walk then jumped past the target (bands 11, 10, 9, 3, 2, 1),
since its step guess assumed the old 2% band step. The runs are now sized for
two thirds of 4 GHz, and the band is found by the same binary search with a
sixth window as the logic's.

5.19 Ring decks run twice
-------------------------

The ring, preset and divider decks measure their current and tune levels
with a .meas line in the netlist. In batch mode ngspice then runs the
transient a second time after the control block, with the same result, so
every ring point of the ring, ring_hold, tune and lock benches cost twice
its CPU (two "Initial Transient Solution" blocks in each run.log of the CI
run of c0794c9, 31 against 14 s for band 31 at -0.2 V and tt). The control
blocks now end with quit. Moving the measurement into the control block
instead was tried first and dropped, because without the netlist .meas the
operating point at kick 0.15 failed on a ring_hold deck (band 11, -40 °C,
0.665 V, tt) that passes with it, and the bench then read the point at
another kick, 0.3% away.

5.20 Pair sinks at the bottom of the control box
------------------------------------------------

The V-to-I's pair sinks leave saturation at the bottom of vdd/2 ± 0.1 V
and ±0.2 V of tune (tune bench, -100, -108 and -87 mV at tt, ss and ff).
In weak inversion an nmos sink needs about 97, 76 and 61 mV at ss, tt and
ff whatever its size or type, and a gate at 0.13 V (ss) leaves under 35 mV
of Vgs above it, which passes about 11 nA a fin of nmos_slvt. Three designs
were run on the tune bench, in a copy of the circuits:

1. The input pair as nmos_slvt, 64 fins, nothing else. The low side still
   carried 2.3 µA (37 nA a fin at tt), and the sinks read -82 mV at ss.
2. The pair at 2.5 µA a side from its own weak-inversion bias, 384 fins of
   nmos_slvt, pmos_lvt mirrors of gain 8 and 160 kOhm. The sinks kept +53,
   +18 and +6 mV, but the input devices sat up to 103 mV in triode at the
   top of the box, and the steering fell to 42% at ss.
3. As 2 with 512 fins (16-fin units), pmos_slvt mirrors and 144 kOhm. The
   sinks kept +67, +28 and +14 mV, cm_rejection rose to 6506, 29110 and
   964, and the V-to-I gain moved by +5.7, -2.6 and -3.5% at ss, tt and ff,
   because the pair now follows 1/(R ib_tune). Its operating point failed
   (NaN on every node) on the ring bench's first deck at tt, which the
   present V-to-I never does, and a .nodeset on the pair's nodes only moved
   the failure to another deck.

The third design is not used. Besides the operating point, its 144 kOhm
raises the input noise density of the degeneration about 2.7 times
(√(4kTR), 49 against 18 nV/√Hz, computed and not simulated), which at
2 GHz/V could take a large share of the jitter budget, so the choice
waits for the noise bench.

5.21 Phase spacing with one tail instance
-----------------------------------------

The first mismatch bench run, on the ring before its unit split, gave a
worst adjacent interval error of 11.6 ps at 3.25 GHz and a frequency spread
of 25% over the seeds (tt, 2 ps step), and seven seeds moved too far from
the nominal state to read. Each stage tail was one 480-fin instance near
weak inversion, so one 12 mV draw moved its current by about a quarter.
Every wide device of the stage is now a set of units with m, with its total
fins and length kept, and the worst fell to 2.14 ps with a spread of 4.6%.
The ring bench at tt moved by 0.01% or less.

5.22 Mismatch bench window
--------------------------

A seed read from its own kicked start needed 8.5 ns before the intervals
next to ph0 and ph4 settled to 0.05 ps, because the buffers' self-bias
charges differently on the two sides during start-up. A compensating
initial condition on one buffer and a start corrected by the seed's
operating point both left 20 ps or more. Each seed now starts from the
settled nominal state, runs 2 ns, and each interval is read as its settled
value plus one exponential, whose time constant the nominal run gives (0.95
to 1.31 ns). A fit with an rms residual over 0.1 ps fails the seed. Against
a 3.5 ns run at 1 ps the read differs by 0.04 ps. A 2 ps step left up to
0.18 ps of per-cycle ripple, so the seeds run at 1.5 ps.

5.23 Shared blocks in the mismatch bench
----------------------------------------

A draw in the bias moved the ring's frequency by 29% (tt, seed 1), because
its reference current is set by a few tens of millivolts. The bias, the tune
V-to-I and the ring's replica and tune diodes feed all four stages alike, so
the mismatch bench draws nothing for them, and the calibration takes such a
frequency shift out. A per-seed band and tune search would be needed to
include them, and stands on the pending list.

5.24 Jitter from the tail bias
------------------------------

The first noise budget gave 11.62 ps of integrated jitter at tt, against
the 4 ps row, of which 11.31 ps came from the bias (blocks bench at tt on
7ab35bd, estimate). The noise of the bias mirrors and of the ring's own
diode reached the stage tails through the 2 pF on the diode node, whose
pole (1/gm of the 10 µA diode) sits near 20 MHz, above the 10 MHz loop
crossover, and the tail gate moves the ring by about 54 GHz/V because the
tails run near weak inversion. The tail and load gates now hang on the
diode and replica nodes through 200 kOhm with 10 pF, an 80 kHz pole, and
the diode nodes keep no capacitor. The budget fell to 2.87 ps (bias 0.90,
tune 1.92, ring 1.81 ps), and the ring, ring_hold, tune and blocks benches at
tt met every row, the ring's frequencies 0.03 to 0.05% lower. The load
devices' gate leakage drops 0.11 mV across the load filter's resistor at tt
and 0.22 mV hot (about 0.04 to 0.07% of frequency). The kit has no capacitor
model, and a MOS capacitor in place of the ideal 10 pF would leak about
3 nA at the tail gate and 64 nA at the load gate (estimated, not
simulated), so a build needs a metal capacitor at least for the load
filter, or a smaller resistor with a larger capacitor.

The planted fault for the jitter row first wrote the new capacitor as
10 fF. The ring then started 1.2% slow with about 110 fF left on the gate,
the kicks left 0.15 of the cycle uncovered, and the noise part stopped, which
is no catch. The fault now writes the tail filter's resistor as 200 Ohm in
place of 200 kOhm, which puts the roll-off near 3 MHz and gives 5.49 ps.

5.25 Held crossover over temperature at ff
------------------------------------------

With each N's band and trim frozen at -40 °C, the ff crossover held at
+125 °C read 12.64 to 13.11 MHz against 12 MHz (section 2.7). From -40 to
125 °C the ring's own frequency sensitivity to the tune current rises about
23% at every process, and the pump current at a fixed code 5 to 7%. The
V-to-I's gain over its mid-tune current fell 25% over the same span at ss,
11% at tt and not at all at ff. At ss and -40 °C the pair's sinks ran 43 mV
out of saturation, and their conductance (about 11 kΩ) shunted each half of
the 20 kΩ degeneration, so the fall came from triode sinks and depended on
process. At ff nothing offset the ring's rise, and Kvco times Icp rose 1.30
times where the row allows about 1.16.

The attempts are given in the following table, each with the ratio of the
V-to-I's relative gain at 125 °C to that at -40 °C at tt, ss and ff.

=====================================================  ==========================  ===============================================
Attempt                                                Ratio tt / ss / ff          Result
=====================================================  ==========================  ===============================================
20 kΩ, 8-fin sinks, lvt inputs (before)                0.886 / 0.746 / 1.002       ff held 12.64 to 13.11 MHz
6 to 12 kΩ and one or two triode nmos, old sinks       0.69-0.80 / 0.58-0.68 /     every process moves alike, ss held estimated
                                                       0.78-0.90                   over 12 MHz
Sinks at 0.6 µA a fin                                  0.958 / 0.796 / 1.053       ss sink margin at -40 °C still -16 mV
Sinks at 0.6 µA a fin and slvt inputs                  1.078 / 1.013 / 1.117       sinks saturated at mid-scale, slope flat
Above with 3 kΩ and three triode nmos of 2 fins        0.809 / 0.765 / 0.840       ss calibrated 7.75 MHz at N = 19
Above with 2 kΩ and four triode nmos of 3 fins         0.795 / 0.756 / 0.823       ss calibrated 8.16 MHz at N = 19
Above with 4 kΩ and two triode nmos of 2 fins          0.839 / 0.796 / 0.869       every listed row met at tt, ss and ff
=====================================================  ==========================  ===============================================

The adopted V-to-I runs its sinks at 0.6 µA a fin from slvt inputs and
degenerates the pair with 4 kΩ in series with two lvt nmos in triode, gates
on vdd (12.6 kΩ in all at tt and 25 °C). The triode part's resistance rises
with temperature, so the pair's relative gain falls 13 to 20% over the range
at every process. The held crossover at ff read 11.37 to 11.42 MHz and the
calibrated crossover 8.63 to 10.67 MHz over the corners. The ff trim margin
fell to 5 codes (13 before), and the pair's least sink margin on the tune
bench rose to -51, -55 and -40 mV at tt, ss and ff from -100, -108 and
-87 mV (blocks bench with the fit of section 2.7 only, and the tune, ring
and ring_hold benches, on 5fd67a7, schematic). The CI figures, with the fit
of section 2.8 as well, are in the datasheet.

5.26 Phase spacing after the V-to-I's new devices
--------------------------------------------------

The mismatch bench draws the threshold offsets in the deck's order, so the
two devices that the V-to-I gained (section 5.25) gave every seed new
draws, and phase_spacing read 2.828, 2.956 and 2.992 ps at tt, ss and ff
against 2.5 (CI run of bfb88fd, schematic), where it had read 2.066 to
2.452 ps with about the same sigma. The worst of the 240 intervals sits near
three sigma, so the row had little margin. With one group's draws set to
zero at a time at tt and 3.25 GHz, the stage tails carried the largest share
of the variance (0.34 ps²), then the tune transconductor (0.20 ps²) and the
phase buffers (0.18 ps², 0.11 ps² of it in the first inverter). The ring's
part appears equally in intervals k and k + 4, and the buffers' part is a
skew of the p side against the n side.

The attempts at tt, 3.25 GHz, each with the worst error and one interval's
sigma, are given in the following table (bench runs of the mismatch bench in
a copy of bfb88fd, seeds 1 to 30, schematic).

=============================================================  ============  ==========
Change                                                         Worst (ps)    Sigma (ps)
=============================================================  ============  ==========
None (bfb88fd)                                                 2.828         0.830
Buffer first inverter in 24 units, Cc 120 fF, RC 6 ns          2.836         0.831
As above with Rf 25 kΩ (RC 3 ns)                               2.631         0.772
Buffer second inverter in 16 units, its cross pair in 8        2.885         0.860
Buffer second to fourth inverters and cross pairs doubled      2.867         0.856
Stage tails in 240 units, bias diode and replica 16 fins       2.795         0.768
Stage tails, diode and replica at 80 nm                        2.851         0.788
Tune tails in 10 units, tune diodes 32 fins                    2.768         0.814
Tune tails and tune diodes at 80 nm                            2.713         0.799
Stage and tune tails in twice the units at 80 nm               2.575         0.699
As above with the buffer first inverter of 24 units, 25 kΩ     2.334         0.635
=============================================================  ============  ==========

The last change loads the ring with about 5 fF more per node, which took band
0 at mid-tune from 6.00 to 5.43 GHz at tt, so a candidate with Cfixed at
13 fF in place of 18.5 fF was tried, with the stage and tune tails in twice
the units at twice the length and their bias diodes and the replica sink
scaled alike, so that every current and density stays the same. Its
mismatch bench read 2.356, 2.399 and 2.344 ps at tt, ss and ff, with one
interval's sigma at 3.25 GHz 0.633, 0.629 and 0.714 ps, and its ring bench
met its range, overlap and end bands at every corner (signoff sim on
7f5aea1, schematic). In a whole CI run (74111ee) its blocks bench met every
loop row at ss and ff (held crossover 11.25 MHz at most, trim margin 4 codes
at ff) and its lock bench met every row at tt and ss (power 4.43 mW at tt),
but the noise budget at tt stopped because an edge series of the kicked ring
run held more than one edge in a period, and the lock bench's free run at ff
stopped with a time step too small at 26 ns. The candidate is therefore not
adopted, and the row stands on the pending list. Phase averaging and a
larger ring swing were not tried.

5.27 Mismatch draws in the deck's order
---------------------------------------

The mismatch draws came from one stream per seed, taken in the deck's order,
so the two devices that the V-to-I gained in section 5.25, whose own draws
are zeroed, shifted every later draw and gave every ring and buffer device a
new offset. phase_spacing went from 2.07 to 2.45 ps to 2.83 to 2.99 ps on
the same ring. Each instance now draws from its own stream, keyed by the
seed and a CRC of its instance path, so an edit in one block redraws no
other. A unit test adds a device to the V-to-I in the spacing deck and finds
every other draw unchanged.

5.28 Stage and tune tails sized by gm/I
---------------------------------------

Each stage's tail current sets its delay, and the tails carried 0.34 ps² of
the interval variance at tt and 3.25 GHz, the tune transconductor 0.20 ps².
A tail's current error is gm/I times its threshold offset, and more units at
the same length raise gm/I as the density falls. The simulated tail gm/I at
tt, ss and ff (band 11) was 22.9, 19.3 and 26.9 /V with 120 units at 40 nm.
Of the sizes tried, 240 units at 80 nm left 0.75 of the old current error
(gm/I 24.3, 20.2 and 28.8 /V), 480 units at 80 nm 0.63, 480 units at
160 nm 0.55, and 960 units at 80 nm 0.50, 0.47 and 0.52 (gm/I 32.6, 25.6
and 39.8 /V).

The first design took 960 tail units at 80 nm, tune tails of 20 units at
160 nm, tune pairs of 16 units and Cfixed at 18.5 fF. With the buffer of
section 3.9 at 8.2 kΩ, one interval's sigma at 3.25 GHz read 0.457 ps at
tt and 0.496 ps at ss, and the worst of the seeds 1.58 and 1.79 ps (CI run
of 56b78a3, schematic). But the ring's frequency then depended on how it
was started. At tt, band 11 and mid-tune, the ring bench's deck read
4.0188 GHz after a kick of 0.15 V and 4.0471 GHz after one of 0.05 V, both
flat from 2 ns to 12 ns (ring bench deck on 56b78a3, schematic). The tail
gate hangs on 200 kΩ and 10 pF, and the start couples charge into it
through the capacitance of 3840 tail fins at 80 nm, which then leaks away
over microseconds. The lock bench's core free run, kicked by 0.05 V, ran
25.6 to 46.6 MHz off the ring bench's lock point at tt and ff, beyond its
5 mV correction, and the lock bench stopped at every corner (also with Rf
at 25 kΩ). The tails are therefore 240 units of 4 fins at 80 nm and the
tune tails 10 units at 80 nm, each with its diode scaled alike, as in the
candidate of section 5.26, which ran the lock bench at every corner. The
larger buffer input and tails add about 5 fF a node, so Cfixed is 13 fF.
The settling of the ring's bias filter after power-up is not simulated
here. The spacing figures of this design are in the datasheet, section 5.8.

5.29 Tune diodes at a quarter density
-------------------------------------

With the tune tails and their diodes in 40 and 32 units at 80 nm, the diodes
ran at a quarter of their old density. Their Vgs fell by 73 mV at ss, and
the V-to-I's output devices kept only 31 mV of saturation margin against
86 mV before (tune bench at ss). Twenty tail units and sixteen diode units
of 4 fins at 160 nm keep the old density and about the same current error,
and the margin reads 79 mV.

5.30 Mismatch bench read from settled cycles
--------------------------------------------

The bench read each seed after 2 ns as a settled value plus one
exponential, whose time constant came from the kicked nominal run. That
read reached up to 0.62 ps beyond the seed's last cycle. Each seed now runs
from the settled nominal state, and each interval is the mean of its last
four ph0 cycles. A seed fails where the least-squares line through any
interval over those cycles moves by more than 0.1 ps. The 1.5 ps step beats
with the ring period and leaves a ripple of up to ±0.04 ps, so the window
holds four cycles (over three, one seed read a drift of 0.107 ps). A trtol
of 1 cut the ripple to 0.021 ps peak to peak for 24% more CPU and was not
adopted. The seed runs store only the eight phases, which saves about 8% of
their CPU.

With the buffer's self-bias at 1 ns (section 3.10), 1.4 ns of settling read
every seed at tt within 0.04 ps of a read 0.6 ns later, but in the CI run of
56b78a3 three seeds at tt drifted by 0.102 to 0.109 ps. With Rf at 25 kΩ the
nominal runs themselves drifted by 0.15 ps after 2.2 ns. Each seed now
settles 5 ns, stretched by res_scale times cap_scale where that exceeds 1,
and each nominal run lasts 6 ns. At tt no seed then failed, and the bench
took 35.7 CPU-minutes, against about 9 for the extrapolated read and the
15 minutes that the bench was meant to stay within (mismatch bench on
d32f0ea, schematic, three workers beside other runs). A faster self-bias
loads the ring, so the time is spent here.

5.31 Tune-extreme point
-----------------------

A band held over temperature reaches ±0.15 V of tune, where one set of tune
tails carries about twice its mid-tune current. An operating point of the
V-to-I on the ring's tune diodes gives 53.86 µA on itune_p at +0.15 V against
53.14 µA on itune_n at -0.15 V at tt (71.67 against 70.83 µA at ff), so the
bench takes +0.15 V and the band whose frequency there is nearest 3.25 GHz,
within 2%. A band step is 2 to 3% near 3.25 GHz, and 2% of frequency moves a
2.5 ps error by about 0.05 ps.

The first operating points printed 2.4 µA for the tune currents at ss,
because BSIM-CMG gives ids for one unit of an instance with m, and the tune
diodes had 16 units. The currents are now scaled by the diodes' m (54.13 µA
at +0.15 V and tt, equal to a 0 V meter in series). In the CI run of 90bb2a6
the point stopped at ff, because band 31 at +0.15 V runs at 3.45 GHz, above
3.25 GHz. A band held there sits at the other extreme, so where the end band
cannot reach the target the bench takes the other extreme and says so (ff:
band 23 at -0.15 V in the CI run of 4b64d82).

5.32 Mismatch bench run time
----------------------------

The mismatch bench took 38.9, 45.6 and 39.3 CPU-minutes at tt, ss and ff in
the CI run of 4b64d82, against the 15 that it was meant to stay within, and
the CI run of f5843fe took 40.7 minutes and 290 CPU-minutes, over the
40-minute limit. A seed run was 6.5 ns at 3.25 GHz, and 5 ns of settling
reads every seed: with seeds 1 to 30 at tt and 3.25 GHz run for 8 ns, a read
after 2.5 ns left 16 seeds drifting by more than 0.1 ps, after 3.5 ns one
seed (0.129 ps), and after 5 ns none, with every read within 0.067 ps of the
read at 8 ns, and within 0.093 ps after 3.5 ns (scratch run on ed8e713,
schematic). Each seed is now read after 3.5 ns, and a seed that drifts over
the 0.1 ps rule runs again from the same start for 5 ns. At tt one seed ran
twice at 3.25 GHz and one at the tune extreme, at ss none, and the bench took
31.0 and 34.7 CPU-minutes with four workers. The shorter read moved the
worst seeds by +0.033, +0.044 and -0.004 ps at tt (3.25 GHz, 4.75 GHz and
the tune extreme) and by +0.029 ps at ss and 3.25 GHz (mismatch bench on
9257a00 against the CI run of f5843fe, schematic).

The step does not pay. One seed run at tt took 20.0 CPU-seconds at the
1.5 ps cap with 4367 steps, 22.2 s with KLU, 15.4 s at a 2 ps cap, 19.5 s at
3 ps (2233 steps, since each step then needs more iterations) and 16.7 s
with gear at 3 ps, and at 5 and 6 ps both methods stopped on a time step too
small at a band code node. At 2 ps the seed's intervals moved by up to
0.018 ps and its drift read 0.099 ps, next to the rule, and a cubic crossing
in place of the linear one changed no interval by more than 0.013 ps, so
the error is the integration's. The faster self-bias of section 3.11 halves
the settling but costs phase spacing.

5.33 Tail headroom
------------------

The stage tail's 80 nm length raises its saturation voltage, so its drain
was checked at the slow and cold crossing (ss, 0.665 V, -40 °C), where the
gate sits highest. At the ring's balance point the tail's drain stood at
94 mV against BSIM-CMG's vdssat of 101 mV, and at 171, 209 and 161 mV at tt,
ss and ff against 112, 137 and 92 mV (operating points of the bias, V-to-I
and ring, tune at mid-scale). A running ring lifts the drain, and 4 ns
kicked runs at bands 0, 16 and 31 read its drain from 117 to 240 mV at the
slow and cold crossing (mean 191 mV) and from 216 to 270 mV at ss. The
drain thus stays above the balance point's vdssat while the ring runs, by
16 mV at its lowest, and only the ring at rest sits at the edge (scratch
runs on f5843fe, spacing deck with its loads, schematic).

5.34 Bias filter's own noise
----------------------------

The ring's tail and load gates took their bias through 200 kΩ into 10 pF,
and the 200 kΩ tail resistor gave 0.89 of the noise budget's 0.94 ps bias
part. A filter removes the noise of what drives it, but its own 4kTR reaches
the gate as 4kT/(R ω² C²) above the pole, so it falls only as 1/(R C²), and
the tail gate moves the ring by about 57 GHz/V. Rfilter_main is now 800 kΩ
with the same 10 pF, which halves that part. The capacitor must be a metal
finger capacitor, because a 10 pF MOS capacitor leaks about 1.3 nA at 25 °C
and 3 nA at 125 °C, 1 to 2.4 mV across 800 kΩ and a shift of a few percent
over temperature. The gate leakage of the tails and replicas drops 14 to
87 µV across Rfilter_main and -50 to -271 µV across Rfilter_load (operating
points at tt, ss and ff, each at -40 and 125 °C, on f07dad2). The blocks
bench at tt on db05167 read a bias part of 0.506 ps, of which 0.456 ps is
Rfilter_main and 0.209 ps Rfilter_load, and a total of 3.010 ps against
3.078 ps before (estimate from simulated sensitivities and BSIM-CMG default
noise parameters, schematic and model). Rfilter_load stays at 200 kΩ, since
at 800 kΩ it would save only 0.03 ps of the total at four times its
leakage drop (-1.08 mV at ss and 125 °C). The larger resistor made the
filter slow to settle at power-up, which section 11.1 takes up.

5.35 Bench shunt across the tail filter
---------------------------------------

The benches set rshunt, a resistor from every node to ground, so that the
operating point converges with the floating band plates (section 5.5). At
1 GΩ it drew 0.28 nA from the tail gate and as much from the start-up
switch's inner node, 0.45 mV across the 800 kΩ filter, and the ring bench at
tt read band 0 at mid-tune 0.75% slow (6.069 against 6.115 GHz) and the
band_hold margin at ss 311 against 351 MHz. The real circuit's gate
leakage drops only 14 to 87 µV there (section 5.34). At 100 GΩ the held-band
operating point at ss, -40 °C and -0.2 V of tune failed. Every ring deck now
sets 10 GΩ, which leaves about 45 µV (0.07%), and the start-up decks, which
start from carried states, set 1 TΩ (ring and ring_hold benches on 755b1ea,
schematic).

5.36 Seed runs at a 2 ps cap
----------------------------

The two ten-cycle runs and the start-up bench raise the CI run's CPU, so the
mismatch bench's seed runs were tried at a 2 ps cap in place of 1.5 ps. At
ss the bench read phase_spacing 2.092 ps (2.094 ps in the CI run of
9257a00), sigma 0.570 ps, no seed ran twice, and it took 25.5 CPU-minutes.
At ff 14 seed runs over the three points drifted over the 0.1 ps rule
after 3.5 ns, 9 of them still after 5 ns (up to 0.25 ps over four cycles),
and the bench failed. At ff the error of a 2 ps grid moves an interval by
up to 0.18 ps against a 1 ps grid (seed 12 at 3.25 GHz, an earlier 2 ns
read), and at 1.5 ps by 0.03 ps. The seed runs keep 1.5 ps (scratch runs of the mismatch bench with --step 2e-12 on
5b1e7e6, schematic).

6. Divider
==========

6.1 Double toggle in a long clock-high phase
--------------------------------------------

A cell toggled twice in one long clock-high phase, because the clocked PMOS of
the first stage sat at the supply end and its inner node shared charge onto the
stage output. The clocked PMOS is now next to the output in every first stage.

6.2 Floating third-stage outputs
--------------------------------

The operating point did not converge once the cells were chained, because the
third-stage outputs float while the clock is low. Each of the three flop
outputs has a weak keeper (1 fin, 40 nm), which also holds state through long
clock-low phases. In an operating point the keeper latches rest at their
metastable point, so divider.sp sets the latched outputs low with .ic.

6.3 Time step at ff
-------------------

With a maximum step of 4 ps ngspice stalled at a step of about 1e-23 s on the
bench driver's middle node at ff. The divider bench keeps a maximum step of
1 ps.

6.4 Start-up counts
-------------------

From an arbitrary power-up state up to three output periods can be miscounted.
The bench skips one period, so a slower start shows as a wrong count.

6.5 Modulus written just after an output edge
---------------------------------------------

With div_mod written just after a rising edge of div_out, as the logic does,
the next divider period mixes the codes, because bits 2 to 4 act within that
period and bits 0 and 1 a period later. At tt on band 31 at -0.2 V the change
from 15 to 16 gave 19 and from 19 to 13 gave 15. This is harmless in the
PLL, because the logic waits 256 reference cycles after every change, so the
divider bench holds each code for two divider periods and judges the
second. A register that stepped every period with bits 0 and 1 one code
ahead, to halve the run, miscounted 7 of 9 periods at ff's fastest setting
(7.74 GHz), where the change lands at another point of the cells' cycle, so
the two-period hold stays. The same register, run again with the flops'
1 ps delays of section 7.14, miscounted 5 to 7 of 9 periods at the fastest
setting of tt, ss and ff (for example 20 counts for 16 after 15 at tt),
because bit 2 is then also taken a period later.

6.6 Divider bench step cap
--------------------------

The divider on the ring stopped with "Timestep too small" at a 4 ps cap at
the slowest setting (at 0.2 ns, and at 1.1 ns on band0 with gear) and at
3 ps at the fastest, so it runs at 2 ps. A 3 ps cap at the slowest setting
ran its first 19 ns at about the pace of the 2 ps run and was stopped there,
because the time step is set by the truncation error more than by the cap. The XSPICE register cut trtol from 7 to 1
for the whole deck; the deck sets xtrtol to 7, which took 12% off the
slowest setting at ff (1024 against 1166 s) with the same counts. With trtol at 7 the cap does
bind at the slowest setting (a 15 ns run at tt took 162 s at 2 ps and
133 s at 3 ps), but at ff the runs at 3 ps stop with a time step too small
at both settings, with or without more capacitance on the band code's nodes
or more iterations a step. The band switches' on-resistance times their
capacitor is about 2 ps, so the divider runs keep the 2 ps cap.

Behind the phase buffer (section 6.7) a 3 ps cap took 35% off the slowest
setting at tt with the same counts, but stopped with a time step too small
0.55 ns into ff's slowest setting, so those runs keep 2 ps too.

6.7 Divider counted on a running ring
-------------------------------------

The divider was counted on ph0 of a running ring at the slowest setting
(band 31, -0.2 V) and the fastest (band 0, +0.2 V), over half of the blocks
bench's CPU. It is now counted behind one phase buffer with its lane loads,
the divider on ph0 and a div_load dummy on ph4. The buffer is driven through
the ring stage's output resistance by a source with the ring's frequency,
swing, mean and edge at that setting, read from the fit's own probe runs at
the same corner. The source starts at the ring's mean, so the operating
point charges the coupling capacitors as the ring's own does. The register
holds N = 13 for 11 ns and then steps through N = 14 to 19 and 13, two
divider periods a code, and each code is judged on its second period. A run
whose self-bias still moves after the hold fails. The self-bias settled to
2 mV within 2.3 ns at tt, ss and ff. At tt both benches judged the same
pairs with no miscount, and the clock at the divider input agreed (8.6 ps
edges, 49.9% duty, div_out 26.6 ps after ph0 at the slowest setting). The
ring-driven counts took 850 CPU-seconds and the buffer-driven counts 430
(tt, 54c77a9 against 3e53daf, outside signoff, schematic).

6.8 Divider counts at a 3 ps cap
--------------------------------

The two divider count runs of the blocks bench took over half of its CPU at
a 2 ps cap. At 3 ps they judged the same pairs at tt, ss and ff and moved
div_out by 1.1 ps at most, and a 4 ps cap stopped at three of the six
settings. At the deck's xtrtol of 7 ngspice accepted one-sample spikes of up
to 0.17 V on the buffer's coupled inputs at the corners of the source's
waveform, which the self-bias check read as 1.68 mV of movement after the
hold (against its 2 mV) at tt's fastest setting, and the 3 ps run stopped
0.39 ns into ff's slowest. With xtrtol at 1 neither happened. The run also
ends once the register's second step to N = 14 closes the judged period of
N = 13. Together this took about 26% of the Newton iterations off the six
runs. A run that still stops on the time step goes again at 2 ps (runs
outside signoff with the CI drives of 3033640, and on 259c949 at tt's
fastest and ff's slowest setting, schematic).

7. Lock bench
=============

7.1 Loop enable of the wrong sense
----------------------------------

The first whole-loop run held pfd_en high from the start, so the PFD ran
while the divider had not yet started, UP stuck high and drove the control
pair to 0.65 and 0.03 V. The bench's enable source now starts low and rises at
the release.

7.2 Reference edge placed without the driver's delay
----------------------------------------------------

The first lock run at tt placed the reference source's edge 20 ps ahead of
the divider's edge, but the reference reaches ref_in through the bench's two
driver inverters 25.2 ps later, so the loop started 5.2 ps off lock in the
other direction (wander 0.71 ps, static 0.14 ps, spur -73.5 dBc, power
4.64 mW over the last 16 cycles). The bench now reads the driver's delay from
the free run and places the edge after it, and it fails a run whose first
error is not 20 ps within 2 ps.

7.3 Spur window past the end of the run
---------------------------------------

The spur and power window first ran 16 reference periods from the 16th-last
reference edge, which ends about 1 ns after the run. It now runs from the
17th-last to the last reference edge.

7.4 Ring bench and whole deck apart
-----------------------------------

At a 2 ps cap the whole deck at the ring bench's lock tune ran 13 to 20 MHz
slow, not the 1.2 mV of tune that the step cap explains, because the phase
buffers' self-bias keeps slowing the ring after the ring bench's short
window. The bench takes the whole deck's Kvco from its own free runs and
applies the last sub-millivolt correction by stretching the free run's
divider edges by the frequency ratio, which placed the release 19.97 ps off
lock.

7.5 Common mode moved after release
-----------------------------------

The pump's CMFB only acts with the loop closed, so the free run held
whatever level the filter started at. In lock the CMFB holds the pair at
343.1 mV at tt, 6.9 mV under vdd/2, with a time constant of about 0.9 µs, so
a filter started at vdd/2 drifted 1.1 mV over the run. The lock bench now
finds the level where the CMFB draws no net current in lock and starts the
filter nodes there, and the drift over the run fell to 0.055 mV.

7.6 Model tail flat
-------------------

The transistor phase error kept falling about 0.04 ps a cycle at cycle 40
while the model was flat. The buffers' self-bias still slows the ring after
release (time constant 12 ns at tt), so what is left of that drift is a
lasting offset that the loop takes out through C1 with the slow tail of its
own zero (R C1 = 76 ns). The model started from the free run's residual
error only, so it had no tail. It now starts C1 and C2 at their voltages at
release plus the lasting part of the fitted drift, and carries the decaying
part as a state of its own. At tt the model's slope at cycle 40 is -0.039 ps
a cycle against -0.034 ps on transistors.

7.7 Spur from a bad edge list
-----------------------------

spur_dbc fitted a line through an edge list with a missing or doubled edge
and returned -24 dBc. It now fails when any interval is more than 30% off the
median, and it takes the largest of the first three reference harmonics.

7.8 Whole transistor run over its time
--------------------------------------

At a 2 ps cap the whole tt lock bench took 76 CPU-minutes on a machine under
full load: ring lock point 7.5, common-mode level 3.4, two 22 ns free runs
14.7, the 182 ns lock run 49.0 and the PFD offset bench 4.4. The whole
closed-loop run is over 30 minutes a corner, so the specification's two runs
stand in its place in CI (section 7.9), and the whole run is a make target.

7.9 Split runs in CI
--------------------

The lock bench now runs the specification's two split runs at every corner.
The settling run has the bias, PFD, pump at mid-scale trim, filter and tune
V-to-I on transistors and a phase-integrator oscillator and divider fitted
from the ring bench (band search and two ring points). It gives wander,
static phase, spur, model agreement and the common-mode drift. The ten-cycle
run is the whole transistor deck at the ring bench's lock tune. A 6 ns free
run gives the divider's first edge, the run is repeated with the reference
edge on it, and ten reference cycles show the count of ph0 periods in each
divider period and the sign of each correction. It also gives the power. The
whole 40-cycle transistor run is `make lock-whole`.

7.10 Settling run step cap
--------------------------

At a 5 ps cap the settling run stopped with "Timestep too small" at the
reference driver's input on a falling edge, with every source shape, a
capacitor on the source node and gear. The whole deck stops in the same way
at 4 ps. The settling run therefore keeps the 2 ps cap of the transistor
runs and costs about 10 CPU-minutes for 160 ns.

7.11 Static phase in lock
-------------------------

The settling run settles with fb 0.9 (ss) to 1.6 ps (ff) early, where the
PFD bench gives a static offset of -0.14 to -0.97 ps. The difference, about
0.7 ps, is the same as in the whole transistor run at tt, so it sits in the
PFD, pump and filter in lock and not in the ring or divider. It is not
explained yet. Model agreement is 1.3 to 3.3% with it.

7.12 Sign of a correction
-------------------------

The change of the differential control across a reference edge is read from
the differential charge on C1 and C2 half a period before and after the
edge, so the redistribution through R does not mask it. Cycles with an
error under 2 ps are not judged, and a run with no cycle to judge fails. The
whole deck at the ring bench's lock tune runs 10 to 20 MHz slow, so the
error grows to 36 to 144 ps over the ten cycles and every cycle after the
first is judged.

7.13 Lock lost around the ff model at N = 13 and 14
---------------------------------------------------

In the CI run of e3253e3 the blocks bench at ff found the logic locked at
N = 15 to 19 but not at N = 13 and 14 (bands 29 and 25, trim 13). The logic
had declared lock and then set lost_lock. The same loss shows in the core
model alone, with no logic, from cycle 370 at N = 13. The blocks bench fits
no static offset, so in lock the fb edge falls exactly on the reference
edge. Rounding then carried the model's phase onto the end of a period with
no edge found, the rising edge was lost, the pump stayed up for most of a
reference period and the tune jumped by 0.36 V. An edge that rounding puts
on a period's end is now given at the end, in the closed loop and in the
held loop alike (note 8.3 mended only the held loop's wrap). Around the same
ff record the logic now locks at every N.

7.14 Divider register a nanosecond late
---------------------------------------

In the same run the divider on the ring at ff's slowest setting judged a
period of 11 counts as code 19. The modulus register of the bench changed
its code 2 ns after the div_out edge, not 0.05 ns, because the XSPICE d_dff
adds its own rise_delay and fall_delay (1 ns unless given) to clk_delay. At
the slowest setting the code then changed after the middle of the period
where the bench reads it. The flops now give both delays as 1 ps, and the
run holds one code's length more, since a period in which bit 4 changes
counts up to seven ring periods more than its code.

7.15 Lock bench run time
------------------------

The split lock bench took 25 CPU-minutes a corner in the CI run of e3253e3.
The common-mode probes now run three cycles instead of six, because the fit
uses the charge on C1 and C2 together, which does not depend on how R splits
it (the settled level is the same to 1 µV at every corner). The PFD bench
inside the lock bench stops before its +100 ps cycle, which the model does
not use, and runs at 2 ps (static offset -0.345 against -0.344 ps, charge gain
0.14% lower at tt). The band search starts at the nominal band for 4 GHz and
follows the period line through the runs made so far, which took four ring
runs instead of five at every corner. The ten-cycle run's free run stops at
4.8 ns (the divider's first edge comes at 4.17 to 4.24 ns), and the run ends
0.5 ns after its tenth period. The bench now takes 22.6 to 26.0 CPU-minutes a
corner on a loaded machine against 32.6 to 35.4 before, with the settling
figures unchanged to their printed digits at tt and ss.

7.16 Ten-cycle run at 3 ps
--------------------------

At 3 ps the ten-cycle run at tt gave the same count and sign and 0.18% more
power than at 2 ps, for about a third less CPU, so it runs at 3 ps. At ff the
free run stopped at 0.40 ns with "Timestep too small" on band0, the band
code's input behind its 1 kΩ. The ten-cycle runs go back to 2 ps when ngspice
stops that way, and the bench prints the cap that it used. The settling run
stays at 2 ps, because 3 ps moved the wander by 0.28 ps (0.570 against
0.848 ps), and 5 to 10 ps stopped with "Timestep too small" at ref_rs
whatever the method and tolerances.

7.17 Repeated time points and a run read short
----------------------------------------------

With an explicit step cap ngspice writes some time points twice with equal
values, which the edge readers refused as time that does not increase. They
now drop exact repeats. The shortened PFD run then failed because 1.5 ns plus
nine 4 ns periods is 3.7500000000000005e-08 in floating point while the
record's last point reads back as 3.75e-08, so the stop is now rounded to
whole femtoseconds.

7.18 Step cap of the split lock bench
-------------------------------------

The split lock bench at tt with every cap at 1 ps (the transistor runs, the
settling run and the ten-cycle run; commit d0bd0a1, 42 CPU-minutes) gave a
wander of 0.875 ps and a static phase of 0.121 ps, against 0.848 and 0.075 ps
with the bench's own caps (commit 1df7e23), so the 2 ps cap moves wander by
0.028 ps and static phase by 0.046 ps. Spur was -73.26 against -73.45 dBc and
power 3.862 against 3.874 mW. The PFD bench's static offset read +0.69 ps at
1 ps against -0.35 ps at 2 ps, which moves only the model's start (model
agreement 1.7 against 2.1%).

7.19 Ten-cycle run not in lock
------------------------------

The ten-cycle run showed frequency acquisition, not lock. At tt the core's
ph0 ran at 3.976 GHz from release to 10 ns, and the phase error grew from
0.1 to 93 ps over the ten cycles. The ring bench's lock window (1 ns and 8
periods) read band 11 at 3.974 GHz against 3.941 GHz from 12 ns on, and the
whole core keeps slowing with a time constant of 12 ns at tt (a slower tail
at ss) while the ring's filtered tail bias follows the oscillation. The
4.8 ns free run before release left all of this inside the ten cycles. The
lock tune and Kvco now come from ring runs read from 8 ns on, the whole core
runs free for 34 ns at 2 ps, and the tune is set for the mean frequency over
the ten cycles from the free run's last 4 ns and its drift fitted from 12 ns
on over spans of 16 ph0 periods (single periods carry a pattern from the
divider's load). The ten-cycle run repeats that free run at the corrected
tune. A 26 ns free run with a fit on single periods from 6 ns gave 2.72 ps
peak to peak at tt and 4.87 ps at ss, because its time constant of 7.4 ns
missed the slow tail by about 140 ppm. At 3 ps the whole deck stopped with a
time step too small in three of nine runs of 26 to 73 ns at tt, and at once
at ff, so the ten-cycle run and its free run keep 2 ps. The peak-to-peak
error of the ten cycles is now an own row at 5 ps.

7.20 Sign judged beside the static offset
-----------------------------------------

Released on the divider edge, the ten cycles at tt stayed within 1.55 ps of
lock, so no cycle reached the 2 ps that a sign needs, and the bench failed
with nothing to judge. Released 3 ps ahead of the edge, the run at ss
settled beside the pump's offset in lock (about 2.1 ps), where a cycle at
2.11 ps met a correction of -0.12 µV, about none, and counted as a wrong
sign (1 of 10). At ff with slow passives the static offset is -1.85 ps, and a
run released 3 ps ahead of the edge swung to -2.3 ps, 5.37 ps peak to peak,
with 4 of 5 signs counted wrong. A correction must oppose the error's
distance from the offset at which the PFD and pump give no net charge, so
the sign is now judged on that distance, with the offset from the PFD bench
at the lock tune, and the ten cycles are released 2.5 ps from it. At 3 ps
from it the run at ff, 125 °C and 0.665 V swung 4.2 ps peak to peak, because
the ten cycles settle about 1 ps below the PFD bench's offset, and 2.5 ps is
the least step that the 2 ps threshold judges with room for the placement
(the first error lands within 0.15 ps of its aim).

7.21 Lock point at slow and cold
--------------------------------

At ss, 0.665 V and -40 °C with slow passives the free-running core ran
8.05 MHz (3.4 mV of tune) off the ring bench's settled lock point, and the
bench refused a correction over 3 mV. A Kvco 3% off leaves 0.15 mV of a 5 mV
correction, so one correction of up to 5 mV is now taken. The ten cycles
there then began 4.2 ps off their aim and swung 7.73 ps peak to peak, because
stretching the free run's divider edges by the corrected frequency does not
hold for a correction that large (0.3 ps off after 1.2 mV at tt). After a
correction over 2 mV the core now runs free again at the corrected tune and
the release is placed on that run. At slow and cold the ten cycles then
began 0.1 ps off their aim and swung 2.75 ps (a6d1a03, outside signoff,
schematic).

7.22 Run time with the mismatch, noise and pump-mismatch runs
--------------------------------------------------------------

The CI run of 3033640 took 48.9 minutes and 297 CPU-minutes on 8 cores,
over its 40 minutes. signoff starts eight bench runs at a time, so the lock
bench at ff started at 4.8 minutes, and under the load its CPU rose from 31
to 49 minutes; the planted jitter fault then reran the blocks bench at tt
alone for 8.2 minutes. A run that started every bench at once, with all but
the lock bench niced, ended the lock benches by 34 minutes but left the
niced mismatch bench past its 30-minute limit, so that schedule was
withdrawn. The new runs add about 80 CPU-minutes, so the total CPU sets the
time, and the item stands on the pending list.

7.23 Ten-cycle run restarted from the free run
----------------------------------------------

The ten-cycle run simulated the whole core from t = 0, so about 31 ns of it
repeated the free run, and after a correction over 2 mV (ff, 3 mV) a second
34 ns free run placed the release (section 7.21). The free run now keeps
every node's record, and the ten-cycle run starts from its node voltages
half a reference period plus 0.3 ns before the divider edge that it is
released on, with the control pair and C1 moved by the tune correction and
the sources' time base moved to the restart. The PFD, held in reset, and the
reference and enable drivers start from the operating point. Restarted at tt
without a correction, ph0 stayed within 0.09 ps of the free run over 4 ns.
With the correction the release edge came 0.03, -0.05 and 0.13 ps from the
free run's edge stretched from the restart at tt, ss and ff, and 0.26 ps at
slow and cold (1712 ppm), so no second free run is needed. The run covers
42.8 ns in place of 72.7 ns, and at ss its ten errors agree with the old run
within 0.01 ps. The first error now lands on its aim (+0.03 ps at tt against
+0.42 ps), so one cycle fewer reaches the 2 ps at which a sign is judged at
tt and ff. The lock bench took 16.1, 16.3 and 19.9 minutes at tt, ss and ff
on a shared machine, against 23.6, 23.2 and 29.4 minutes (signoff sim on
b7783be, schematic). The free run's record takes about 740 MB while it runs
and 242 MB on disk until it is read.

7.24 Run time with the lock restart
-----------------------------------

With the ten-cycle run restarted from the free run (section 7.23), the
shorter kick train (section 9.4), the divider counts at 3 ps on workers of
their own (section 6.8) and the ring bench at the lock bench's priority, so
that the lock bench at ff starts after 1.8 minutes, the whole CI run of
bfb88fd took 23.5 minutes and 170 CPU-minutes on 8 cores, of which the spec
check 19.1 minutes and the faults 4.4 minutes. The same machine without
other load had taken 38.1 minutes and 237 CPU-minutes for 3033640, so the
48.9 minutes of its CI run were partly the make wire-scale runs beside it.

7.25 Free run stopped on the fixed-code source
----------------------------------------------

With the phase-spacing candidate of section 5.26 the lock bench's free run
at ff stopped with a time step too small at 26.000 ns, on the branch current
of the source that held the trim, modulus and preset pins low. That instant
is a corner of the reference source, where ngspice cuts the step. The source
carried only gate current, which must converge to 1 pA, and after the cut
it did not, so each retry cut the step again until it fell below its
minimum. The same deck ran on with the reference 1 ps later, with abstol at
1 nA, or with that node on 1 mΩ to ground. The fixed codes are now tied to
ground and vdd, as in the settling and common-mode decks, and no step cap
changed. The candidate's lock bench at ff then met every row (wander
0.34 ps, static phase 1.62 ps, -76.0 dBc, ten-cycle wander 3.19 ps). On the
circuits of 1986b42 the lock figures at tt and ff stayed the same to their
printed digits, except a static phase at ff of 0.1162 against 0.1163 ps
(lock bench on 5407261 against 1986b42, schematic).

7.26 Ten-cycle run judged one cycle
-----------------------------------

The ten-cycle run was released 2.5 ps from the PFD and pump static offset,
against the 2 ps distance from which a cycle is judged for sign, so one
cycle was judged at tt and ff and two at ss, all in one direction, and its
first error was never compared with its aim. The lock bench now makes two
ten-cycle runs from the same free run, released with the divider edge late
and early of the offset, checks each first error against its aim within
0.5 ps, and prints the cycles judged in the run that judges fewer, which
row lock_sign_cycles holds at four or more. At 10 ps the late run at tt
judged only three cycles, because the loop there answers like the model at
about 14 MHz, so the step is 20 ps, which judged 5 to 8 cycles a run at tt,
ss and ff with the undershoot of each step judged as well (lock bench on
b9370a1 and e660c8c, schematic). A single run at 20 ps would read a
peak-to-peak of 21 to 23 ps, nearly all of it the step, so the wander row
now takes the mean of the two error trains, in which the two opposite
responses cancel. At tt that mean read 0.717 ps with 10 ps steps and
0.813 ps with 20 ps steps. The second run costs 5.2 to 6.5 CPU-minutes a
corner.

7.27 Run time with two ten-cycle runs
-------------------------------------

The second ten-cycle run costs 5.2 to 6.5 CPU-minutes a corner alone and
about 6 in CI, where every bench runs beside the others. The CI run of
7fa09c8 took 43.2 minutes and 316 CPU-minutes against 38.7 and 282 on
9257a00: the lock bench 90.3 CPU-minutes over three corners against 71.9,
the new start-up bench 6.5, and the mismatch bench 111.0 against 103.3. At
316 CPU-minutes the 8 cores are busy for 39.5 minutes whatever the order of
the runs, so the CI limits of 40 minutes and 300 CPU-minutes are missed.
Within the lock bench, probing the lock tune after the first ring run, a
later restart and a shorter tail would save under one CPU-minute a corner,
and a shorter free run would weaken the drift fit that the 0.5 ps aim check
relies on. Seed runs of the mismatch bench at a 2 ps cap failed at ff
(section 5.36). The item stands on the pending list.

8. Logic
========

8.1 Reset released asynchronously
---------------------------------

rst_n first went straight to every flop, so its release was asynchronous to
both clocks. A two-flop reset synchroniser now releases the reference domain
and the div_out domain each on its own clock, and assertion stays
asynchronous. Register writes are accepted from the third reference edge
after rst_n rises.

8.2 Sixth window only when needed
---------------------------------

The binary search ends on the slowest band whose count is at or above 1024.
When the fifth window cleared its bit, that window has already counted the
slower neighbour, so the decision is made at once. The sixth window runs only
when the fifth kept its bit, or when nothing was kept (to count band 0). The
logic bench's near-mid cases cover both paths (band 11 and band 12 at tt).

8.3 Model edge on the period boundary
-------------------------------------

With the tune held, a divided clock at exactly fref put its rising edge on
the next reference edge, where the model's phase reached 1.0 without wrapping
and the edge was lost (no rising edge in 1024 cycles at exactly 4 GHz). An
edge at the period end now belongs to that period and the phase wraps.

8.4 Testbench speed
-------------------

With the cocotb clock the bench took 420 µs of CPU a reference cycle (8 s a
calibration). The reference clock now comes from the Icarus wrapper, div_out
is written at once, and the codes are followed on their changes, which gives
about 2.5 s a calibration.

8.5 Logic bench cases on the fitted record
------------------------------------------

The logic bench's record is now the fit of every band at tt, whose ring
spans 2.19 to 6.56 GHz against the typed record's 2.74 to 5.30 GHz, so the
cases' fixed factors and band numbers no longer meant what their names say.
Every case now takes its factor from the record. A margin of 5% for the
inside range cases was ruled out by arithmetic on the record, because the
inside fast-end target would sit above the high preset and set
band_out_of_range, so the margin is 8%. The first run of the near-mid
cases failed on the old record, because the counter runs as the monitor
before start, and a window on band 16 that ended before the search was
taken as a search window. Windows that end less than one settling and one
counting period after the CTRL write are now skipped.

8.6 First count after the bias start-up
---------------------------------------

With calibration enabled at power-up, the start is held until bias_start
falls 513.5 cycles after rst_n rises. The power-up case first expected the
band count to open one settling period (256 cycles) after the fall, and it
opened 518 cycles after it, because the frequency monitor's window that
runs in idle must end before the sequence takes the counter. The case now
requires only that the count opens at least one settling period after the
fall, with the ring within 0.5% of settled, and the start-up bench takes
the earliest count, 256 cycles after the fall, as its worst case. Without
the shorts, with the core model's settling set to the filter's own time
constant, the same case reads the ring still at rest at the first count
(logic bench on the record of e2f8a55, model).

9. Noise budget
===============

9.1 Impulse sensitivity over half the cycle
-------------------------------------------

The kicks were first placed at phases stepped from the expected period.
When the ring ran 1.3% off that period they covered only half the cycle,
and the tune slope rebuilt from the impulse sensitivity and the bias nodes
came to 1.18 against 2.15 GHz/V. The kicks now take their phases in
bit-reversed order, a gap of over a tenth of a cycle fails the run, and the
rebuilt tune slope is printed beside the fitted one (2.05 against
2.12 GHz/V at tt).

9.2 Simulator limits in the noise decks
---------------------------------------

A measure with deriv and when failed inside a control block, so the slopes
are made into vectors first. A behavioural source in a noise deck, and a
transfer function after a noise analysis, both stopped ngspice, so a chain
of controlled sources and a 1 kHz AC point stand in. The divider's dynamic
cells have no DC operating point in a sweep, so its clock input is read on
div_load, and the PFD latches turn metastable at the input trip point, so
pfd_en is held low for its DC and noise runs. The phase buffers' own noise,
the PFD flip-flops and the divider's dynamic cells are therefore not in the
budget, and the datasheet says so.

9.3 Cross-check drift
---------------------

The first seeded-noise run, 30 ns long, gave 0.72 of the impulse
sensitivity's phase diffusion, because the noiseless run's own drift from
the buffers' self-bias was 24% of the signal. The drift is now fitted and
taken out of the edge times, and the run is 60 ns, which gives 1.06.

9.4 Shorter kick train
----------------------

The kicked ring run took almost all of the noise budget's time: 32 single
and 4 doubled kicks, 4 periods apart, ran to 40.2 ns at a 2 ps step. The
train now holds 16 single kicks 3 periods apart and ends at 19.1 ns, for
about half the CPU. In bit-reversed order 16 kicks left a gap of 0.099 of a
cycle with the ring only 0.05% off its expected period, so the phases are
now taken from both ends of the cycle in turn. With the doubled kicks at the
end of the train the linearity check compared them with a sensitivity read
between kicks a sixteenth of a cycle apart, and read 9.0% against its 10% on
a steep flank, so each doubled kick now follows the single kick of its
phase. At the tt lock point of 3033640 the budget moved from 2.865 to
2.930 ps (ring +2.0%, tune +2.8%, bias +2.2%), within the scatter of a
16-phase sensitivity (halves of the old run's kicks gave -2.0% and +0.3%),
and the seeded cross-check read 1.195 against 1.178 (47e68b1, estimate from
simulated sensitivities and BSIM-CMG default noise parameters).


9.5 Kicked edge re-crossed, and a train begun before the ring settled
----------------------------------------------------------------------

With the candidate of section 5.26 the noise budget at tt stopped because an
edge series of the kicked ring run held more than one edge in a period. A
doubled kick landed 2.7 ps after a falling edge of p0 and p4. It moves the
pair at about 12 mV/ps against the pair's own 6.5 mV/ps, so the pair crossed
zero three times within 4 ps. Any kick that lands just after a falling edge
can do this on any ring, because the kick and the slew both scale with the
node capacitance. The edges near each kick, which the fit already left out,
are now left out before the periods are counted, and a kick's phase is read
from the last rise before its current starts. The doubled-kick check then
read 10.4% against 10%. Each pair's rise and fall asymmetry settles with the
buffers' self-bias, and at 4 ns, where the train began, 0.5 ps of it was
left on the ring of 1986b42 and 1.3 ps on the candidate, so the edges
scattered 82 and 177 fs about the kick model, against 3.5 and 6.4 fs with
the train from 10 ns. The train now starts at 10 ns, and a scatter over 2%
of the largest single-kick shift fails the run. On the circuits of 1986b42
the sensitivity's mean fell from 0.065 to 0.003 ps/fC and the budget from
3.062 to 3.047 ps, and the candidate read 3.092 ps (blocks bench at tt on
5407261, estimate from simulated sensitivities and BSIM-CMG default noise
parameters, schematic and model).

10. Reports
===========

10.1 Margins table of mixed commits
-----------------------------------

doc/margins.rst combined a signoff run at wire_scale = 1 with wire_scale = 2
records of four commits, the newest of them older than the V-to-I change of
section 5.25, and showed phase_spacing and jitter_stretch as met where the
release missed them. values.csv carries no commit, its commit was typed on
the command line, and the generator listed the commits that it read without
comparing them. make signoff now records the commit and the worktree's state
at the start and end of its run beside a copy of values.csv, and the
generator takes that commit as the reference and refuses any record of
another commit, any run with local changes and any run whose commit moved
while it ran, so the table names exactly one commit.

11. Start-up
============

11.1 Ring at rest after power-up
--------------------------------

Every bench started the ring from its operating point or from a settled
state, and a supply ramp outside the benches found the ring still at rest
160 to 220 ns after power-up at every corner tried. The tail gate charged
from 0 V and the load gate from vdd through 200 kΩ into 10 pF, so the loads
were still nearly off 2 µs after power-up and the frequency would settle
over 10 to 19 µs, while the first band count started 1 µs after enable.
With the filter at 800 kΩ (section 5.34) the time constant is 8 µs. The
ring now has two start-up switches, an NMOS across Rfilter_main and a PMOS
across Rfilter_load, driven by bias_start, which the logic holds high from
reset until 512 reference cycles after its release. While they are on, the
bias diodes charge the capacitors directly. A start written before
bias_start falls is held, and the first band count opens at least 256
cycles after the fall. The tail gate slews at about 1 V/µs on the 10 µA
ring mix and the load gate follows once the replica sink turns on, so both
gates are within 0.5% of their settled share 0.56, 0.83 and 1.25 µs after
power-up at ff, tt and ss, well before bias_start falls at 2.098 µs. A
start-up current was not needed. At the first count the ring runs 0.03 to
0.14% fast of its settled frequency, from the leakage drops that build up
again after the resistors open (start-up bench on f07dad2, schematic).

11.2 Supplies of the start-up bench
-----------------------------------

The first start-up run at tt read band 0 0.375% slow at the first count.
The ramp deck fed every supply through 1 Ω from one source, and with the
ring at rest the buffers draw 6.6 mA, so the supplies sat 6.6 mV low and
the load gate carried into the running ring was 2.2 mV off its Vsg. Every
supply now has its own source, as in the ring bench, and the error fell to
0.08%.

11.3 Start from a small kick
----------------------------

At ss and band 31 the frequency runs stopped with periods 3.2% apart. From
a 0.1 fC kick the slow ring reaches a steady period only after about
1.6 ns, and the window began at 1 ns. Every run is now timed from 2 ns.

11.4 Timestep on the supply ramp
--------------------------------

At ff the ramp stopped with "Timestep too small" at 25 ns. Near 0.37 V of
supply the cross-coupled pairs of the phase buffers resolve and the lane
load inputs slew at about 40 V/ns, where trapezoidal integration failed at
15, 20 and 25 ps steps. The ramp deck integrates with gear at 20 ps, which
passes at tt, ss and ff and fails at 50 ps at ff.

11.5 Sensitivity read above the run level
-----------------------------------------

The core model's bias settling takes the ring's frequency as 1 - k (1 - g)
of settled, where g is the bias's share of its settled value. The first
reading of k at tt came out negative, because just above the level where
the ring starts (g = 0.947) it runs 2.3% fast at a reduced swing, and from
g = 0.97 upwards 0.3 to 1% slow. k is now read halfway from the run level
to 1. The model cannot show the fast start, which matters only to a count
that opens within about 0.1 µs of the ring starting, and the sequence opens
none there.

12. Logic layout
================

12.1 Slack of each corner
-------------------------

The stock final report gives one worst setup and one worst hold slack over
both corners, so the slack at each corner had no report to come from. A
hook after the final report (flow/corner_slack.tcl) now writes each
corner's worst slack from OpenSTA on the routed database with its
extracted parasitics, and the flow bench requires the worse of the two to
equal the stock figure within 0.02 ps. The hook's first version called
sta::find_corner, which this OpenROAD lacks because its timer calls a
corner a scene. It uses sta::find_scene and sta::worst_slack_scene, whose
result is in seconds.

12.2 Hold margin after routing
------------------------------

With a hold repair margin of 20 ps the routed logic kept 15.7 ps of hold
slack at the fast corner (3225 cells, first run of the flow outside
signoff, before commit ae5bee7). Routing and the extracted parasitics take
part of the margin that the repair leaves before routing, so a margin of
20 ps leaves little. HOLD_SLACK_MARGIN is now 40 ps, which leaves 36.0 ps
at the fast corner for about 350 more buffers (datasheet, section 5.13).


12.3 Stages kept from an earlier run
------------------------------------

The stock flow skips every stage whose results are newer than its inputs,
so the flow bench run twice in one folder outside signoff would have read
the first run's reports. Under signoff each run gets an empty folder, so
no figure of this landing came from such a reuse. The bench now empties
its folder before the flow starts, and a unit test plants stale reports
and requires the bench to fail when the flow leaves none.
