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
| preset_range_low (GHz), own row | ≤ 3.25 | 2.837 | 2.916 | 3.184 | ring_hold bench, schematic |
| preset_range_high (GHz), own row | ≥ 4.75 | 5.081 | 5.643 | 5.275 | ring_hold bench, schematic |
| band_hold (MHz), own row, unmet | ≥ 0 | -2112 | -1246 | -2086 | ring_hold bench, schematic |
| pump_compliance (V), own row | ≥ 0.1 | 0.209 | 0.173 | 0.235 | pump bench, schematic |
LOCK_ROWS

The ring's tuning curves at tt, from the ring bench with mid-scale added (`make loop`), are plotted in `doc/plots/tuning_curves.png`, and the lock run's phase error beside the model's in `doc/plots/lock_transient.png`. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and the design failures met so far `doc/design_notes.rst`.

CPU time is given in the following table, single-thread minutes of this machine.

| Run | CPU |
|---|---|
CPU_ROWS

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
