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
preset step moves from 37 mV at -40 °C to 71 mV at 125 °C while the resistor
spread moves it by 1.5%. The trimmed bandwidth does not depend on it, but the
count difference of the trim does, and the trim code range must allow for it.
This is open.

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

5. Ring and tune V-to-I
=======================

5.1 Loads with grounded gates
-----------------------------

With the PMOS load gates grounded, the NMOS tail sat in triode and the stage
current moved from 1.5 to 3.7 mA over corners. The load gates now come from a
replica with a level shift, and tail and loads run at 2.5 µA a fin.

5.2 Bias current rising with temperature
----------------------------------------

The bias current is a thermal voltage over a resistor, and taken straight into
the tail it made ss the fastest corner (8.5 GHz in band 0), where ph0 stopped
toggling. A 38 kΩ resistor from vdd into the ib_ring diode adds a current that
falls with temperature and with res_scale. The corner factors against tt are
now 1.04 to 1.12, where the first cut gave 0.77 to 1.48.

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

5.8 Frequency follows temperature at a fixed process
----------------------------------------------------

The fix of 5.2 makes process and temperature cancel between ss at 125 °C and
ff at -40 °C, but at a fixed process the ring's frequency rises by about 64%
from -40 to 125 °C (tt, band 11), against a fine range of about ±8%. A band
picked at one end of the temperature range therefore loses 4 GHz at the other
end by 1.2 to 2.1 GHz at every corner, and the range rows fail at the
crossings (at ss and -40 °C band 0 reaches only 3.7 to 3.8 GHz, and at ff and
125 °C band 31 stays at 4.8 GHz). This is open. The ring's tail current must
fall with temperature as fast as the devices speed up (or the logic must
re-track the band as the die warms), and the band_hold row holds it.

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
