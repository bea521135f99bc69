"""Least Vds - Vdsat over the lane's tail and mirror output devices at its operating point."""

import math
import re
import sys

from . import bench, ngspice

DECK = bench.ROOT / "bench/headroom.sp"
LANE = "xlane"

# block instances below the lane, and the subcircuit of each
INSTANCES = {
    "xfront.xbias": "bias", "xfront.xvcm": "vcmref", "xfront.xidac": "idac", "xfront.xvga": "vga",
    "xfront.xpa1": "pa", "xfront.xpa2": "pa", "xfront.xdcoc": "dcoc", "xfront.xpkdet": "pkdet",
    "xslicea": "slicer", "xsliceb": "slicer",
}

# Tail and mirror output devices by name. clkbuf, divider, demux, rccal and pdcomp have none, and
# the StrongARM tails of the slicers and of pdcomp are switches driven to vdd, which are meant to
# leave saturation as the latch regenerates. vcmref's xmshed is left out because at rest it sinks
# more than xmcopy gives and must sit in triode to hold xmpull off.
DEVICES = {
    "bias": ["xn2", "xp1", "xp3"],
    "vcmref": ["xmtail", "xmmirror", "xmcopy", "xmsink"],
    "idac": ["xtail", "xldg", "xref"] + [f"xu{bit}" for bit in range(8)],
    "pa": ["xmt"],
    "dcoc": ["xmt1", "xmt2", "xmt3", "xmb1", "xmb2", "xmbn"],
    "pkdet": ["xmd1", "xmd2", "xmt", "xnt", "xpr", "xpc", "xpd", "xps", "xpt", "xms"],
    "slicer": ["xmb0", "xmb2"] + [f"xmu{bit}" for bit in range(6)],
}

# The drawn VGA's devices are numbered by the extraction and each finger stands alone, so its
# tails and mirror outputs are found by their gates on its bias nets. Diodes and dummies drop out,
# whichever way round the extraction names their drain and source. The NEG's M1 (gate on vneg) is
# not a tail, because the dB-linear curve needs it in triode over the upper codes.
BIAS_GATES = {"vga": {"vx", "vy", "vcp", "vcn", "vcpl1", "vcnl1", "vcpl2", "vcnl2", "vbl"}}

# operating points: (range_hi, shaping code)
POINTS = [(0, 0), (0, 3), (1, 0), (1, 3)]

# ngspice's notes on stderr land inside buffered prints in the log, so the values go to a file
VALUES = "values.txt"
QUANTITIES = ("vds", "vdsat", "id")

# A device under a tenth of its largest current over the points is off there, as the VGA's range
# legs are while range_hi is low (their switch still leaks some tens of nA at 105 C), and is judged
# only where it conducts. One that never reaches 10 nA fails, since the least current meant is
# the idac's 100 nA unit.
OFF_SHARE = 0.1
OFF_AMPS = 10e-9

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PROBE = re.compile(r"^\s*@m\.(\S+)\.(msky130_fd_pr__[np]fet_\w+)\[(vds|vdsat|id)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
MARK = re.compile(r"^headroom point (\d+)\s*$", re.MULTILINE)


class HeadroomError(RuntimeError):
    pass


def subcircuits(text):
    """Each subcircuit's MOS devices: name, drain, gate, source and model, from a SPICE netlist."""
    found, current = {}, None
    for line in ngspice._statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            model = next((word for word in words[5:6] if MOS.fullmatch(word)), None)
            if model:
                current[keyword] = tuple(word.lower() for word in words[1:4]) + (model,)
    return found


def devices(netlist):
    """(path under the lane, model) of every tail and mirror output device in the netlist."""
    cells = subcircuits(netlist)
    chosen = []
    for instance, cell in INSTANCES.items():
        if cell not in cells:
            raise HeadroomError(f"the netlist has no subcircuit {cell}")
        members = cells[cell]
        if cell in BIAS_GATES:
            names = [name for name, (drain, gate, source, _) in members.items()
                     if gate in BIAS_GATES[cell] and gate not in (drain, source) and drain != source]
            if not names:
                raise HeadroomError(f"no device of {cell} has its gate on {sorted(BIAS_GATES[cell])}")
        else:
            names = DEVICES[cell]
            missing = [name for name in names if name not in members]
            if missing:
                raise HeadroomError(f"{cell} has no device {', '.join(missing)}")
        chosen += [(f"{LANE}.{instance}.{name}", members[name][3]) for name in names]
    return chosen


def probe(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


def control(chosen, vdd):
    lines = [".control", "option noopiter"]
    for index, (range_hi, shape) in enumerate(POINTS):
        lines += [f"alter vrange dc = {vdd * range_hi}", f"alter vsh0 dc = {vdd * (shape & 1)}",
                  f"alter vsh1 dc = {vdd * (shape >> 1)}", "op", f"echo headroom point {index} >> {VALUES}"]
        lines += [f"print {probe(path, model, quantity)} >> {VALUES}" for path, model in chosen
                  for quantity in QUANTITIES]
        lines.append("destroy all")
    return lines + [".endc"]


def deck(header, cells, chosen, vdd, corner):
    includes = [header, cells, *bench.LEVELS]
    return "\n".join([f"* headroom at {corner}", *(f'.include "{path}"' for path in includes), ".option klu",
                      f"vdd vdd 0 {vdd}", DECK.read_text(), *control(chosen, vdd), ".end", ""])


def parse(text, chosen, points=len(POINTS)):
    """Vds, Vdsat and drain current of each device at each point, as {(point, path): (vds, vdsat, id)},
    from the values file."""
    marks = list(MARK.finditer(text))
    if [int(mark.group(1)) for mark in marks] != list(range(points)):
        raise HeadroomError(f"the values hold points {[mark.group(1) for mark in marks]}, not 0 to {points - 1}")
    values = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        for found in PROBE.finditer(text, mark.end(), end):
            path, _, quantity, written = found.groups()
            try:
                number = float(written)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise HeadroomError(f"{quantity} of {path} at point {index} is not a number: {written}")
            values.setdefault((index, path), {})[quantity] = number
    table = {}
    for index in range(points):
        for path, _ in chosen:
            read = values.get((index, path), {})
            if set(read) != set(QUANTITIES):
                raise HeadroomError(f"the values lack {', '.join(sorted(set(QUANTITIES) - set(read)))} of {path} "
                                    f"at point {index}")
            table[(index, path)] = tuple(read[quantity] for quantity in QUANTITIES)
    return table


def margin_mv(vds, vdsat):
    """Vds - Vdsat in mV. ngspice gives both in the device's own sense (positive for a conducting
    PMOS too), and a drawn finger may have its drain and source named the other way round."""
    return 1e3 * (abs(vds) - abs(vdsat))


def margins(table):
    """Each device's least margin over the points where it conducts, in mV, and the point where it is least."""
    largest = {}
    for (index, path), (_, _, current) in table.items():
        largest[path] = max(largest.get(path, 0.0), abs(current))
    if not largest:
        raise HeadroomError("no device was read")
    off = sorted(path for path, current in largest.items() if current < OFF_AMPS)
    if off:
        raise HeadroomError(f"{', '.join(off)} carry under {OFF_AMPS * 1e9:.0f} nA at every point")
    least = {}
    for (index, path), (vds, vdsat, current) in table.items():
        if abs(current) < OFF_SHARE * largest[path]:
            continue
        value = margin_mv(vds, vdsat)
        if path not in least or value < least[path][0]:
            least[path] = (value, index)
    return least


def worst(least):
    path = min(least, key=lambda name: least[name][0])
    return path, least[path][0], least[path][1]


def report(least):
    lines = ["device margin_mv range_hi shaping"]
    for path in sorted(least, key=lambda name: least[name][0]):
        value, index = least[path]
        range_hi, shape = POINTS[index]
        lines.append(f"{path.removeprefix(LANE + '.')} {value:.1f} {range_hi} {shape}")
    return "\n".join(lines) + "\n"


def main():
    corner = bench.Corner()
    chosen = devices(corner.cells.read_text())
    text = deck(corner.header, corner.cells, chosen, corner.vdd, corner.name)
    folder = corner.folder / "headroom"
    (folder / VALUES).unlink(missing_ok=True)
    ngspice.run(text, folder, "headroom")
    least = margins(parse((folder / VALUES).read_text(), chosen))
    (corner.folder / "headroom.txt").write_text(report(least))
    path, value, index = worst(least)
    range_hi, shape = POINTS[index]
    print(f"worst device: {path.removeprefix(LANE + '.')} at range_hi {range_hi}, shaping code {shape}")
    print(f"devices = {len(least)}")
    print(f"headroom_min_mv = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadroomError, bench.BenchError, ngspice.SimulationError, OSError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
