# Receive Clock PLL

This is the receive clock PLL of a four-lane serial-link macro on ASAP7 low-threshold FinFETs. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 13 to 19 and delivers eight phases, 45 degrees apart, from 3.25 to 4.75 GHz to all four lanes, from 0.7 V ±5% over -40 to 125 °C. The oscillator is a four-stage differential ring with 32 switched-load bands, tuned finely without varactors: each stage carries a signed transconductor fed from the stage two positions back, and two balanced tune currents steer it from positive (faster) to negative (slower). Every analog block is hand-written transistor SPICE in `circuits/`.

```
 ref_in ─► PFD ─► pump ─► filter ─► ctrl_p/ctrl_n ─► tune V-to-I ─► ring (4 stages, 32 bands)
            ▲    (NAND    (CMFB,     R-C1 ‖ C2                         │ 8 nodes
            │     reset)   trim,     each side                         ▼
            │              preset)                             phase buffers ─► ph0..ph7 (lane loads)
            └──── div_out ◄── divider (4 × TSPC 2/3, range extension) ◄── ph0
 bias (resistor-referenced) ─► pump, tune V-to-I, ring; vcm and the preset taps
```

## 1. Results

The figures below come from schematic runs (transistor netlists with estimated wire loads; nothing is extracted) of this release's signoff benches, `signoff run signoff/pll.toml`, unless a row names another run. The jitter, bandwidth, phase margin, phase spacing and logic rows are not built yet and stand on the pending list, as does every row marked unmet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.25 | 2.738 | 2.853 | 3.062 | ring bench, schematic |
| range_high (GHz) | ≥ 4.75 | 5.302 | 5.810 | 5.522 | ring bench, schematic |
| band_overlap (%) | ≥ 50 | 86.4 | 86.3 | 87.2 | ring bench, schematic |
| preset_range_low (GHz), own row | ≤ 3.25 | 2.837 | 2.916 | 3.184 | ring_hold bench, schematic (tt by `signoff sim`, ss and ff by `python3 -m rxpll.ring_hold`) |
| preset_range_high (GHz), own row | ≥ 4.75 | 5.081 | 5.643 | 5.275 | as above |
| band_hold (MHz), own row, unmet | ≥ 0 | -2112 | -1246 | -2086 | as above |
| pump_compliance (V), own row | ≥ 0.1 | 0.209 | 0.173 | 0.235 | pump bench, schematic |
| lock_typical, lock_corners: wander (ps) | ≤ 5 | 0.30 | 0.89 | 0.41 | lock bench, schematic |
| static_phase (ps) | ≤ 20 | 0.29 | 0.70 | 0.35 | lock bench, schematic |
| reference_spur (dBc) | ≤ -33 | -80.2 | -68.0 | -80.3 | lock bench, schematic |
| power (mW) | ≤ 20 at tt | 4.64 | 4.39 | 5.51 | lock bench, schematic |
| model_agreement (%) | ≤ 20 | 6.8 | 6.1 | 17.1 | lock bench, model against schematic |

The ring's tuning curves at tt, from the ring bench with mid-scale added (`make loop`), are plotted in `doc/plots/tuning_curves.png`, and the lock run's phase error beside the model's in `doc/plots/lock_transient.png`. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and the design failures met so far `doc/design_notes.rst`.

The lock rows above come from the lock bench run at each corner outside signoff after the fix of design notes, section 7.2 (`python3 -m rxpll.lock --corner C`, the same command that signoff runs), released 20 ps off lock. The whole CI run before that fix started the loop 5.2 (tt), 8.8 (ss) and 2.5 ps (ff) off lock and met the same rows.

CPU time is given in the following table, single-thread minutes of this machine.

| Run | CPU |
|---|---|
| Ring bench, 64 runs a corner (2 workers) | about 20 CPU-minutes a corner, 17 to 19 minutes of wall time |
| Pump bench | 3.5 to 4 CPU-minutes a corner |
| ring_hold bench, 20 runs | 10.5 to 12 CPU-minutes a corner |
| Lock bench: lock point from the ring bench, two or three free runs of 22 ns, then the lock run | 76 to 82 minutes of wall time a corner |
| of which the transistor lock run (175 ns at a 1 ps step, about 700 devices) | 50 to 55 CPU-minutes a corner (tt 3155 s, ss 2999 s, ff 3311 s) |
| Whole CI run (`.ci/run`) on 8 cores | 83 minutes of wall time, 312 CPU-minutes |

The transistor lock run takes more than the 30 minutes a corner that the specification allows before two runs stand in its place (a settling run with behavioural oscillator and divider fitted at that corner, and ten reference cycles on transistors started in lock). Those split runs are not built, so CI runs the whole transistor deck at every corner, which sets the CI time at about 83 minutes on this machine's 8 cores, over the 30-minute aim. On a machine of 2 cores the three lock runs and the ring benches would share the cores and CI would take about three times as long, over its 120-minute limit.

## 2. Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/pll.toml` judges every row of the specification at the corners tt, ss and ff. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which the test command prints.

The following commands are given.

| Command | What it does |
|---|---|
| `make loop` | Runs the ring bench and the transistor lock run at tt and writes the plots in `doc/plots/` |
| `make check` | Runs every test: the unit tests of the measurements and the model, then `signoff run signoff/pll.toml` |
| `make ring CORNER=ss` | Runs one signoff bench at one corner (`lock` likewise) |

CI (`.ci/run`) installs the Python packages that the project imports (numpy, matplotlib, pytest) and calls `make check`.

## 3. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a file, with the reason for each device size beside it |
| `benches/` | Plain ngspice decks, run through `rxpll/spice.py` with the corner's header and netlist |
| `rxpll/` | Bench runners, measurements and the loop model (Python) |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and plots |
| `tests/` | Unit tests of the measurements and the model |
