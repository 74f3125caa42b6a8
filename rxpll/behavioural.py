# =============================================================================
# behavioural.py: ideal-block loop in ngspice against the sampled model
# =============================================================================

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from rxpll import loop as loop_model
from rxpll import measure, spice

BENCH = spice.ROOT / "benches" / "loop_behavioural.sp"
FIRST_EDGE = 1e-9
LAST_CYCLES = 16


def with_values(body, values):
    """The bench body with the given .param values written in place."""
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b[^\n]*?\s){name}=\S+", re.M | re.I)
        body, count = pattern.subn(rf"\g<1>{name}={value:.10g}", body)
        if count != 1:
            raise ValueError(f"bench parameter {name} found {count} times")
    return body


def run(corner, folder, base=loop_model.FIRST_CUT, step=20e-12, cycles=40):
    """Run the bench and the model on the same loop; return the figures."""
    scales = {key: corner.params.get(key, 1.0) for key in ("res_scale", "cap_scale")}
    loop = base.scaled(**scales)
    values = dict(fref=base.fref, ndiv=base.n, kvco=base.kvco, icp=base.icp, r_base=base.r,
                  c1_base=base.c1, c2_base=base.c2, step_ps=step * 1e12, cycles=cycles, first_edge=FIRST_EDGE)
    body = with_values(BENCH.read_text(), values)
    stop = FIRST_EDGE + (cycles - 0.25) / base.fref

    # ngspice run
    cpu_before = spice.children_cpu_seconds()
    printed = spice.run(corner, body, folder, stop=stop)
    cpu = spice.children_cpu_seconds() - cpu_before
    time, ref, fb, out, _ = spice.read_table(Path(folder) / "loop_behavioural.dat", 4)

    # per-cycle phase error against the model
    ref_edges = measure.crossings(time, ref, 0.5)
    errors = measure.phase_errors(ref_edges, measure.crossings(time, fb, 0.5))
    if len(errors) != cycles:
        raise spice.SimulationError(f"{len(errors)} reference edges in a run of {cycles} cycles")
    model = loop_model.phase_step(loop, step, cycles)
    last = errors[-LAST_CYCLES:]

    # spur over the last cycles, a whole number of reference periods
    start = ref_edges[-LAST_CYCLES] - 0.25 / base.fref
    out_edges = measure.crossings(time, out, 0.5)
    out_edges = out_edges[out_edges > start][: LAST_CYCLES * base.n]
    if len(out_edges) != LAST_CYCLES * base.n:
        raise spice.SimulationError("the run holds too few output edges for the spur")

    return dict(
        crossover_mhz=loop_model.crossover_hz(loop) / 1e6,
        phase_margin_deg=loop_model.phase_margin_deg(loop),
        closed_loop_3db_mhz=loop_model.closed_loop_3db_hz(loop) / 1e6,
        first_error_ps=errors[0] * 1e12,
        wander_ps=measure.wander_ps(last),
        static_phase_ps=measure.static_phase_ps(last),
        model_wander_ps=measure.wander_ps(model[-LAST_CYCLES:]),
        model_static_phase_ps=measure.static_phase_ps(model[-LAST_CYCLES:]),
        spur_dbc=measure.spur_dbc(out_edges, base.fref),
        model_error_pct=float(np.max(np.abs(errors - model))) / abs(step) * 100,
        cycles=len(errors),
        last_time_ns=printed["last_time"] * 1e9,
        time_points=len(time),
        cpu_s=cpu,
    ), errors, model


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ideal-block loop in ngspice against the sampled model.")
    parser.add_argument("--corner", default="tt", help="locked corner, unless signoff names one")
    parser.add_argument("--folder", help="run folder (a new temporary folder by default)")
    parser.add_argument("--step-ps", type=float, default=20.0, help="phase error at release")
    parser.add_argument("--cycles", type=int, default=40, help="reference cycles to run")
    parser.add_argument("--table", action="store_true", help="print the error of every cycle")
    options = parser.parse_args(argv)

    folder = options.folder or tempfile.mkdtemp(prefix="loop_behavioural_")
    figures, errors, model = run(spice.corner(options.corner), folder, step=options.step_ps * 1e-12,
                                 cycles=options.cycles)
    if options.table:
        print(f"{'cycle':>5} {'ngspice_ps':>11} {'model_ps':>9}")
        for cycle, (simulated, modelled) in enumerate(zip(errors, model)):
            print(f"{cycle:5d} {simulated * 1e12:11.3f} {modelled * 1e12:9.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
