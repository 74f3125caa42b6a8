# =============================================================================
# mismatch.py: fixed-seed threshold draws on every transistor instance
# =============================================================================

import math
import re
import zlib

import numpy as np

SIGMA = 12e-3
SEEDS = 30


class NetlistError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Netlist statements
# -----------------------------------------------------------------------------

def statements(text):
    """Lines of a deck with continuation lines joined to the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _split_comment(line):
    code, mark, comment = line.partition("$")
    return code.rstrip(), (mark + comment) if mark else ""


def units(line):
    """The multiplier m of an instance line, 1 when it has none."""
    code, _ = _split_comment(line)
    found = re.search(r"(?i)(?:^|\s)m\s*=\s*([0-9.]+)(?:\s|$)", code)
    if not found:
        return 1
    value = float(found.group(1))
    if value < 1 or value != int(value):
        raise NetlistError(f"instance multiplier {found.group(1)} is not a whole number: {code.split()[0]}")
    return int(value)


def _length(text):
    found = re.fullmatch(r"(?i)([0-9.]+(?:e[-+]?[0-9]+)?)(n|u)?", text)
    if not found:
        raise NetlistError(f"length {text} is not a number with n or u")
    return float(found.group(1)) * {None: 1.0, "n": 1e-9, "u": 1e-6}[found.group(2) and found.group(2).lower()]


def gate_area(line):
    """Fins times length (m) of an instance line, over all of its m units."""
    code, _ = _split_comment(line)
    fins = re.search(r"(?i)(?:^|\s)nfin\s*=\s*([0-9]+)(?:\s|$)", code)
    length = re.search(r"(?i)(?:^|\s)l\s*=\s*(\S+)", code)
    if not fins or not length:
        raise NetlistError(f"instance {code.split()[0]} has no nfin or no l")
    return int(fins.group(1)) * _length(length.group(1)) * units(line)


def subcircuits(lines):
    """Subcircuit definitions by lower-case name, as (header, body lines), and the lines outside them."""
    found, outside, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current[0]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line names no subcircuit")
            current = (words[1].lower(), line, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            name, header, body = current
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found[name] = (header, body)
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found, outside


def instance_target(line, known):
    """Name of the subcircuit that an X line instantiates, if it is one of known."""
    code, _ = _split_comment(line)
    words = [word for word in code.split()[1:] if "=" not in word]
    if not words:
        raise NetlistError(f"instance {code.split()[0]} names no subcircuit")
    target = words[-1].lower()
    return target if target in known else None


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

def offset(seed, path, sigma=SIGMA, count=1):
    """Threshold offset (V) of one instance, from its own stream keyed by the seed and its path.

    The stream depends on nothing else in the deck, so a device added or
    removed in one block never redraws another.
    """
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise NetlistError(f"seed must be a whole number, not {seed!r}")
    if not path or path != path.lower() or any(character.isspace() for character in path):
        raise NetlistError(f"instance path {path!r} is not a lower-case dotted name")
    stream = np.random.default_rng([seed, zlib.crc32(path.encode())])
    return float(stream.normal(0.0, sigma / math.sqrt(count)))


def drawn(text, seed, sigma=SIGMA, top=False, zero=None, area=None):
    """The deck with every transistor instance inside a subcircuit given its own delvtrand.

    Each instance of a subcircuit gets its own renamed copy, so that no two
    instances share a draw. An instance of m units draws sigma/sqrt(m). Each
    draw comes from offset() with the instance's path, so it does not depend
    on the deck's order or on any other instance. With top set, transistors
    outside every subcircuit draw too. zero, if given, is called with each
    instance path, and where it returns true the draw is zero. With area (a
    reference device's fins times length, in m), sigma belongs to that
    device and an instance draws sigma times the square root of area over its
    own fins times length, the area scaling of threshold mismatch, in place
    of the project's convention of sigma/sqrt(m). Returns the deck and the
    draws by instance path.
    """
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise NetlistError(f"seed must be a whole number, not {seed!r}")
    known, outside = subcircuits(statements(text))
    copies, draws = [], {}

    def with_draw(line, path):
        code, comment = _split_comment(line)
        if re.search(r"(?i)\bdelvtrand\s*=", code):
            raise NetlistError(f"{path} already has a delvtrand")
        if path in draws:
            raise NetlistError(f"instance path {path} occurs twice")
        count = units(line) if area is None else gate_area(line) / area
        value = offset(seed, path, sigma, count)
        if zero is not None and zero(path):
            value = 0.0
        draws[path] = value
        return f"{code} delvtrand={value:.6e}" + (f" {comment}" if comment else "")

    def expand(name, path):
        header, body = known[name]
        words = header.split()
        copy = f"{name}__{path.replace('.', '_')}"
        lines = [" ".join([words[0], copy] + words[2:])]
        for line in body:
            kind = line[:1].lower()
            if kind == "n":
                line = with_draw(line, f"{path}.{line.split()[0].lower()}")
            elif kind == "x":
                target = instance_target(line, known)
                if target is not None:
                    line = renamed(line, target, f"{path}.{line.split()[0].lower()}")
            lines.append(line)
        lines.append(f".ends {copy}")
        copies.append("\n".join(lines))
        return copy

    def renamed(line, target, path):
        code, comment = _split_comment(line)
        words = code.split()
        index = max(i for i, word in enumerate(words) if word.lower() == target)
        words[index] = expand(target, path)
        return " ".join(words) + (f" {comment}" if comment else "")

    lines = []
    for line in outside:
        kind = line[:1].lower()
        if kind == "x":
            target = instance_target(line, known)
            if target is not None:
                line = renamed(line, target, line.split()[0].lower())
        elif kind == "n" and top:
            line = with_draw(line, line.split()[0].lower())
        lines.append(line)
    if not draws:
        raise NetlistError("the deck holds no transistor to draw for")

    # The originals stay, unused, so that a name the deck itself checks still exists.
    definitions = [f"{header}\n" + "\n".join(body) + "\n.ends" for header, body in known.values()]
    body = "\n".join(lines)
    title, _, rest = body.partition("\n")
    return "\n".join([title, *definitions, *copies, rest]), draws
