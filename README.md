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

The figures below come from the CI run of commit 9257a00 (`.ci/run` in a fresh clone, `signoff run signoff/pll.toml`, schematic runs: transistor netlists with estimated wire loads, nothing extracted), unless the run column says model. Its verdict was SIGNOFF OPEN. Every row that is built is met at every corner, and the stretch row of jitter (3.078 ps against 3) gates nothing. phase_spacing is met with 1.90 to 2.09 ps over three points, though one interval's sigma (0.56 to 0.74 ps) stays above the plan's 0.55 ps budget, which stands on the pending list. The three rows of the logic's layout flow are not built and stand on the pending list with their reasons. The margins table at doubled wire loads (`doc/margins.rst`) comes from the same CI run and the `make wire-scale` records of the same commit. The jitter figures are estimates from simulated sensitivities and device noise with BSIM-CMG's default noise parameters. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and the design failures met so far `doc/design_notes.rst`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.25 | 2.178 | 1.774 | 2.734 | ring bench, schematic |
| range_high (GHz) | ≥ 4.75 | 6.897 | 5.992 | 8.010 | ring bench, schematic |
| band_overlap (%) | ≥ 50 | 83.6 | 81.8 | 87.5 | ring bench, schematic |
| end_band_fast (GHz), own row | ≥ 4.7025 | 6.114 | 5.306 | 6.993 | ring bench, schematic |
| end_band_slow (GHz), own row | ≤ 3.2825 | 2.479 | 2.012 | 3.135 | ring bench, schematic |
| band_hold (MHz), own row | ≥ 40 | 466.5 | 352.3 | 442.0 | ring_hold bench, schematic |
| preset_range_low (GHz), own row | ≤ 3.25 | 2.329 | 1.886 | 2.937 | ring_hold bench, schematic |
| preset_range_high (GHz), own row | ≥ 4.75 | 6.504 | 5.636 | 7.471 | ring_hold bench, schematic |
| cm_rejection, own row | ≥ 10 | 23759 | 2405 | 3191 | tune bench, schematic |
| pump_compliance (V), own row | ≥ 0.1 | 0.222 | 0.205 | 0.240 | pump bench, schematic |
| pump_cmfb_error (mV), own row | ≤ 25 | 6.67 | 8.75 | 10.50 | pump bench, schematic |
| phase_spacing (ps) | ≤ 2.5 | 1.964 | 2.094 | 1.961 | mismatch bench, seeds 1 to 30 at three points, schematic |
| jitter (ps) | ≤ 4 at tt | 3.078 |  |  | blocks bench, estimate from simulated sensitivities and BSIM-CMG default noise, schematic and model |
| jitter_stretch (ps), stretch | ≤ 3 at tt | 3.078 |  |  | as above, gates nothing |
| bandwidth_low (MHz) | ≥ 8 | 9.69 | 9.64 | 10.05 | blocks bench, model on fitted transistor benches, logic's codes |
| bandwidth_high (MHz) | ≤ 12 | 10.25 | 10.17 | 10.14 | as above |
| phase_margin (deg) | ≥ 55 | 60.1 | 59.5 | 58.9 | as above |
| trim_margin (codes), own row | ≥ 3 | 5 | 5 | 4 | as above |
| held_bandwidth_low (MHz), own row | ≥ 8 | 9.63 | 9.03 | 11.21 | as above, code frozen, other temperature end |
| held_bandwidth_high (MHz), own row | ≤ 12 | 11.11 | 9.59 | 11.35 | as above |
| held_phase_margin (deg), own row | ≥ 55 | 59.5 | 60.2 | 58.7 | as above |
| divider_counts (miscounts) | ≤ 0 | 0 | 0 | 0 | blocks bench, divider behind a phase buffer at the ring's drive, schematic |
| lock_typical, lock_corners: wander (ps) | ≤ 5 | 0.52 | 0.47 | 0.61 | lock bench, settling run (behavioural ring and divider, the rest schematic) |
| static_phase (ps) | ≤ 20 | 0.26 | 0.30 | 0.31 | as above |
| reference_spur (dBc) | ≤ -33 | -74.2 | -75.9 | -73.8 | as above |
| model_agreement (%) | ≤ 20 | 2.0 | 1.1 | 3.4 | as above, model against the settling run |
| lock_cm_drift (mV), own row | ≤ 0.25 | 0.032 | 0.030 | 0.046 | as above |
| static_phase_mismatch (ps), own row | ≤ 20 | 9.32 | 9.53 | 10.17 | lock bench, settling run's static phase plus the largest PFD and pump offset shift over seeds 1 to 30, schematic |
| lock_count (errors), own row | ≤ 0 | 0 | 0 | 0 | lock bench, ten cycles on transistors, schematic |
| lock_sign (errors), own row | ≤ 0 | 0 | 0 | 0 | as above |
| lock_ten_cycle_wander (ps), own row | ≤ 5 | 3.31 | 3.53 | 2.97 | as above |
| power (mW) | ≤ 20 at tt | 5.05 |  |  | as above |
| logic_bench (failures) | ≤ 0 | 0 |  |  | logic bench in Icarus around the model |
| logic_reset (unknown bits) | ≤ 0 | 0 |  |  | as above |
| monitor_accuracy (%) | ≤ 0.2 | 0.0548 |  |  | as above |
| range_flag (misses) | ≤ 0 | 0 |  |  | as above |

The logic rows come from the logic bench around the core model fitted at tt on the transistor benches (tests/cases/plant_tt.json, made by `make record`). The blocks bench closes the same logic around the model fitted at each corner, and its loop rows take the band and trim code that the logic returns there.

The lock rows come from the specification's two split runs, because the whole 40-cycle transistor run takes over 30 CPU-minutes a corner. The settling run has behavioural ring and divider fitted at the corner and every other block on transistors. Ten reference cycles on the whole transistor core, started in lock from the core's own settled free run, show the divider's count, the sign of each correction against the PFD and pump's static offset, the phase excursion and the power. The whole run is `make lock-whole`. At tt, ss and ff on commit 54c77a9 it gave a wander of 1.35, 1.18 and 0.28 ps, a static phase of 2.22, 4.23 and 0.52 ps, -69.8, -67.2 and -73.1 dBc, a model agreement of 3.3, 13.3 and 4.5%, and 3.87 mW at tt (schematic, datasheet section 5.6).

## 2. Use

The project needs the sign-off command `signoff`, installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator and Yosys with read_slang. `signoff run signoff/pll.toml` judges every row of the specification at the corners tt, ss and ff. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which the check prints first.

On a fresh machine, the two commands below set up and run everything that CI runs.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages that the project imports (numpy, matplotlib, pytest, cocotb) |
| `make check` | Runs the unit tests and the lint of the logic beside `signoff run signoff/pll.toml` (39 minutes on 8 cores) |

The quick test is `make test`, the unit tests alone, in about a minute. Further commands are given in the following table.

| Command | What it does |
|---|---|
| `make ring CORNER=ss` | One signoff bench at one corner through `signoff sim` (likewise ring_hold, tune, pump, blocks, lock, mismatch, startup, logic) |
| `make lint` | Verilator's lint and a Yosys synthesis of the logic |
| `make -j4 crossings` | Every block's shortest bench (ring, ring_hold, tune, pump with its PFD, phase buffer, divider, bias) and the lock bench once at each of the four crossings of the corner ranges, figures and failures recorded in `build/records/` (about 3.7 CPU-hours) |
| `make -j3 lock-whole` | The whole 40-cycle transistor lock run at tt, ss and ff, recorded in `build/records/` (about 40 CPU-minutes a corner) |
| `make loop` | The ring bench and the whole lock run at tt, and the plots in `doc/plots/` |
| `make -j3 wire-scale` | Every signoff bench at every corner with the wire loads doubled (wire_scale = 2), each run's figures, commit and CPU recorded in `build/records/wire_scale_2/`, failures too (235 CPU-minutes and 30 minutes on 8 cores with -j6 on 9257a00) |
| `make margins` | The margins table `doc/margins.rst` from the values that `make signoff` (and so CI) records in `build/records/wire_scale_1/` with its commit, and the wire_scale = 2 records, refused unless every run is of one commit with no local changes |
| `make noise-check` | Seeded noise currents across the ring stages and on the tune path at the noise budget's lock point, seeds 1 to 8, against the budget's own formulas, recorded in `build/records/noise_check.txt` (about 45 CPU-minutes) |
| `make noise-plot` | The blocks bench at tt without the divider, and the phase noise plot by source from its budget |
| `make record` | Refits the logic bench's core model record at tt on transistors, every band's tuning curve and the bias settling from the start-up bench (about 25 CPU-minutes with four workers) |

CI (`.ci/run`) installs what it uses and calls `make check`.

## 3. Run time

The whole CI run of commit 9257a00 (`.ci/run` in a fresh clone with an empty HOME and nothing beside it, on this machine's 8 cores) passed with SIGNOFF OPEN and took 38.7 minutes of wall time and 282 CPU-minutes (user and system time of every process, from `/usr/bin/time`), with the three planted faults caught in 269 s. This is within the 40 minutes and 300 CPU-minutes that CI is held to, and above the 30 minutes aimed at. The CI run of f5843fe, before the mismatch bench's shorter first read (design notes, section 5.32), took 40.7 minutes and 290 CPU-minutes. The mismatch bench is still the largest, with 34.5, 38.0 and 30.8 CPU-minutes at tt, ss and ff. The per-bench minutes of the CI run of 9257a00 (wall from each run's start to its end, beside the other runs) are given in the following table.

| Bench | Wall tt | Wall ss | Wall ff | CPU tt | CPU ss | CPU ff |
|---|---|---|---|---|---|---|
| ring | 1.8 | 1.9 | 2.0 | 3.3 | 3.5 | 3.7 |
| ring_hold | 4.2 | 3.9 | 4.1 | 3.6 | 3.5 | 3.8 |
| tune | 2.5 | 2.0 | 3.4 | 1.3 | 1.1 | 1.6 |
| pump | 4.5 | 4.6 | 4.3 | 2.2 | 2.3 | 2.2 |
| blocks | 20.3 | 19.4 | 22.3 | 19.5 | 14.7 | 17.2 |
| lock | 18.7 | 18.2 | 19.2 | 23.3 | 22.5 | 26.1 |
| mismatch | 28.2 | 29.3 | 16.0 | 34.5 | 38.0 | 30.8 |
| logic | 0.5 | | | | | |

Each bench's signoff limit (`minutes` in signoff/pll.toml) is at least twice its wall time in the CI run of 9257a00. The whole transistor lock run (`make -j3 lock-whole`) took 36 to 41 CPU-minutes a corner on commit 54c77a9, and the crossings (`make -j4 crossings`) about 3.7 CPU-hours, both outside CI.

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
