# ==========================================================================
# mismatch.py  seeded threshold mismatch for transistor decks
# ==========================================================================

import math
import os
import re
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# --------------------------------------------------------------------------
# Mismatch and seeds
# --------------------------------------------------------------------------

SIGMA_ONE_FIN = 12e-3        # V, divided by sqrt(nfin)

# The lane's samplers take the first eight seeds of the sampler bench, so
# the bench's trim result for a seed is that of the lane sampler with it.
BENCH_SEEDS = tuple(range(1, 65))
LANE_SEEDS = {"d0": 1, "d1": 2, "d2": 3, "d3": 4, "e0": 5, "e1": 6, "e2": 7, "e3": 8}
LANE_INSTANCES = {name: f"xlane.xs{name}" for name in LANE_SEEDS}


class MismatchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def netlist_text(cell):
    """signoff's netlist where it gives one, else the cell's own file, includes expanded."""
    given = os.environ.get("SIGNOFF_NETLIST")
    return read_with_includes(Path(given) if given else ROOT / "cells" / f"{cell}.sp")


def read_with_includes(path, depth=0):
    path = Path(path)
    if depth > 8:
        raise MismatchError(f"includes nested too deep at {path}")
    if not path.is_file():
        raise MismatchError(f"missing netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            name = Path(found[1].strip("'\""))
            lines.append(read_with_includes(name if name.is_absolute() else path.parent / name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Element lines of every .subckt, by name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {current} is not closed before {words[1]}")
            if len(words) < 2:
                raise MismatchError("subcircuit without a name")
            current = words[1]
            found[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise MismatchError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current].append(words)
    if current is not None:
        raise MismatchError(f"subcircuit {current} is not closed")
    return found


def fins(words):
    for word in words:
        if word.startswith("nfin="):
            try:
                value = float(word[5:])
            except ValueError:
                raise MismatchError(f"{words[0]}: nfin is not a number ({word})") from None
            if value < 1 or value != int(value):
                raise MismatchError(f"{words[0]}: nfin must be a whole number of fins ({word})")
            return int(value)
    raise MismatchError(f"{words[0]}: no nfin")


def transistors(text, top):
    """(hierarchical name, nfin) of every transistor under subcircuit top.

    Names are relative to the instance of top, for example ntail or
    xsel_p0.nup_a, in netlist order.
    """
    table = subcircuits(text)
    top = top.lower()
    if top not in table:
        raise MismatchError(f"no subcircuit {top} in the netlist")

    def walk(name, prefix, stack):
        if name in stack:
            raise MismatchError(f"subcircuit {name} instantiates itself")
        listed = []
        for words in table[name]:
            kind = words[0][0]
            if kind == "n":
                listed.append((prefix + words[0], fins(words)))
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise MismatchError(f"{words[0]}: instance without a subcircuit")
                child = nodes[-1]
                if child not in table:
                    raise MismatchError(f"{words[0]}: no subcircuit {child} in the netlist")
                listed += walk(child, prefix + words[0] + ".", stack + [name])
        return listed

    listed = walk(top, "", [])
    if not listed:
        raise MismatchError(f"subcircuit {top} holds no transistor")
    return listed


# --------------------------------------------------------------------------
# Offsets
# --------------------------------------------------------------------------

def offsets(devices, seed):
    """Threshold offset in volts for each device, by name.

    Each device draws from its own generator, seeded by the seed and its
    name, so an offset does not move when devices are added or reordered.
    """
    drawn = {}
    for name, nfin in devices:
        generator = np.random.default_rng([int(seed), zlib.crc32(name.encode())])
        drawn[name] = generator.standard_normal() * SIGMA_ONE_FIN / math.sqrt(nfin)
    return drawn


def alter_lines(instance, devices, seed):
    """ngspice alter lines for one instance path (xdut, xlane.xsd0).

    A positive DELVTRAND lowers the threshold magnitude of both polarities
    (nmos_lvt at tt: 287.3 mV to 257.3 mV for +30 mV, pmos_lvt -251.2 mV to
    -221.2 mV).
    """
    instance = instance.lower().strip(".")
    if not re.fullmatch(r"[a-z0-9_.]+", instance):
        raise MismatchError(f"bad instance path {instance!r}")
    return [f"alter @n.{instance}.{name}[delvtrand]={value:.6e}"
            for name, value in offsets(devices, seed).items()]
