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

The figures below come from the CI run of commit cd3b8d5 (`signoff run signoff/pll.toml` in a fresh clone, schematic runs: transistor netlists with estimated wire loads, nothing extracted), unless the run column says model. Its verdict was SIGNOFF OPEN. Every row that is built is met at every corner except phase_spacing, which fails at tt, ss and ff (2.83 to 2.99 ps against 2.5) and stands on the pending list with its attempts, and the stretch row of jitter (3.06 ps against 3), which gates nothing. The three rows of the logic's layout flow are not built and stand on the pending list with their reasons. The jitter figures are estimates from simulated sensitivities and device noise with BSIM-CMG's default noise parameters. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and the design failures met so far `doc/design_notes.rst`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.25 | 2.153 | 1.742 | 2.748 | ring bench, schematic |
| range_high (GHz) | ≥ 4.75 | 6.745 | 5.722 | 8.085 | ring bench, schematic |
| band_overlap (%) | ≥ 50 | 82.7 | 81.7 | 86.9 | ring bench, schematic |
| end_band_fast (GHz), own row | ≥ 4.7025 | 5.997 | 5.096 | 7.092 | ring bench, schematic |
| end_band_slow (GHz), own row | ≤ 3.2825 | 2.444 | 1.966 | 3.142 | ring bench, schematic |
| band_hold (MHz), own row | ≥ 40 | 354.9 | 272.2 | 313.3 | ring_hold bench, schematic |
| preset_range_low (GHz), own row | ≤ 3.25 | 2.300 | 1.843 | 2.948 | ring_hold bench, schematic |
| preset_range_high (GHz), own row | ≥ 4.75 | 6.367 | 5.404 | 7.557 | ring_hold bench, schematic |
| cm_rejection, own row | ≥ 10 | 10023 | 2680 | 143794 | tune bench, schematic |
| pump_compliance (V), own row | ≥ 0.1 | 0.222 | 0.205 | 0.240 | pump bench, schematic |
| pump_cmfb_error (mV), own row | ≤ 25 | 6.67 | 8.75 | 10.50 | pump bench, schematic |
| phase_spacing (ps) | ≤ 2.5 | 2.828 | 2.956 | 2.992 | mismatch bench, seeds 1 to 30, schematic |
| jitter (ps) | ≤ 4 at tt | 3.062 |  |  | blocks bench, estimate from simulated sensitivities and BSIM-CMG default noise, schematic and model |
| jitter_stretch (ps), stretch | ≤ 3 at tt | 3.062 |  |  | as above, gates nothing |
| bandwidth_low (MHz) | ≥ 8 | 9.74 | 9.71 | 10.14 | blocks bench, model on fitted transistor benches, logic's codes |
| bandwidth_high (MHz) | ≤ 12 | 10.26 | 10.07 | 10.19 | as above |
| phase_margin (deg) | ≥ 55 | 60.1 | 59.7 | 58.9 | as above |
| trim_margin (codes), own row | ≥ 3 | 6 | 6 | 5 | as above |
| held_bandwidth_low (MHz), own row | ≥ 8 | 9.74 | 9.10 | 11.37 | as above, code frozen, other temperature end |
| held_bandwidth_high (MHz), own row | ≤ 12 | 11.10 | 9.52 | 11.42 | as above |
| held_phase_margin (deg), own row | ≥ 55 | 59.5 | 60.3 | 58.7 | as above |
| divider_counts (miscounts) | ≤ 0 | 0 | 0 | 0 | blocks bench, divider behind a phase buffer at the ring's drive, schematic |
| lock_typical, lock_corners: wander (ps) | ≤ 5 | 0.62 | 0.56 | 0.33 | lock bench, settling run (behavioural ring and divider, the rest schematic) |
| static_phase (ps) | ≤ 20 | 1.07 | 2.50 | 0.12 | as above |
| reference_spur (dBc) | ≤ -33 | -74.2 | -74.7 | -74.4 | as above |
| model_agreement (%) | ≤ 20 | 2.9 | 0.9 | 3.1 | as above, model against the settling run |
| lock_cm_drift (mV), own row | ≤ 0.25 | 0.034 | 0.032 | 0.053 | as above |
| static_phase_mismatch (ps), own row | ≤ 20 | 11.88 | 14.20 | 11.30 | lock bench, settling run's static phase plus the largest PFD and pump offset shift over seeds 1 to 30, schematic |
| lock_count (errors), own row | ≤ 0 | 0 | 0 | 0 | lock bench, ten cycles on transistors, schematic |
| lock_sign (errors), own row | ≤ 0 | 0 | 0 | 0 | as above |
| lock_ten_cycle_wander (ps), own row | ≤ 5 | 3.63 | 3.29 | 3.44 | as above |
| power (mW) | ≤ 20 at tt | 3.89 |  |  | as above |
| logic_bench (failures) | ≤ 0 | 0 |  |  | logic bench in Icarus around the model |
| logic_reset (unknown bits) | ≤ 0 | 0 |  |  | as above |
| monitor_accuracy (%) | ≤ 0.2 | 0.0294 |  |  | as above |
| range_flag (misses) | ≤ 0 | 0 |  |  | as above |

The logic rows come from the logic bench around the core model fitted at tt on the transistor benches (tests/cases/plant_tt.json, made by `make record`). The blocks bench closes the same logic around the model fitted at each corner, and its loop rows take the band and trim code that the logic returns there.

The lock rows come from the specification's two split runs, because the whole 40-cycle transistor run takes over 30 CPU-minutes a corner. The settling run has behavioural ring and divider fitted at the corner and every other block on transistors. Ten reference cycles on the whole transistor core, started in lock from the core's own settled free run, show the divider's count, the sign of each correction against the PFD and pump's static offset, the phase excursion and the power. The whole run is `make lock-whole`. At tt, ss and ff on commit 54c77a9 it gave a wander of 1.35, 1.18 and 0.28 ps, a static phase of 2.22, 4.23 and 0.52 ps, -69.8, -67.2 and -73.1 dBc, a model agreement of 3.3, 13.3 and 4.5%, and 3.87 mW at tt (schematic, datasheet section 5.6).

## 2. Use

The project needs the sign-off command `signoff`, installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator and Yosys with read_slang. `signoff run signoff/pll.toml` judges every row of the specification at the corners tt, ss and ff. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which the check prints first.

On a fresh machine, the two commands below set up and run everything that CI runs.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages that the project imports (numpy, matplotlib, pytest, cocotb) |
| `make check` | Runs the unit tests and the lint of the logic beside `signoff run signoff/pll.toml` (49 minutes on 8 cores) |

The quick test is `make test`, the unit tests alone, in about a minute. Further commands are given in the following table.

| Command | What it does |
|---|---|
| `make ring CORNER=ss` | One signoff bench at one corner through `signoff sim` (likewise ring_hold, tune, pump, blocks, lock, mismatch, logic) |
| `make lint` | Verilator's lint and a Yosys synthesis of the logic |
| `make -j4 crossings` | Every block's shortest bench (ring, ring_hold, tune, pump with its PFD, phase buffer, divider, bias) and the lock bench once at each of the four crossings of the corner ranges, figures and failures recorded in `build/records/` (about 3.7 CPU-hours) |
| `make -j3 lock-whole` | The whole 40-cycle transistor lock run at tt, ss and ff, recorded in `build/records/` (about 40 CPU-minutes a corner) |
| `make loop` | The ring bench and the whole lock run at tt, and the plots in `doc/plots/` |
| `make -j3 wire-scale` | Every signoff bench at every corner with the wire loads doubled (wire_scale = 2), each run's figures, commit and CPU recorded in `build/records/wire_scale_2/`, failures too (about 4 CPU-hours) |
| `make margins` | The margins table `doc/margins.rst` from the values that `make signoff` (and so CI) records in `build/records/wire_scale_1/` with its commit, and the wire_scale = 2 records, refused unless every run is of one commit with no local changes |
| `make noise-check` | The ring alone with seeded white noise currents at the stages' own .noise level against the impulse-sensitivity estimate, recorded in `build/records/noise_check.txt` (about 9 CPU-minutes) |
| `make noise-plot` | The blocks bench at tt without the divider, and the phase noise plot by source from its budget |
| `make record` | Refits the logic bench's core model record, every band's tuning curve at tt on transistors (about 40 CPU-minutes) |

CI (`.ci/run`) installs what it uses and calls `make check`.

## 3. Run time

The whole CI run of commit cd3b8d5 (`.ci/run` in a fresh clone with an empty HOME and nothing beside it, on this machine's 8 cores) passed with SIGNOFF OPEN and took 23.1 minutes of wall time and 170 CPU-minutes (user and system time of every process, from `/usr/bin/time`), within the 40 minutes and 300 CPU-minutes that it is held to. The spec check took 19.1 minutes and the three planted faults 3.9 minutes. The table below is from the CI run of bfb88fd, with the same circuits and benches (23.5 minutes, 170 CPU-minutes, SIGNOFF FAIL on phase_spacing, which was not yet on the pending list). The wall minutes of each signoff bench, from the times of its run folder, and the CPU minutes that each bench prints of itself are given in the following table.

| Bench | Wall tt | Wall ss | Wall ff | CPU tt | CPU ss | CPU ff |
|---|---|---|---|---|---|---|
| ring | 1.8 | 1.8 | 2.0 | 3.4 | 3.4 | 3.5 |
| ring_hold | 1.9 | 1.7 | 1.7 | 2.8 | 2.8 | 2.9 |
| tune | 1.4 | 1.3 | 1.5 | 1.0 | 1.0 | 1.2 |
| pump | 2.9 | 2.9 | 2.7 | 1.8 | 1.8 | 1.8 |
| blocks | 16.1 | 16.0 | 16.4 | 15.4 | 11.6 | 12.3 |
| lock | 15.0 | 14.1 | 14.7 | 18.0 | 17.4 | 20.7 |
| mismatch | 12.7 | 12.4 | 4.9 | 9.0 | 8.8 | 8.9 |
| logic | 0.4 | | | | | |

The CI run of 3033640 had taken 48.9 minutes and 297 CPU-minutes. The time came down through four changes: the ten-cycle lock run starts from the free run's own state and needs no second free run (section 7.23), the kicked ring run of the noise budget is half as long and starts as soon as the fit has measured the N = 16 band (section 9.4), the divider counts run at a 3 ps cap with workers of their own (section 6.8), and the ring bench, which the lock bench at ff waits behind for a core, runs at the lock bench's priority with six workers. On the same machine a run of 3033640 without other load took 38.1 minutes and 237 CPU-minutes, of which the spec check 32.7 minutes.

Each bench's signoff limit (`minutes` in signoff/pll.toml) is at least twice its wall time in the CI run of bfb88fd. The whole transistor lock run (`make -j3 lock-whole`) took 36 to 41 CPU-minutes a corner on commit 54c77a9, and the crossings (`make -j4 crossings`) about 3.7 CPU-hours, both outside CI.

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
