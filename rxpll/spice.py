# =============================================================================
# spice.py: ngspice runs at one corner, in their own folders
# =============================================================================

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
PARENTS = ("ring.sp", "divider.sp", "pll_core.sp")

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The same values as the locked corners, for runs outside signoff.  Under
# signoff the header that it writes is used instead.

CORNERS = {
    "tt": dict(process="tt", vdd=0.700, temp=25, res_scale=1.00, cap_scale=1.00),
    "ss": dict(process="ss", vdd=0.665, temp=125, res_scale=1.15, cap_scale=1.15),
    "ff": dict(process="ff", vdd=0.735, temp=-40, res_scale=0.85, cap_scale=0.85),
}

# Crossings of the corner ranges, run once a block outside signoff
CROSSINGS = {
    "slow_cold":          dict(process="ss", vdd=0.665, temp=-40, res_scale=1.15, cap_scale=1.15),
    "fast_hot_low":       dict(process="ff", vdd=0.665, temp=125, res_scale=0.85, cap_scale=0.85),
    "slow_fast_passives": dict(process="ss", vdd=0.665, temp=125, res_scale=0.85, cap_scale=0.85),
    "fast_slow_passives": dict(process="ff", vdd=0.735, temp=-40, res_scale=1.15, cap_scale=1.15),
}

MODEL_CARDS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    header: Path | None = None
    netlist: Path | None = None

    def header_text(self):
        if self.header is not None:
            return self.header.read_text()
        root = os.environ["PDK_ROOT"]
        lines = [f".include {root}/asap7/models/ngspice/{MODEL_CARDS[self.process]}",
                 f".temp {self.temp}", f".param vdd={self.vdd}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n"

    def netlist_text(self):
        if self.netlist is None:
            return "".join(path.read_text() + "\n" for path in sorted(CIRCUITS.glob("*.sp")))
        # signoff gives the leaf cells; the levels above them are read here
        parents = "".join((CIRCUITS / name).read_text() + "\n" for name in PARENTS)
        return self.netlist.read_text() + "\n" + parents


def corner(name=None, wire_scale=None):
    """The corner that signoff names in the environment, else a locked corner or a crossing by name."""
    if os.environ.get("SIGNOFF_HEADER"):
        env = os.environ
        params = {}
        for key in ("res_scale", "cap_scale", "wire_scale"):
            if env.get(f"SIGNOFF_{key.upper()}"):
                params[key] = float(env[f"SIGNOFF_{key.upper()}"])
        if wire_scale is not None:
            params["wire_scale"] = wire_scale
        header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"signoff file {path} is missing")
        return Corner(env.get("SIGNOFF_CORNER", "tt"), env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_TEMP"]), params, header, netlist)
    name = name or "tt"
    known = {**CORNERS, **CROSSINGS}
    if name not in known:
        raise SimulationError(f"unknown corner {name}")
    values = dict(known[name])
    params = {"res_scale": values.pop("res_scale"), "cap_scale": values.pop("cap_scale")}
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    return Corner(name, **values, params=params)


# -----------------------------------------------------------------------------
# CPU time
# -----------------------------------------------------------------------------

def children_cpu_seconds():
    """User and system CPU seconds of the finished child processes (ngspice, pool workers)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_cpu_seconds()


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf))(?:\s|$)", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|failed!", re.M)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n"


def deck(corner, body, params=None):
    """A whole deck: title, defaults, header, cells, then the bench body without its title."""
    lines = body.strip("\n").split("\n")
    title, rest = lines[0], "\n".join(lines[1:])
    rest = re.sub(r"(?im)^\.end\s*$", "", rest)
    defaults = ".param wire_scale=1 res_scale=1 cap_scale=1\n"
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    # The last .param wins, so the run's own values follow the bench's
    # defaults.  ngspice can lose the last of several redefined parameters on
    # a line, hence the spare line after them.
    spare = ".param " + " ".join(f"spare{index}=0" for index in range(20)) + "\n"
    return f"{title}\n{defaults}{corner.header_text()}{corner.netlist_text()}\n{rest}\n{extra}{spare}.end\n"


def run(corner, body, folder, params=None, stop=None, timeout=3600, transform=None):
    """Run a bench body in its own folder and return the values that it prints.

    stop is the transient's end in seconds; a run that ends early fails even if
    ngspice exits 0. transform, if given, rewrites the whole deck before the
    run (the mismatch draws).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=os.environ["PDK_ROOT"]))
    text = deck(corner, body, params)
    (folder / "run.sp").write_text(text if transform is None else transform(text))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=env)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{folder}: ngspice failed: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    if stop is not None:
        last = re.findall(r"^\s*last_time\s*=\s*(\S+)", log, re.M)
        if not last or float(last[-1]) < stop * 0.999:
            raise SimulationError(f"{folder}: the transient stopped before {stop:g} s")
    return {name.lower(): float(value) for name, value in VALUE.findall(log)}


def read_table(path, columns):
    """A wrdata file as a list of columns (time, then each vector)."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SimulationError(f"{path} holds no samples")
    # wrdata writes a time column before each vector
    width = 2 * columns
    if data.shape[1] != width:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {width}")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def new_times(time):
    """Mask of the samples whose time differs from the one before.

    With a step cap ngspice can write a time point twice, with equal values,
    at a source's breakpoint.
    """
    import numpy as np
    return np.concatenate(([True], np.diff(time) != 0))


# -----------------------------------------------------------------------------
# Binary raw files
# -----------------------------------------------------------------------------

def raw_layout(path):
    """(variables as index, name and kind, points, byte offset of the values) of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    mark = b"Binary:\n"
    head = b""
    with open(path, "rb") as file:
        while mark not in head:
            chunk = file.read(1 << 20)
            if not chunk:
                raise SimulationError(f"{path} is not a binary raw file")
            head += chunk
    start = head.find(mark)
    header = head[:start].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        variables = [header[first + index].split() for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path} has no readable header") from error
    offset = start + len(mark)
    values = (path.stat().st_size - offset) / 8
    if points < 1 or values != count * points:
        raise SimulationError(f"{path} holds {values:g} values, not {count} x {points}")
    return variables, points, offset


def _voltages(variables, row):
    return {words[1]: float(value) for words, value in zip(variables, row) if words[2] == "voltage"}


def read_state(path):
    """Node voltages (V) at the last time point of an ngspice binary raw file, by name."""
    import numpy as np
    variables, points, offset = raw_layout(path)
    table = np.memmap(path, dtype=np.float64, mode="r", offset=offset, shape=(points, len(variables)))
    return _voltages(variables, np.array(table[-1]))


def read_point(path, before):
    """(time, node voltages by name) at the last time point not after before (s) of a transient raw file."""
    import numpy as np
    variables, points, offset = raw_layout(path)
    if variables[0][1:3] != ["time", "time"]:
        raise SimulationError(f"{path} is not a transient record")
    table = np.memmap(path, dtype=np.float64, mode="r", offset=offset, shape=(points, len(variables)))
    time = np.array(table[:, 0])
    index = np.searchsorted(time, before, side="right") - 1
    if index < 0 or not np.isfinite(time).all():
        raise SimulationError(f"{path} holds no time point before {before:g} s")
    return float(time[index]), _voltages(variables, np.array(table[index]))
