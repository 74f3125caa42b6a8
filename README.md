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

The figures below come from the CI run of commit c0794c9 (`signoff run signoff/pll.toml` in a fresh clone, schematic runs: transistor netlists with estimated wire loads, nothing extracted), unless the run column says model. Its verdict was SIGNOFF OPEN: every row that is built is met at every corner, and the jitter, phase spacing and flow rows are not built and stand on the pending list with their reasons. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and the design failures met so far `doc/design_notes.rst`.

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
| bandwidth_low (MHz) | ≥ 8 | 9.84 | 8.42 | 10.00 | blocks bench, model on fitted transistor benches, logic's codes |
| bandwidth_high (MHz) | ≤ 12 | 10.04 | 10.49 | 10.32 | as above |
| phase_margin (deg) | ≥ 55 | 60.3 | 59.1 | 58.9 | as above |
| trim_margin (codes), own row | ≥ 3 | 12 | 9 | 13 | as above |
| held_bandwidth_low (MHz), own row | ≥ 8 | 9.31 | 9.99 | 10.57 | as above, code frozen, other temperature end |
| held_bandwidth_high (MHz), own row | ≤ 12 | 11.86 | 11.03 | 11.51 | as above |
| held_phase_margin (deg), own row | ≥ 55 | 58.8 | 58.4 | 58.7 | as above |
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
| monitor_accuracy (%) | ≤ 0.2 | 0.0703 | | | as above |
| range_flag (misses) | ≤ 0 | 0 | | | as above |

The logic rows come from the logic bench around the core model fitted at tt on the transistor benches (tests/cases/plant_tt.json). The blocks bench closes the same logic around the model fitted at each corner, and its loop rows take the band and trim code that the logic returns there.

The lock rows come from the specification's two split runs, because the whole 40-cycle transistor run takes over 30 CPU-minutes a corner: the settling run has behavioural ring and divider fitted at the corner and every other block on transistors, and ten reference cycles on the whole transistor core, started in lock, show the divider's count, the sign of each correction and the power. With every step cap at 1 ps the split bench at tt moved the wander by 0.028 ps and the static phase by 0.046 ps (commit d0bd0a1, outside signoff, schematic). The whole run is `make lock-whole`; at tt on commit f40f45d (Cfixed 20 fF instead of 18.5 fF) it gave a wander of 1.07 ps, a static phase of 0.95 ps, -71.5 dBc, 3.87 mW and a model agreement of 13.2%.

## 2. Use

The project needs the sign-off command `signoff`, installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator and Yosys with read_slang. `signoff run signoff/pll.toml` judges every row of the specification at the corners tt, ss and ff. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which the check prints first.

On a fresh machine, the two commands below set up and run everything that CI runs.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages that the project imports (numpy, matplotlib, pytest, cocotb) |
| `make check` | Runs the unit tests, the lint of the logic and `signoff run signoff/pll.toml` (50 minutes on 8 cores) |

The quick test is `make test`, the unit tests alone, in about a minute. Further commands are given in the following table.

| Command | What it does |
|---|---|
| `make ring CORNER=ss` | One signoff bench at one corner through `signoff sim` (likewise ring_hold, tune, pump, blocks, lock, logic) |
| `make lint` | Verilator's lint and a Yosys synthesis of the logic |
| `make crossings` | The ring and ring_hold benches at the four crossings of the corner ranges, recorded in `build/records/` |
| `make lock-whole` | The whole 40-cycle transistor lock run at tt, ss and ff, recorded in `build/records/` |
| `make loop` | The ring bench and the whole lock run at tt, and the plots in `doc/plots/` |

CI (`.ci/run`) installs what it uses and calls `make check`.

## 3. Run time

The whole CI run of commit c0794c9 (`.ci/run` in a fresh clone with an empty HOME and nothing beside it, on this machine's 8 cores) took 49.5 minutes of wall time and 358 CPU-minutes (user and system time of every process, from `/usr/bin/time`), over the 45-minute and 350 CPU-minute ceilings. The benches took 43 minutes, the planted faults 6 minutes, and the set-up, unit tests and lint about a minute. The run before it (e3253e3) took 62 minutes. The wall minutes of each signoff bench, and the CPU minutes that a bench prints of itself, are given in the following table. The benches ran side by side with up to 20 ngspice processes on 8 cores, so a bench's wall time is longer than its CPU time, and the CPU time itself is about a fifth higher than on an idle machine.

| Bench | Wall tt | Wall ss | Wall ff | CPU tt | CPU ss | CPU ff |
|---|---|---|---|---|---|---|
| ring | 14 | 15 | 15 | | | |
| ring_hold | 9 | 9 | 8 | | | |
| tune | 6 | 6 | 7 | 4.7 | 4.7 | 5.8 |
| pump | 8 | 7 | 5 | | | |
| blocks | 35 | 39 | 33 | 44.1 | 44.6 | 39.6 |
| lock | 31 | 29 | 29 | 27.7 | 25.1 | 32.4 |
| logic | 3 | | | 1.1 | | |

The blocks bench runs its ring decks four at a time, and its two divider settings (the slowest and fastest ring setting, about 25 CPU-minutes a corner) start as soon as its probes give their frequencies, so its wall time is the slowest divider run. It keeps each ring, held and divider result in `build/cache` under a hash of the deck, the cells that the deck uses, its included files, the simulator and the bench's code, and reads it back when all of these are the same. In CI this serves the planted pump fault, which reruns the blocks bench at every corner: the probes and the divider settings are read back, while the fit's band curves, which depend on the preset tunes through the pump, are run again (5 minutes of wall time and 37 CPU-minutes for the three corners). The logic fault reruns the logic bench (2 minutes).

The largest parts left are the divider settings (about 75 CPU-minutes over the corners), the lock bench's settling and ten-cycle runs (about 60) and the fit and held runs of the blocks bench (about 50). The whole transistor lock run took 75 CPU-minutes at tt (`make lock-whole`), and the crossings run ring and ring_hold once at each crossing (`make crossings`, about 20 CPU-minutes a crossing).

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
