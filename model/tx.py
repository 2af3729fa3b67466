# ==========================================================================
# tx.py  bench transmitter as SPICE lines
# ==========================================================================

UI             = 62.5e-12
EDGE           = 15e-12       # 0 to 100 %, linear
SWING          = 0.4          # V peak-to-peak differential into 50 ohm a side
COMMON_MODE    = 0.45         # V
RESISTANCE     = 50.0         # ohm a side
PAD            = 150e-15      # F a side

# Line common mode of this run. A lane run at another transmitter common
# mode sets it once, before any deck is written, so that the transmitter,
# the idle line and the samplers' calibration all see the same line.
LINE_RANGE     = (0.2, 0.6)   # V
_line = {"common_mode": COMMON_MODE}


def set_line_common_mode(volts):
    volts = float(volts)
    if not LINE_RANGE[0] <= volts <= LINE_RANGE[1]:
        raise ValueError(f"line common mode {volts} V lies outside {LINE_RANGE[0]} to {LINE_RANGE[1]} V")
    _line["common_mode"] = volts


def line_common_mode():
    return _line["common_mode"]


def _time(seconds):
    """Time in ps with fs resolution, so that bit edges land exactly."""
    return f"{seconds * 1e12:.6f}".rstrip("0").rstrip(".") + "p"


def _level(volts):
    return f"{volts:.6g}"


def source_points(bits, start, ui=UI, edge=EDGE, swing=SWING, common_mode=None, sign=1,
                  settled=False):
    """PWL points (time, open-circuit volts) of one side.

    The line idles at the common mode until the first edge, or at the first
    bit's level when settled (an operating point then starts the line in
    that bit), and every edge is centred on its bit boundary, the first one
    at start."""
    if not bits:
        raise ValueError("no bits to send")
    if common_mode is None:
        common_mode = line_common_mode()
    if not 0 < edge <= ui:
        raise ValueError(f"edge {edge} must be positive and no longer than the bit {ui}")
    if start < edge / 2:
        raise ValueError(f"start {start} leaves no room for the first half edge")
    # Open-circuit swing is twice the swing into the matched load.
    amplitude = sign * swing / 2
    levels = [common_mode + (amplitude if bit else -amplitude) for bit in bits]
    idle = levels[0] if settled else common_mode
    points = [(0.0, idle), (start - edge / 2, idle), (start + edge / 2, levels[0])]
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = start + index * ui
        points += [(boundary - edge / 2, levels[index - 1]), (boundary + edge / 2, levels[index])]
    return points


def _pwl(points, per_line=6):
    pairs = [f"{_time(time)} {_level(volts)}" for time, volts in points]
    rows = ["+ " + "  ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(\n" + "\n".join(rows) + " )"


def tx_lines(bits, node_p, node_n, start, ui=UI, edge=EDGE, swing=SWING,
             common_mode=None, resistance=RESISTANCE, pad=PAD, name="tx", ground="0",
             settled=False):
    """SPICE lines of the bench transmitter driving node_p and node_n."""
    lines = [f"* bench transmitter, {len(bits)} bits of {ui * 1e12:g} ps from {start * 1e9:g} ns"]
    for suffix, node, sign in (("p", node_p, 1), ("n", node_n, -1)):
        points = source_points(bits, start, ui, edge, swing, common_mode, sign, settled)
        source = f"{name}_src{suffix}"
        lines += [f"v{name}{suffix} {source} {ground} {_pwl(points)}",
                  f"r{name}{suffix} {source} {node} {resistance:g}",
                  f"c{name}{suffix} {node} {ground} {pad:g}"]
    return "\n".join(lines) + "\n"
