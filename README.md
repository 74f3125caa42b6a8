# Receive Clock PLL

This is the receive clock PLL of a four-lane serial-link macro on ASAP7 low-threshold FinFETs. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 13 to 19 and delivers eight phases, 45 degrees apart, from 3.25 to 4.75 GHz to all four lanes, from 0.7 V ±5% over -40 to 125 °C. The oscillator is a four-stage differential ring with 32 switched-load bands, tuned finely without varactors: each stage carries a signed transconductor fed from the stage two positions back, and two balanced tune currents steer it from positive (faster) to negative (slower). Every analog block is hand-written transistor SPICE in `circuits/`, and the calibration and monitor logic is SystemVerilog in `rtl/`.

```
 ref_in ─► PFD ─► pump ─► filter ─► ctrl_p/ctrl_n ─► tune V-to-I ─► ring (4 stages, 32 bands)
            ▲    (NAND    (CMFB,     R-C1 ‖ C2                         │ 8 nodes
            │     reset)   trim,     each side                         ▼
            │              preset)                             phase buffers ─► ph0..ph7 (lane loads)
            └──── div_out ◄── divider (4 × TSPC 2/3, range extension) ◄── ph0
                     │
                     └──► logic (band search, trim, lock detector, monitor, registers) ─► band, trim, div_mod, pfd_en, preset
 bias (PTAT and CTAT loops: ring mix, flat mix) ─► ring, V-to-I, pump, vcm and the preset taps
```

## 1. Results

The figures below come from the CI run of commit b1dccca (`signoff run signoff/pll.toml` in a fresh clone, schematic runs: transistor netlists with estimated wire loads, nothing extracted), unless the run column says model. Its verdict was SIGNOFF OPEN: every row that is built is met at every corner, and the jitter, phase spacing and flow rows are not built and stand on the pending list with their reasons. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and the design failures met so far `doc/design_notes.rst`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.25 | 2.189 | 1.743 | 2.829 | ring bench, schematic |
| range_high (GHz) | ≥ 4.75 | 6.598 | 5.693 | 7.851 | ring bench, schematic |
| band_overlap (%) | ≥ 50 | 79.2 | 81.1 | 81.4 | ring bench, schematic |
| end_band_fast (GHz), own row | ≥ 4.7025 | 5.999 | 5.101 | 7.092 | ring bench, schematic |
| end_band_slow (GHz), own row | ≤ 3.2825 | 2.444 | 1.966 | 3.142 | ring bench, schematic |
| band_hold (MHz), own row | ≥ 40 | 274.1 | 219.8 | 219.9 | ring_hold bench, schematic |
| preset_range_low (GHz), own row | ≤ 3.25 | 2.323 | 1.846 | 2.999 | ring_hold bench, schematic |
| preset_range_high (GHz), own row | ≥ 4.75 | 6.294 | 5.394 | 7.430 | ring_hold bench, schematic |
| cm_rejection, own row | ≥ 10 | 7010 | 1447 | 831 | tune bench, schematic |
| pump_compliance (V), own row | ≥ 0.1 | 0.222 | 0.205 | 0.240 | pump bench, schematic |
| bandwidth_low (MHz) | ≥ 8 | 9.90 | 8.60 | 10.01 | blocks bench, model on fitted transistor benches, logic's codes |
| bandwidth_high (MHz) | ≤ 12 | 10.07 | 10.53 | 10.08 | as above |
| phase_margin (deg) | ≥ 55 | 60.2 | 59.1 | 58.9 | as above |
| trim_margin (codes), own row | ≥ 3 | 12 | 9 | 13 | as above |
| held_bandwidth_low (MHz), own row | ≥ 8 | 9.31 | 9.99 | 10.56 | as above, code frozen, other temperature end |
| held_bandwidth_high (MHz), own row | ≤ 12 | 11.86 | 11.03 | 11.16 | as above |
| held_phase_margin (deg), own row | ≥ 55 | 58.8 | 58.4 | 58.8 | as above |
| divider_counts (miscounts) | ≤ 0 | 0 | 0 | 0 | blocks bench, divider on the ring, schematic |
| lock_typical, lock_corners: wander (ps) | ≤ 5 | 0.85 | 0.48 | 1.43 | lock bench, settling run (behavioural ring and divider, the rest schematic) |
| static_phase (ps) | ≤ 20 | 0.07 | 0.80 | 0.66 | as above |
| reference_spur (dBc) | ≤ -33 | -73.5 | -75.9 | -72.0 | as above |
| model_agreement (%) | ≤ 20 | 2.1 | 1.6 | 3.8 | as above, model against the settling run |
| lock_cm_drift (mV), own row | ≤ 0.25 | 0.039 | 0.032 | 0.058 | as above |
| lock_count (errors), own row | ≤ 0 | 0 | 0 | 0 | lock bench, ten cycles on transistors, schematic |
| lock_sign (errors), own row | ≤ 0 | 0 | 0 | 0 | as above |
| power (mW) | ≤ 20 at tt | 3.87 | 3.20 | 4.96 | as above |
| logic_bench (failures) | ≤ 0 | 0 | | | logic bench in Icarus around the model |
| logic_reset (unknown bits) | ≤ 0 | 0 | | | as above |
| monitor_accuracy (%) | ≤ 0.2 | 0.0543 | | | as above |
| range_flag (misses) | ≤ 0 | 0 | | | as above |

The logic rows come from the logic bench around the core model fitted at tt on the transistor benches (tests/cases/plant_tt.json, made by `make record`). The blocks bench closes the same logic around the model fitted at each corner, and its loop rows take the band and trim code that the logic returns there.

The lock rows come from the specification's two split runs, because the whole 40-cycle transistor run takes over 30 CPU-minutes a corner: the settling run has behavioural ring and divider fitted at the corner and every other block on transistors, and ten reference cycles on the whole transistor core, started in lock, show the divider's count, the sign of each correction and the power. With every step cap at 1 ps the split bench at tt moved the wander by 0.028 ps and the static phase by 0.046 ps (commit d0bd0a1, outside signoff, schematic). The whole run is `make lock-whole`; at tt on commit f40f45d (Cfixed 20 fF instead of 18.5 fF) it gave a wander of 1.07 ps, a static phase of 0.95 ps, -71.5 dBc, 3.87 mW and a model agreement of 13.2%.

## 2. Use

The project needs the sign-off command `signoff`, installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator and Yosys with read_slang. `signoff run signoff/pll.toml` judges every row of the specification at the corners tt, ss and ff. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which the check prints first.

On a fresh machine, the two commands below set up and run everything that CI runs.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages that the project imports (numpy, matplotlib, pytest, cocotb) |
| `make check` | Runs the unit tests and the lint of the logic beside `signoff run signoff/pll.toml` (44 minutes on 8 cores) |

The quick test is `make test`, the unit tests alone, in about a minute. Further commands are given in the following table.

| Command | What it does |
|---|---|
| `make ring CORNER=ss` | One signoff bench at one corner through `signoff sim` (likewise ring_hold, tune, pump, blocks, lock, logic) |
| `make lint` | Verilator's lint and a Yosys synthesis of the logic |
| `make -j4 crossings` | Every block's shortest bench (ring, ring_hold, tune, pump with its PFD, phase buffer, divider, bias) and the lock bench once at each of the four crossings of the corner ranges, figures and failures recorded in `build/records/` (about 5.5 CPU-hours) |
| `make -j3 lock-whole` | The whole 40-cycle transistor lock run at tt, ss and ff, recorded in `build/records/` (about 40 CPU-minutes a corner) |
| `make loop` | The ring bench and the whole lock run at tt, and the plots in `doc/plots/` |
| `make record` | Refits the logic bench's core model record, every band's tuning curve at tt on transistors (about 40 CPU-minutes) |

CI (`.ci/run`) installs what it uses and calls `make check`.

## 3. Run time

The whole CI run of commit b1dccca (`.ci/run` in a fresh clone with an empty HOME and nothing beside it, on this machine's 8 cores) took 43.6 minutes of wall time and 303 CPU-minutes (user and system time of every process, from `/usr/bin/time`), within the 45-minute and 350 CPU-minute ceilings by 1.4 minutes. The benches took 42.3 minutes and the planted faults 1.2 minutes, and the unit tests and the lint ran beside the benches. The two runs before it took 62 minutes (e3253e3) and 49.5 minutes and 358 CPU-minutes (c0794c9). The wall minutes of each signoff bench, and the CPU minutes that each bench prints of itself, are given in the following table. The benches ran side by side with up to about 30 ngspice processes on 8 cores, so a bench's wall time is longer than its CPU time.

| Bench | Wall tt | Wall ss | Wall ff | CPU tt | CPU ss | CPU ff |
|---|---|---|---|---|---|---|
| ring | 5.6 | 5.8 | 6.0 | 6.2 | 6.5 | 6.6 |
| ring_hold | 5.6 | 5.0 | 5.2 | 7.1 | 7.7 | 8.1 |
| tune | 6.9 | 4.8 | 5.1 | 2.8 | 2.4 | 3.2 |
| pump | 11.8 | 12.1 | 12.5 | 4.9 | 4.9 | 5.0 |
| blocks | 32.2 | 35.5 | 30.5 | 49.6 | 50.4 | 44.1 |
| lock | 35.7 | 33.2 | 36.6 | 27.9 | 25.8 | 32.6 |
| logic | 2.6 | | | 1.1 | | |

Three changes made up the difference to the run of c0794c9. The ring, preset and divider decks held a .meas line, which made ngspice's batch mode run every ring point twice; their control blocks now end with quit, and a ring point at tt takes 14 instead of 31 CPU-seconds. The blocks bench measures its band curves at fixed tunes, so the planted pump fault reads every ring and divider run of the three corners back from `build/cache` (84 runs) and reruns only the pump's DC bench and the logic, in 74 seconds for both faults against 5.6 minutes. The slowest divider setting is counted in two runs side by side, from the register's state 0 and state 4, which made the longest divider run at tt about a third shorter (736 against 1177 CPU-seconds) for about a sixth more CPU in the two runs together (runs at tt on this machine outside signoff).

Each bench's signoff limit (`minutes` in signoff/pll.toml) is at least twice its wall time in this run. The run's tail is the lock bench at ff, which signoff starts only when the first ring bench ends (at 5.7 minutes) and whose ten-cycle run needs the 2 ps cap at ff. The previous landing's CI took 8% longer than the same commit on this machine (3217 against 2971 s), which would put this run near 47 minutes there. The whole transistor lock run took 49 CPU-minutes for its 182 ns lock run alone at tt (`make lock-whole`), and the crossings run ring and ring_hold once at each crossing (`make crossings`).

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a file, with the reason for each device size beside it |
| `benches/` | Plain ngspice decks, run through `rxpll/spice.py` with the corner's header and netlist |
| `rtl/` | The logic, one module a file, and its cocotb testbenches in `rtl/tests/` |
| `rxpll/` | Bench commands, measurements, the loop model and the core model for the logic (Python) |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and plots |
| `tests/` | Unit tests; `tests/cases/` holds test inputs that the project writes, `tests/faults/` the planted faults |
