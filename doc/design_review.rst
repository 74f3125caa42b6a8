=====================================
Receive Clock PLL: Design Review
=====================================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the specification, the locked rows and the plan. They
worked concrete cases by hand and with short numpy sums on the plan's own
numbers, and simulated nothing. A second reading of the plan against the
specification added the cases R2-1 to R2-5, again without simulation. The
plan was fixed after both, and no limit was eased.

2. Findings
===========

Each finding is listed in the following table with its severity, the fix now
in the design (or the reason for none) and the row or run that covers it.
"Pending" means that the covering run is not built yet and stands on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - Band coverage taken from guessed corner factors ends 25 MHz short of
       4.75 GHz at ss, and the ends were read at full steering where the
       slope is zero.
     - Coverage sized from corner factors measured on the ring bench with
       cap_scale and with doubled wire loads. Range is read at a tune of
       ±0.2 V.
     - Ring bench rows range_low and range_high at every corner. Doubled-load
       report and crossings pending.
   * - DR-2
     - serious
     - A five-step binary search stops up to one band step from mid-scale,
       where the tune may not reach the target, and nothing is flagged.
     - A sixth count of the neighbouring band, the nearer count wins. Band
       step at most 0.4 of the fine range, and band_overlap at 50%.
     - Row band_overlap, and the logic bench's four cases just above and
       just below the mid-scale of bands 11 and 12 (row logic_bench).
   * - DR-3
     - serious
     - The out-of-range flag was decided from mid-scale counts only, and band
       0 was never counted.
     - At an end band the counts at both tune presets decide the flag, which
       also sets cal_fail.
     - Row range_flag (logic bench, cases beyond and inside each end).
   * - DR-4
     - moderate
     - A dead tune gives a count difference of zero and an unknown trim code,
       and a small difference overflows the 5-bit code.
     - The code is clamped, and a clamp or a difference of zero or less sets
       cal_fail and trim_limit.
     - Row logic_bench, cases dead_tune, kvco_three_times_high and
       kvco_three_times_low.
   * - DR-5
     - serious
     - Loop bandwidth had no definition, and the first cut sat either over
       12 MHz (closed-loop -3 dB) or 0.3 MHz from 8 MHz at ss (crossover).
     - Bandwidth is the unity-gain frequency of the loop gain with the
       sampling delay. Icp = (16 + trim) × 1.4 µA, 44.8 µA at mid-scale,
       later re-centred to a 1 µA unit (DR-19).
     - Rows bandwidth_low, bandwidth_high and phase_margin (blocks bench) at
       every corner.
   * - DR-6
     - serious
     - The trim measures a secant, whose ratio to the local slope moves the
       crossover from 6.6 to 10.7 MHz. Counting right after a preset switch
       reads 15% low.
     - Lock points within half a band step of mid-scale, four counts at each
       preset, 256 cycles of settling after every change, taps and switches
       of at most 10 kΩ, and the model uses the local slope.
     - The logic counts four windows at each preset after 256 cycles, and the
       blocks bench judges the loop at the local Kvco of each lock point
       (rows bandwidth_low, bandwidth_high and phase_margin).
   * - DR-7
     - serious
     - A lock run started from the preset mid-scale wanders 136 ps, and a
       tune 1.5 mV off the lock point leaves 4.9 ps of wander.
     - The lock bench bisects the ring bench for the tune that gives 4 GHz
       within 1 mV and starts both filter nodes there, with the loop held
       open until the ring and divider have settled.
     - Lock bench, rows lock_typical and lock_corners.
   * - DR-8
     - serious
     - From 40 ps off lock the last 16 cycles wander 5.24 ps at ff with an
       8 MHz crossover.
     - Start 20 ps off lock.
     - Lock bench, row lock_corners.
   * - DR-9
     - moderate
     - A static offset above 7 ps fails the model agreement row although the
       loop dynamics agree.
     - The model carries the PFD and pump offset measured at the same corner.
     - Lock bench, row model_agreement (6.1 to 17.1% over the corners).
   * - DR-10
     - serious
     - The planned CI run was over its 30-minute aim before any fault, and the
       lock bench met the default run limit.
     - A CPU table for every bench, a 45-minute limit on the lock bench, and
       faults aimed at short benches.
     - CPU time of the lock run and of CI recorded in the README.
   * - DR-11
     - serious
     - Input-pair offsets of 17 mV over a slope of 6 to 9 mV/ps give 1.9 to
       2.8 ps per phase interval, against a budget of 0.7 ps.
     - Wide devices as unit instances of at least four fins, each unit
       drawing its own share. The ring stage's tails, tune tails, pairs,
       loads and band switches are now units with m, with their total fins
       and lengths unchanged. A larger swing and phase averaging were not
       needed for the row and were not tried.
     - Row phase_spacing (mismatch bench) at every corner: worst 2.136,
       2.151 and 2.414 ps at tt, ss and ff over seeds 1 to 30 (commit
       a0635dd, schematic). One interval's sigma at 3.25 GHz and ss is
       0.752 ps, over the 0.6 ps budget; the phase buffers carry the largest
       share (0.53 ps rss).
   * - DR-12
     - moderate
     - The divider input on ph0 alone adds 0.7 ps to two intervals.
     - An equal dummy divider input on ph1 to ph7.
     - pll_core carries the dummies. The mismatch bench runs the real divider
       on ph0 in its nominal runs, and the spacing moves by at most
       0.001 ps against a dummy there (every corner and both frequencies,
       commit a0635dd, schematic); nominal spacing error at most 0.065 ps.
   * - DR-13
     - serious
     - A bias-made common mode moves from 0.3 to 0.55 V over corners and
       leaves the pump's upper source unsaturated at 0.665 V.
     - vcm = vdd/2 from a resistive divider. At least 0.1 V across every
       pump current source over vcm ± 0.1 V on each side at 0.665 V.
     - Row pump_compliance of the pump bench at every corner.
   * - DR-14
     - moderate
     - The model cards hold no noise parameters, so flicker noise comes from
       BSIM-CMG's defaults.
     - Every noise figure names the parameters used and says that it is an
       estimate from simulated sensitivities and default device noise.
     - Row jitter of the blocks bench at tt; the printed figures, the budget
       file and the phase noise plot carry the parameters and the caveat.
   * - R2-1
     - serious
     - A band chosen cold is never shown to hold lock when the die warms to
       125 °C, and no budget limits that drift.
     - A ring row that holds the calibrated band over temperature and supply.
       The row fails by 1.2 to 2.1 GHz, because the ring's frequency rises
       about 64% from -40 to 125 °C at a fixed process. The tail bias must be
       reworked so that its temperature slope cancels the devices'.
     - Row band_hold of the ring_hold bench at every corner (see DR-15).
   * - R2-2
     - serious
     - Static phase error is judged on a matched PFD and pump, while one
       sigma of source mismatch gives several ps.
     - A fixed-seed mismatch run of the input buffers, PFD, pump and CMFB,
       added to the lock run's offset. The pump's sinks, sources and
       steering switches are 4-fin units, which took the worst shift from
       19.1 to 10.8 ps at tt.
     - Own row static_phase_mismatch of the lock bench at every corner.
   * - R2-3
     - serious
     - The polarity of the divider's extension bit was open, so logic and
       divider could disagree and the loop could lock at no N.
     - div_mod[4:0] is N in binary, and bit 4 high selects all four cells.
       The divider bench uses these codes.
     - Row divider_counts (blocks bench): the transistor divider on the ring
       at its slowest and fastest setting with the logic's div_mod codes.
   * - R2-4
     - serious
     - The bandwidth rows use a trim computed in Python, not the code that
       the logic returns, so a changed preset step goes unseen.
     - The bandwidth rows take the pump code that the logic returns for the
       corner's measured preset step, tuning curve and pump current.
     - Rows bandwidth_low, bandwidth_high and phase_margin take the trim code
       that the logic returns around the model fitted at each corner.
   * - R2-5
     - moderate
     - The range rows read the end bands at ±0.2 V, while the search judges
       them at the ±0.1 V presets, so a reachable end frequency is flagged out
       of range.
     - Rows that require the end bands to reach 3.25 GHz at the low preset and
       4.75 GHz at the high preset, with the real bias taps and the pump's
       preset switches.
     - Rows preset_range_low and preset_range_high of the ring_hold bench.

3. Review of the first transistor loop
======================================

The first transistor loop was reviewed after it locked at tt, ss and ff. The
netlists were read, the ring was measured at tt outside the signoff benches
(tuning, common mode, supply and temperature at a fixed band), the lock deck
was timed under several simulator settings, and the unit tests were mutated.
The findings and their fixes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-15
     - serious
     - At tt and band 11 the ring ran 3.36 GHz at -40 °C and 5.42 GHz at
       125 °C against a fine range of ±8%, because its tail followed the PTAT
       bias and a supply-referenced resistor. A band picked cold lost 4 GHz
       hot.
     - Tail reference from a weighted sum of PTAT and CTAT currents, with no
       branch referenced to the supply.
     - Row band_hold (ring_hold bench) at every corner, range rows at the
       crossings.
   * - DR-16
     - serious
     - The V-to-I sinks sat at the edge of saturation, so the control's
       common mode moved the sum of the tune currents (3.7:1 rejection at
       vdd/2, 1.2:1 0.1 V below).
     - V-to-I whose sum current does not follow the control's common mode.
     - Row cm_rejection (tune bench) at every corner.
   * - DR-17
     - moderate
     - Near rail-to-rail swing gave 2.2 GHz/V of supply pushing.
     - Part of the fixed-band drift budget, which includes both supply ends.
     - Row band_hold.
   * - DR-18
     - moderate
     - The phase buffer bench drove 0.3 V of swing where the ring gives
       1.18 V differential.
     - The buffer bench is driven at the ring's measured swing, mean and
       edge, and read after the self-bias has settled.
     - Phase buffer bench (datasheet figures).
   * - DR-19
     - serious
     - The untrimmed loop crossed at 14.0 MHz at tt and 18.8 MHz at ss, so
       the trim needed 0.53 of mid-scale at ss, one code from its clamp.
     - The loop is re-centred by the pump unit.
     - Rows bandwidth_low, bandwidth_high, phase_margin and trim_margin
       (blocks bench).
   * - DR-20
     - serious
     - CI took 78 minutes on 8 cores, and on a slower machine the lock bench
       did not finish within its limit.
     - A 2 ps step cap, with the free run, tune correction and reference
       delay found at the same cap. Every bench's limit is at least twice its
       measured time.
     - CI time of each landing, recorded in the README.
   * - DR-21
     - moderate
     - Measurement tests passed with several planted slips, and spur_dbc
       gave a value on a missing or doubled edge.
     - Tests in both orders, at the band search's boundary and on garbled
       edges. spur_dbc fails on a bad edge list.
     - Unit tests.
   * - DR-22
     - moderate
     - The README gave no set-up command for a fresh machine and claimed
       operation that the rows did not bear out.
     - Set-up and test commands that install what they need, and claims
       limited to the rows.
     - README.

4. Review of the revised plan
=============================

The revised plan was reviewed once more against the specification, by hand
and with short numpy sums, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-23
     - serious
     - A trim at -40 °C with the pump on the PTAT bias gives 1.92 times the
       current at 125 °C, so the crossover moves from 10 to 18 MHz.
     - Pump unit and preset taps from a temperature-flat mix. Own rows trim
       at one temperature end and judge at the other.
     - Rows held_bandwidth_low, held_bandwidth_high and held_phase_margin
       (blocks bench).
   * - DR-24
     - serious
     - Re-centring to 10 MHz at tt leaves ff 1.5 codes from the clamp.
     - Re-centre after the new ring is measured, at least three codes from
       each clamp at every corner and N.
     - Row trim_margin (blocks bench).
   * - DR-25
     - moderate
     - Re-centring by the filter resistor alone costs phase margin at ff
       (52.1° at 8 MHz).
     - Re-centre by the pump unit.
     - Row phase_margin.
   * - DR-26
     - serious
     - Supply pushing alone used the whole drift budget, and band 0 at ss
       sat 2.9% from its mid-tune target at N = 19.
     - Separate budgets for temperature (±3%) and supply (±1.5%), band
       picked at one corner of the temperature and supply box and held at
       the opposite corner, and end bands within 1% of the range ends at
       mid-tune.
     - Rows band_hold, end_band_fast and end_band_slow.
   * - DR-27
     - moderate
     - The planned CPU of all benches and faults added to 369 CPU-minutes.
     - Faults aimed at short benches, the doubled-wire report as a recorded
       make target, and a ceiling of 350 CPU-minutes and 45 minutes on
       8 cores.
     - CI time of each landing.

5. Review of the calibration landing
====================================

The calibration logic, the re-biased ring, the tune V-to-I and the benches
were reviewed once more after they landed. CI was rerun on a clean clone, the
loop was recomputed with an independent model, the ring was started from a
supply ramp outside the project's benches, the ten-cycle transistor run was
read cycle by cycle, and the pump, lock and logic benches were run at two
crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-28
     - serious
     - The blocks bench kept its ring and divider results between runs, so
       the planted pump fault read 84 runs back instead of rerunning its
       bench, and the CI time hid the fault's real cost.
     - No result is kept between runs. The pump fault is aimed at an own row
       of the short pump bench, and the circuit fault that moves a model row
       is a ring or buffer fault aimed at the jitter row.
     - CI time of each landing, the pump fault (row pump_cmfb_error). The ring or
       buffer fault is pending with the noise bench.
   * - DR-29
     - serious
     - Over half of the blocks bench was the divider counted on a running
       ring, and CI had no room left for the mismatch and noise benches.
     - The divider is counted through one phase buffer with its lane and
       divider loads, driven at the ring's measured swing, mean and edge at
       its slowest and fastest setting.
     - Row divider_counts (blocks bench), CI time of each landing.
   * - DR-30
     - moderate
     - At ss with fast passives the ring bench gave no figures, because its
       fast bands had not settled within its window.
     - The ring bench times every point again from 2.5 ns when any point of
       its table has not settled, and the tune and ring_hold benches repeat
       their runs in the same way.
     - Crossings record (make crossings) in the datasheet.
   * - DR-31
     - moderate
     - The whole 40-cycle transistor run was recorded only at tt, on
       circuits that differ from the release.
     - make lock-whole at tt, ss and ff on the released circuits, recorded
       in the datasheet with the plot from the tt run.
     - Datasheet, lock figures of the whole run.
   * - DR-32
     - minor
     - The filter's comment gave the first loop's pump current, and the
       pump's decode was 58 minimum devices with one stock comment each.
     - Comments give the present design, and the decode is built from small
       gate subcircuits.
     - Reading.
   * - DR-33
     - serious
     - make crossings ran only the ring and ring_hold benches, and at slow
       and cold the lock bench stopped in its PFD deck's operating point.
     - make crossings runs every block's shortest bench and the lock bench
       at all four crossings and records every figure and failure. The PFD
       deck reruns from a settled supply-ramp start where its operating
       point fails. The bias, which did not start at ff, 125 °C and 0.665 V,
       has a bled CTAT start-up.
     - Crossings record in the datasheet.
   * - DR-34
     - serious
     - The ten-cycle transistor run was not started in lock. Its lock point
       came from ring runs read while the buffers' self-bias was still
       settling, and the phase error grew from 0.1 to 93 ps over the ten
       cycles at tt.
     - The lock tune and Kvco come from ring runs read from 8 ns on, and the
       core's own free run at the run's cap takes out what is left. The ten
       cycles are released after that free run, with the reference edge
       3 ps ahead of a divider edge so that the first correction can be
       judged.
     - Row lock_ten_cycle_wander (lock bench) at every corner.
   * - DR-35
     - serious
     - A mismatch run outside the project's benches (tt, band 11, 18 seeds
       that converged) gave a worst adjacent-interval error of 11.1 ps
       against the 2.5 ps row. The errors repeat with period four, so stage
       delay dominates, and each stage tail is one 480-fin instance near weak
       inversion.
     - Every wide device of the stage as unit instances with m (commit
       c84c3ad), which left every ring bench figure within 0.01%. The
       current density was not changed.
     - Row phase_spacing (mismatch bench): worst 2.14 to 2.41 ps and a
       frequency spread of 3.9 to 5.4% over the seeds, against 11.6 ps and
       25% with the single tail instance (same bench, tt).

6. Review of the margins landings
=================================

The noise budget, the mismatch benches, the doubled-wire report and the lock
bench were reviewed after three more landings. CI was rerun on a clean
clone, the noise budget was rebuilt from the code's own formulas, the loop
was recomputed with an independent model, the mismatch bench was run on
seeds outside the project's list, and the ring was started from a supply
ramp outside the project's benches. The findings that the phase-spacing
work closes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-36
     - serious
     - The mismatch draws came from one stream in the deck's order, so two
       devices added to the tune V-to-I, whose own draws are zeroed, redrew
       every ring and buffer device, and phase_spacing went from 2.07 to
       2.45 ps to 2.83 to 2.99 ps on the same ring.
     - Each instance draws from its own stream keyed by the seed and a CRC
       of its instance path (design notes, section 5.27).
     - Unit test of the draws (a device added to the V-to-I leaves every
       other draw unchanged). Row phase_spacing (mismatch bench).
   * - DR-37
     - serious
     - One interval's sigma was 0.71 to 0.96 ps, so the worst of 240
       intervals fell anywhere from 2.0 to 3.0 ps around the 2.5 ps limit.
       More units at the same length buy little, because gm/I rises as the
       density falls.
     - Stage tails of 240 units and tune tails of 10 units at 80 nm, sized
       from simulated gm/I, and the phase buffer doubled with its first
       inverter in 24 units. Larger tails (960 units) made the ring's
       frequency depend on its start, and a faster self-bias loaded the
       ring (design notes, sections 3.9, 3.10 and 5.28). The tail's drain
       at the slow and cold crossing is in design notes, section 5.33.
     - Row phase_spacing (mismatch bench) and its printed sigma at every
       point, datasheet section 5.8.
   * - DR-38
     - moderate
     - Each seed's settled value was extrapolated up to 0.62 ps beyond its
       last cycle with a time constant from another run, and only mid-tune
       was measured, though a band held over temperature reaches ±0.15 V.
     - Each interval is the mean of the seed's last four cycles, and a seed
       whose intervals drift by more than 0.1 ps over them runs again with
       5 ns of settling and fails if it drifts then. A point at 3.25 GHz at
       the tune extreme whose tune tails carry the larger current (design
       notes, sections 5.30 to 5.32).
     - Row phase_spacing (mismatch bench), unit tests of the read.
   * - DR-42
     - moderate
     - doc/margins.rst mixed figures of four commits, and its generator
       compared no commits.
     - make signoff records its commit at the start and end beside its
       values, and the generator refuses records and values of different
       commits or with local changes (design notes, section 10.1).
     - Unit tests of the generator, doc/margins.rst from the CI run and
       make wire-scale of one commit.
   * - DR-45
     - minor
     - The bench's mismatch follows the specification's 12 mV per device,
       with an instance of m units drawing 12 mV/√m whatever its fins and
       length, so a length change is invisible to the bench and the figure
       depends on how a device is split.
     - The convention and the sigma that area scaling would give in the
       datasheet's caveats. No change to the rule.
     - Datasheet section 6, from the mismatch bench's --area runs.

7. Review of the start-up and noise landing
===========================================

The same review started the ring from a supply ramp outside the project's
benches, rebuilt the noise budget from its own formulas and read the
ten-cycle run's judging. The findings that this landing closes are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-39
     - moderate
     - The noise budget scaled the tune and bias sources with a gain
       rebuilt from the impulse sensitivity (2.73 GHz/V) and the loop with
       the fitted 2.63 GHz/V. make noise-check ran one seed at another
       operating point with another formula and only the ring's sources,
       and flicker was summed without its sign.
     - The tune, bias and filter parts use the fitted gain, and the budget
       stops if the rebuilt gain differs from it by more than 2% (0.986 at
       tt). Flicker is averaged over the cycle with the sign of its
       transfer before it is squared. make noise-check runs at the budget's
       lock point over seeds 1 to 8 with a seeded source on the tune path
       beside the stages, removes drift edge by edge against the same run
       without sources and predicts with the budget's own formula (mean
       ratio 0.746, standard error 0.091).
     - Rows jitter and jitter_stretch (blocks bench), unit tests of the
       signed flicker and the gain stop, the make noise-check record in
       datasheet section 5.10.
   * - DR-40
     - moderate
     - The tail filter's 200 kΩ gave 0.89 of the 0.94 ps bias part, and
       the comment and the datasheet said that the filter removed the bias
       noise.
     - Rfilter_main 800 kΩ with 10 pF, a metal finger capacitor, and the
       text corrected. The bias part is 0.506 ps (0.456 ps of it the tail
       resistor) and the budget 3.010 ps. The gate leakage drops 14 to
       87 µV across the resistor from -40 to 125 °C at tt, ss and ff
       (design notes, sections 5.34 and 5.35).
     - Row jitter (blocks bench) and its planted fault, datasheet sections
       5.10 and 6.
   * - DR-41
     - moderate
     - The ten-cycle run was released 2.5 ps from the static offset against
       the 2 ps judging distance, so one or two cycles were judged for sign,
       all in one direction, and its first error was not checked.
     - Two ten-cycle runs from one free run, released 20 ps late and 20 ps
       early of the offset, each first error within 0.5 ps of its aim, and
       the cycles judged printed (5 to 8 a run, design notes, section
       7.26).
     - Rows lock_sign, lock_sign_cycles and lock_ten_cycle_wander (lock
       bench), unit tests of the aim check and the pairing.
   * - DR-44
     - serious
     - The ring was still at rest 160 to 220 ns after power-up at every
       corner tried, and its bias would settle over 10 to 19 µs while the
       first band count started 1 µs after enable. No bench or logic case
       started from power.
     - Switches across both filter resistors, driven by bias_start, which
       the logic holds from reset until 512 reference cycles after its
       release, and a start held until it falls. Both filters settle 0.56
       to 1.25 µs after power-up and the ring runs within 0.14% of its
       settled frequency at the first count (design notes, section 11.1).
       The core model carries the bias settling measured by the start-up
       bench.
     - Row startup_frequency (start-up bench), logic bench cases
       power_up_calibration and power_up_without_short.

8. Review of the start-up landings
==================================

The start-up, the 800 kΩ tail filter, the repaired noise budget, the two
ten-cycle runs and the keyed mismatch draws were reviewed after three more
landings. CI was rerun on a clean clone of b99a694 with an empty HOME
(34.8 minutes, 250 CPU-minutes, SIGNOFF OPEN, faults 3 of 3), and every
figure was the same as in the CI run of 7fa09c8. The changed circuits,
benches and logic were read, small decks were run outside the project's
benches (a band step at tt and ss, the bias from a 100 µs supply ramp at
three corners), and the bias filter's noise was worked by hand. The mismatch
bench was run on seeds outside the project's list, the blocks and start-up
benches at the four crossings, and the ring with every transistor drawn.
The reading found no serious fault in the changed circuits. The one serious
circuit fault (DR-52) lies in devices that no bench draws. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-46
     - serious
     - CI took 250 and 316 CPU-minutes (34.8 and 43.2 minutes on 8 cores),
       over the specification's 30-minute aim, and would need 125 to 160
       minutes on 2 cores. The mismatch bench takes 29 to 32 CPU-minutes a
       corner and the lock bench 21 to 25.
     - CI within 30 minutes and 200 CPU-minutes with the flow and four
       faults, no seed, point, corner or cycle removed. The mismatch and
       lock benches within 15 CPU-minutes a corner each, workers within
       nproc, and time limits that hold on 2 cores.
     - Pending, rows ci-time and mismatch-cpu. The CI time and CPU of a
       landing's own CI run.
   * - DR-47
     - moderate
     - make noise-check passed at 0.746 ± 0.091 of its prediction under a
       ±30% acceptance, and the tune path alone gives 0.607 ± 0.057, cause
       not found. The tune path carries 2.10 of the 2.94 ps, so the stretch
       row's 2% margin rests on a term that the check does not confirm.
     - Find and correct the cause (the tune nodes' pole against the check's
       1 to 8 period window, the mirror into the stage tune tails, or the
       budget's transfer). The check holds the stages and the tune path
       each within ±20% over seeds 1 to 8.
     - Open. Datasheet section 5.10 calls the stretch row's margin
       unconfirmed until make noise-check holds both within ±20% over seeds
       1 to 8.
   * - DR-48
     - minor
     - bias_start is set only by rst_n, so a supply dip that upsets the bias
       without a reset leaves the 800 kΩ tail filter to recover over 8 to
       11 µs, against the 1 µs settle before each count of a
       re-calibration.
     - rst_n must come from a power-on reset that is asserted on any supply
       dip that can upset the bias.
     - Datasheet, section 4 (operating conditions), referred to at rst_n in
       section 2 (pins).
   * - DR-49
     - minor
     - The datasheet gave the stretch row as met in section 5.10 (2.938 ps,
       CI run of 7fa09c8) and as missed in section 5.11 (3.08 and 3.13 ps,
       make wire-scale of 9257a00, an older circuit).
     - The row's status is given once, in section 5.10, from the CI run of
       7fa09c8. Section 5.11 gives the figures of 9257a00 as an older
       circuit's, until the release's wire-scale records replace them.
     - Datasheet sections 5.10 and 5.11.
   * - DR-50
     - minor
     - rxpll.noise imported the calibration from rxpll.blocks, which imported
       rxpll.noise, so neither module could be read or changed apart.
     - The shared calibration is in its own module, rxpll.calibration, which
       both import.
     - Code structure.
   * - DR-51
     - moderate
     - At the four crossings on b99a694 the blocks bench's ring fit stopped
       on a timestep too small at slow_cold and fast_slow_passives, and the
       start-up bench's supply ramp at fast_slow_passives with its 20 ps
       cap. make crossings runs neither bench.
     - make crossings adds the blocks and start-up benches, and every bench
       runs at every crossing. A check that cannot run fails.
     - Pending, row crossings-v2i. The crossings records on the release.
   * - DR-52
     - serious
     - With 12 mV on every transistor, shared blocks included (seeds 1 to
       30, band 0), the ring does not run on 4 seeds at tt and 3 at ss, and
       the rest spread with a sigma of 31% and 21%. The ring's single
       replica, tail reference and tune diodes alone stop it.
     - Every device that sets the ring's current, swing or tune balance in
       16 units or more, or a topology that divides its error. The ring's
       start-up margin shown with the load gate and tune tails 3 sigma off,
       and a logic case in which div_out stops.
     - Pending, row mismatch-shared-draws. A bench that draws every device
       over 30 seeds at each corner, with own rows.
