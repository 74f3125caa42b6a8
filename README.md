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

The figures below come from the CI run of commit bad266e (`.ci/run` in a fresh clone with an empty HOME and nothing beside it, `signoff run signoff/pll.toml`, schematic runs: transistor netlists with estimated wire loads, nothing extracted), unless the run column says model or layout. Every row built before gave the same figure as in the CI run of 7fa09c8, and every row the same figure again in the CI run of 58f3fdb. Its verdict was SIGNOFF PASS: all 41 rows met at every corner they are judged at, and the four planted faults caught. The items of the pending list are the project's own (plan budgets, records of older commits and the CI time), which signoff does not judge, and they stand as listed. The lock check had nothing to compare in that clone, because nothing lay beside it. The stretch row of jitter is met (2.938 ps against 3), though its margin is unconfirmed by the noise check (datasheet section 5.10). One interval's sigma in phase_spacing stays above the plan's 0.55 ps budget, which stands on the pending list. The three rows of the logic's layout (setup_slack, hold_slack, route_clean) come from the flow bench, which takes the logic through the stock OpenROAD flow on asap7 (datasheet section 5.13). The margins table at doubled wire loads (`doc/margins.rst`) is still that of commit 9257a00, before the 800 kΩ tail filter, the start-up switches and the 10 GΩ bench shunt. The jitter figures are estimates from simulated sensitivities and device noise with BSIM-CMG's default noise parameters. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and the design failures met so far `doc/design_notes.rst`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.25 | 2.176 | 1.772 | 2.733 | ring bench, schematic |
| range_high (GHz) | ≥ 4.75 | 6.894 | 5.988 | 8.008 | ring bench, schematic |
| band_overlap (%) | ≥ 50 | 83.6 | 81.8 | 87.5 | ring bench, schematic |
| end_band_fast (GHz), own row | ≥ 4.7025 | 6.110 | 5.302 | 6.990 | ring bench, schematic |
| end_band_slow (GHz), own row | ≤ 3.2825 | 2.477 | 2.011 | 3.134 | ring bench, schematic |
| band_hold (MHz), own row | ≥ 40 | 468.7 | 350.5 | 443.3 | ring_hold bench, schematic |
| preset_range_low (GHz), own row | ≤ 3.25 | 2.328 | 1.885 | 2.936 | ring_hold bench, schematic |
| preset_range_high (GHz), own row | ≥ 4.75 | 6.500 | 5.632 | 7.468 | ring_hold bench, schematic |
| cm_rejection, own row | ≥ 10 | 20391 | 2342 | 22246 | tune bench, schematic |
| pump_compliance (V), own row | ≥ 0.1 | 0.222 | 0.205 | 0.240 | pump bench, schematic |
| pump_cmfb_error (mV), own row | ≤ 25 | 6.67 | 8.75 | 10.50 | pump bench, schematic |
| phase_spacing (ps) | ≤ 2.5 | 1.973 | 2.097 | 1.962 | mismatch bench, seeds 1 to 30 at three points, schematic; stages, buffers and loads drawn; not met with every transistor drawn (pending mismatch-shared-draws) |
| jitter (ps) | ≤ 4 at tt | 2.938 |  |  | blocks bench, estimate from simulated sensitivities and BSIM-CMG default noise, schematic and model |
| jitter_stretch (ps), stretch | ≤ 3 at tt | 2.938 |  |  | as above |
| bandwidth_low (MHz) | ≥ 8 | 9.70 | 9.63 | 10.06 | blocks bench, model on fitted transistor benches, logic's codes |
| bandwidth_high (MHz) | ≤ 12 | 10.28 | 10.18 | 10.13 | as above |
| phase_margin (deg) | ≥ 55 | 60.1 | 59.5 | 58.9 | as above |
| trim_margin (codes), own row | ≥ 3 | 5 | 5 | 4 | as above |
| held_bandwidth_low (MHz), own row | ≥ 8 | 9.63 | 9.04 | 11.21 | as above, code frozen, other temperature end |
| held_bandwidth_high (MHz), own row | ≤ 12 | 11.13 | 9.59 | 11.35 | as above |
| held_phase_margin (deg), own row | ≥ 55 | 59.5 | 60.2 | 58.7 | as above |
| divider_counts (miscounts) | ≤ 0 | 0 | 0 | 0 | blocks bench, divider behind a phase buffer at the ring's drive, schematic |
| lock_typical, lock_corners: wander (ps) | ≤ 5 | 0.51 | 0.47 | 0.63 | lock bench, settling run (behavioural ring and divider, the rest schematic) |
| static_phase (ps) | ≤ 20 | 0.20 | 0.19 | 0.34 | as above |
| reference_spur (dBc) | ≤ -33 | -74.3 | -75.8 | -73.7 | as above |
| model_agreement (%) | ≤ 20 | 2.0 | 1.1 | 3.3 | as above, model against the settling run |
| lock_cm_drift (mV), own row | ≤ 0.25 | 0.032 | 0.031 | 0.048 | as above |
| static_phase_mismatch (ps), own row | ≤ 20 | 9.29 | 9.46 | 10.22 | lock bench, settling run's static phase plus the largest PFD and pump offset shift over seeds 1 to 30, schematic |
| lock_count (errors), own row | ≤ 0 | 0 | 0 | 0 | lock bench, two ten-cycle runs on transistors, released 20 ps late and early, schematic |
| lock_sign (errors), own row | ≤ 0 | 0 | 0 | 0 | as above |
| lock_sign_cycles (cycles), own row | ≥ 4 | 5 | 5 | 7 | as above, the run that judges fewer |
| lock_ten_cycle_wander (ps), own row | ≤ 5 | 0.73 | 0.97 | 0.53 | as above, mean of the two error trains |
| power (mW) | ≤ 20 at tt | 5.05 |  |  | as above |
| startup_frequency (%), own row | ≤ 0.5 | 0.084 | 0.136 | 0.037 | start-up bench, supply ramp and kicked ring runs at bands 0 and 31, schematic |
| logic_bench (failures) | ≤ 0 | 0 |  |  | logic bench in Icarus around the model |
| logic_reset (unknown bits) | ≤ 0 | 0 |  |  | as above |
| monitor_accuracy (%) | ≤ 0.2 | 0.0652 |  |  | as above, worst of the logic bench's cases; a reading is exact to one count of the window, 1/count of the frequency |
| range_flag (misses) | ≤ 0 | 0 |  |  | as above |
| setup_slack (ns) | ≥ 0 | 0.7133 |  |  | flow bench, worst of the slow and fast Liberty corners with a 5% derate, the logic's routed layout with extracted parasitics (slow 0.7133, fast 1.1904) |
| hold_slack (ns) | ≥ 0 | 0.0360 |  |  | as above (slow 0.1038, fast 0.0360) |
| route_clean (violations) | ≤ 0 | 0 |  |  | as above, detailed router |

The logic rows come from the logic bench around the core model fitted at tt on the transistor benches (tests/cases/plant_tt.json, made by `make record`). The blocks bench closes the same logic around the model fitted at each corner, and its loop rows take the band and trim code that the logic returns there.

The lock rows come from the specification's two split runs, because the whole 40-cycle transistor run takes over 30 CPU-minutes a corner. The settling run has behavioural ring and divider fitted at the corner and every other block on transistors. Two runs of ten reference cycles on the whole transistor core, started in lock from the core's own settled free run and released with the divider edge 20 ps late and 20 ps early of the PFD and pump's static offset, show the divider's count, the sign of each correction against that offset (5 to 8 cycles judged a run), the excursion of the mean of the two error trains and the power. The whole run is `make lock-whole`. At tt, ss and ff on commit 54c77a9 it gave a wander of 1.35, 1.18 and 0.28 ps, a static phase of 2.22, 4.23 and 0.52 ps, -69.8, -67.2 and -73.1 dBc, a model agreement of 3.3, 13.3 and 4.5%, and 3.87 mW at tt (schematic, datasheet section 5.6). It was not run again on the 800 kΩ tail filter and the start-up switches.

## 2. Use

The project needs the sign-off command `signoff`, installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, and KLayout's Python module under `$PYTHON_EXE` for the layout picture. `signoff run signoff/pll.toml` judges every row of the specification at the corners tt, ss and ff. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which the check prints first.

On a fresh machine, the two commands below set up and run everything that CI runs.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages that the project imports (numpy, matplotlib, pytest, cocotb) |
| `make check` | Runs the unit tests and the lint of the logic beside `signoff run signoff/pll.toml` (38 minutes on 8 cores in the CI run of 58f3fdb) |

The quick test is `make test`, the unit tests alone, in about a minute. Further commands are given in the following table.

| Command | What it does |
|---|---|
| `make ring CORNER=ss` | One signoff bench at one corner through `signoff sim` (likewise ring_hold, tune, pump, blocks, lock, mismatch, startup, logic, flow) |
| `make layout` | The logic through the stock OpenROAD flow on asap7 with `flow/config.mk`, into `build/layout` (LAYOUT_CORES threads, 4 by default) |
| `make layout-plot` | The picture of the routed logic, `doc/plots/logic_layout.png`, drawn from the GDS of `make layout` with the flow's own Python and KLayout |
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

The whole CI run of commit 58f3fdb (`.ci/run` in a fresh clone with an empty HOME and nothing beside it, on this machine's 8 cores, nothing else running) passed with SIGNOFF PASS and took 37.9 minutes of wall time and 270 CPU-minutes (user and system time of every process, from `/usr/bin/time`). The spec check took 31.0 minutes and the four planted faults 6.7 minutes after it, the flow fault the longest. This is over the specification's aim of 30 minutes and over 200 CPU-minutes, and a machine of this kind with only 2 cores would need about 135 minutes for it, over CI's 120, so the item stands on the pending list (ci-time). The same benches took 85.5 minutes and 617 CPU-minutes in the CI run of bad266e on another machine of this kind and printed the same figures. Each bench took 2.0 to 2.4 times its CPU there (3.0 for the short logic bench), so the difference is the machines' speed. The per-bench minutes of the CI run of 58f3fdb (wall from each run's start to its end, beside the other runs; the lock bench's CPU is that of its ngspice runs) are given in the following table.

| Bench | Wall tt | Wall ss | Wall ff | CPU tt | CPU ss | CPU ff |
|---|---|---|---|---|---|---|
| ring | 1.3 | 1.3 | 1.4 | 2.4 | 2.4 | 2.6 |
| ring_hold | 4.3 | 4.7 | 4.3 | 3.2 | 3.5 | 3.3 |
| tune | 1.8 | 2.1 | 3.0 | 1.0 | 1.0 | 1.3 |
| pump | 3.5 | 3.3 | 3.3 | 1.7 | 1.7 | 1.7 |
| blocks | 17.3 | 16.3 | 18.7 | 14.8 | 11.0 | 13.0 |
| lock | 15.5 | 14.7 | 15.7 | 21.6 | 20.7 | 24.5 |
| mismatch | 26.0 | 26.9 | 16.3 | 28.9 | 31.6 | 28.2 |
| startup | 4.2 | 3.2 | 3.2 | 1.7 | 1.6 | 1.9 |
| flow | 12.6 |  |  | 9.6 |  |  |
| logic | 0.5 |  |  | 0.4 |  |  |

The flow bench runs the stock flow with two threads, and 11.8 of its 18.2 CPU-minutes went to the detailed router when it ran alone (`signoff sim` on the sources of ae5bee7, 11.0 minutes of wall time). Its planted fault reruns it in full (6.7 minutes of wall time and 10.9 CPU-minutes in the CI run of 58f3fdb).

Each bench's signoff limit (`minutes` in signoff/pll.toml) is at least twice its wall time in the CI run of bad266e. The limits of the blocks, mismatch, start-up and flow benches were raised after that run (to 90, 130, 25 and 60 minutes), because their walls there had come within 10 to 37% of them. The whole transistor lock run (`make -j3 lock-whole`) took 36 to 41 CPU-minutes a corner on commit 54c77a9, and the crossings (`make -j4 crossings`) about 3.7 CPU-hours, both outside CI.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a file, with the reason for each device size beside it |
| `benches/` | Plain ngspice decks, run through `rxpll/spice.py` with the corner's header and netlist |
| `rtl/` | The logic, one module a file, and its cocotb testbenches in `rtl/tests/` |
| `flow/` | The logic's configuration of the stock OpenROAD flow, its constraints, the corner slack hook and the layout picture script |
| `rxpll/` | Bench commands, measurements, the loop model and the core model for the logic (Python) |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and plots |
| `tests/` | Unit tests; `tests/cases/` holds test inputs that the project writes, `tests/faults/` the planted faults |
