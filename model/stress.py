import sys

import numpy as np

from waves import MeasureError, read_wrdata

RATED_V = 1.98       # highest supply, across any terminal pair of a 1.8 V device
FORWARD_V = 0.3      # largest forward bias of a junction

# DEVICES
# Nodes as the top bench saves them, "0" is ground. Each varactor's drain and source are its diffusion node.
DEVICES = {
    "core M1": {"gate": "xdut.gp", "drain": "vdd", "source": "xdut.sp"},
    "core M2": {"gate": "xdut.gn", "drain": "vdd", "source": "xdut.sn"},
    "varactor P": {"gate": "vtune", "drain": "xdut.xvar.varp", "source": "xdut.xvar.varp"},
    "varactor N": {"gate": "vtune", "drain": "xdut.xvar.varn", "source": "xdut.xvar.varn"},
    "bank switch 0": {"gate": "b0", "drain": "xdut.xbank.ap0", "source": "xdut.xbank.an0"},
    "bank switch 1": {"gate": "b1", "drain": "xdut.xbank.ap1", "source": "xdut.xbank.an1"},
    "bank switch 2": {"gate": "b2", "drain": "xdut.xbank.ap2", "source": "xdut.xbank.an2"},
    "buffer M1": {"gate": "xdut.gp", "drain": "xdut.dn", "source": "xdut.xbuf.tail"},
    "buffer M2": {"gate": "xdut.gn", "drain": "xdut.dp", "source": "xdut.xbuf.tail"},
}

PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))

# JUNCTIONS
# (p side, n side). The core pair sits in its own p-well, tied to its source, over deep n-well at VDD.
JUNCTIONS = {
    "core M1 p-well to deep n-well": ("xdut.sp", "vdd"),
    "core M2 p-well to deep n-well": ("xdut.sn", "vdd"),
    "core M1 drain to p-well": ("xdut.sp", "vdd"),
    "core M2 drain to p-well": ("xdut.sn", "vdd"),
    "varactor P diffusion": ("0", "xdut.xvar.varp"),
    "varactor N diffusion": ("0", "xdut.xvar.varn"),
    "bank switch 0 drain": ("0", "xdut.xbank.ap0"),
    "bank switch 0 source": ("0", "xdut.xbank.an0"),
    "bank switch 1 drain": ("0", "xdut.xbank.ap1"),
    "bank switch 1 source": ("0", "xdut.xbank.an1"),
    "bank switch 2 drain": ("0", "xdut.xbank.ap2"),
    "bank switch 2 source": ("0", "xdut.xbank.an2"),
    "buffer M1 drain": ("0", "xdut.dn"),
    "buffer M2 drain": ("0", "xdut.dp"),
    "buffer tail": ("0", "xdut.xbuf.tail"),
}


def nodes(devices=DEVICES, junctions=JUNCTIONS):
    """Every node that the tables name, ground left out."""
    found = {node for terminals in devices.values() for node in terminals.values()}
    found.update(node for pair in junctions.values() for node in pair)
    found.discard("0")
    return sorted(found)


def distinct_pairs(terminals):
    """Terminal pairs across two different nodes, each pair of nodes once."""
    seen = set()
    for first, second in PAIRS:
        across = frozenset((terminals[first], terminals[second]))
        if len(across) == 2 and across not in seen:
            seen.add(across)
            yield first, second


def _voltage(wave, node, window):
    if node == "0":
        return np.zeros(np.count_nonzero(window))
    for name in (f"v({node})", node):
        if name in wave:
            return wave[name][window]
    raise MeasureError(f"no column for node {node}")


def _peak(time, values):
    """Largest value, refined by a parabola through the sample at the peak and its neighbours."""
    index = int(np.argmax(values))
    peak = float(values[index])
    # only a sample above both neighbours is refined, so a step never overshoots
    if 0 < index < values.size - 1 and values[index - 1] < peak > values[index + 1]:
        t0, t1, t2 = time[index - 1:index + 2]
        v0, v1, v2 = values[index - 1:index + 2]
        # divided differences of the three samples, then the vertex of the parabola
        slope_left = (v1 - v0) / (t1 - t0)
        slope_right = (v2 - v1) / (t2 - t1)
        curvature = (slope_right - slope_left) / (t2 - t0)
        if curvature < 0:
            vertex = 0.5 * (t0 + t1) - slope_left / (2 * curvature)
            if t0 <= vertex <= t2:
                refined = v1 + slope_left * (vertex - t1) + curvature * (vertex - t0) * (vertex - t1)
                peak = max(peak, float(refined))
    return peak, float(time[index])


def margins(wave, start=0.0, devices=DEVICES, junctions=JUNCTIONS):
    """Every terminal pair and junction with its margin in V, the least first.

    Each entry is (margin, device, what, time of the worst sample, worst voltage).
    """
    if "time" not in wave:
        raise MeasureError("no time column")
    time = np.asarray(wave["time"], dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than three samples after {start}")
    if np.any(np.diff(time[window]) <= 0):
        raise MeasureError("time does not rise")
    time = time[window]

    found = []
    for device, terminals in devices.items():
        for first, second in distinct_pairs(terminals):
            across = _voltage(wave, terminals[first], window) - _voltage(wave, terminals[second], window)
            high, when_high = _peak(time, across)
            low, when_low = _peak(time, -across)
            worst, when = (high, when_high) if high >= low else (low, when_low)
            found.append((RATED_V - worst, device, f"{first}-{second}", when, worst))
    for junction, (p_side, n_side) in junctions.items():
        forward = _voltage(wave, p_side, window) - _voltage(wave, n_side, window)
        worst, when = _peak(time, forward)
        found.append((FORWARD_V - worst, junction, "forward", when, worst))

    if not all(np.isfinite(entry[0]) for entry in found):
        raise MeasureError("a stress figure is not finite")
    return sorted(found, key=lambda entry: entry[0])


def least_margin(path, start=0.0):
    return margins(read_wrdata(path), start)[0]


def describe(entry):
    margin, device, what, when, worst = entry
    return f"least stress margin {margin:.3f} V: {device} {what} reaches {worst:.3f} V at {when * 1e9:.2f} ns"


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: stress.py WAVEFILE [START_S]")
    start = float(sys.argv[2]) if len(sys.argv) == 3 else 0.0
    try:
        entries = margins(read_wrdata(sys.argv[1]), start)
    except MeasureError as error:
        sys.exit(f"stress: {error}")
    for margin, device, what, when, worst in entries:
        print(f"{margin:8.3f} V  {device:32s} {what:12s} {worst:7.3f} V at {when * 1e9:8.2f} ns")


if __name__ == "__main__":
    main()
