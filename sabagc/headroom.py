"""Least Vds - Vdsat over the lane's tail and mirror output devices, at every code in both ranges."""

import math
import re
import resource
import sys

import numpy as np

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

# (range_hi, shaping code) in the order swept. Every other state runs the codes downwards, so the
# code never jumps and only the state changes at codes 0 and 255.
STATES = [(0, 0), (0, 3), (1, 3), (1, 0)]
CODES = list(range(256))
CODE_BITS = 8

# In the kit's compatibility mode (ngbehavior=hsa) ngspice solves every point of a .dc sweep from
# scratch with gmin stepping, 2.5 s a point at tt, so the sweep is a transient that holds each code
# for HOLD and reads every device at the end of the hold (about 0.2 s a code). After a change of
# range or shaping code the first code is held SETTLE times as long for the DCOC and the idac's
# reference loop. That first code is the end's neighbour, and the end is read only once the sweep
# has stepped back to it, because straight after a range change the end code read up to 2.8 mV away
# from its .op (ss_hot, pa1's tail and the output bleed) while its neighbour and the end itself one
# code step later agreed within 0.1 mV.
HOLD = 2e-6
SETTLE = 50
EDGE = 1e-9

# .op in service at both ends of the code range in every state, which the sweep must match
CHECK_CODES = (0, 255)
CHECK_MV = 1.0

# the VGA's outputs, whose common mode the high range must not move by more than the row allows
OUTPUTS = ("v(xlane.xfront.vgap)", "v(xlane.xfront.vgan)")

# ngspice's notes on stderr land inside buffered prints in the log, so the values go to files
SWEEP = "sweep.txt"
CHECKS = "checks.txt"
QUANTITIES = ("vds", "vdsat", "id")

# A device under a tenth of its largest current over the four states at the same code is off
# there, as the VGA's range legs are while range_hi is low (their switch still leaks some tens of nA
# at 105 C), and is judged only where it conducts. The share is taken code by code because the
# Gilbert cells' tails follow the code. One that never reaches 10 nA fails, since the least current
# meant is the idac's 100 nA unit.
OFF_SHARE = 0.1
OFF_AMPS = 10e-9

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PROBE = re.compile(r"^\s*@m\.(\S+)\.(msky130_fd_pr__[np]fet_\w+)\[(vds|vdsat|id)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
MARK = re.compile(r"^headroom point (\d+)\s*$", re.MULTILINE)

# source of each control and the node that it drives through 1 kohm
SOURCES = {**{f"vc{bit}": f"c{bit}_s" for bit in range(CODE_BITS)}, "vsh0": "sh0_s", "vsh1": "sh1_s",
           "vrange": "range_s"}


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


def connections(netlist):
    """Drain, gate and source nets of every device below the lane's block instances, by path. The
    drawn VGA's devices carry only numbers, so the report names their nets as well."""
    cells = subcircuits(netlist)
    return {f"{LANE}.{instance}.{name}": nets[:3] for instance, cell in INSTANCES.items()
            for name, nets in cells.get(cell, {}).items()}


def probe(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


def probes(chosen):
    return [probe(path, model, quantity) for path, model in chosen for quantity in QUANTITIES]


def steps(codes=CODES, states=STATES):
    """The sweep in order, as ((code, range_hi, shaping code), holds)."""
    order = []
    for index, (range_hi, shape) in enumerate(states):
        run = codes if index % 2 == 0 else codes[::-1]
        order += [((run[1], range_hi, shape), SETTLE)] + [((code, range_hi, shape), 1) for code in run]
    return order


def checks(codes=CHECK_CODES, states=STATES):
    return [(code, range_hi, shape) for range_hi, shape in states for code in codes]


def levels(point, vdd):
    """Each control source's level at a point."""
    code, range_hi, shape = point
    found = {f"vc{bit}": vdd * ((code >> bit) & 1) for bit in range(CODE_BITS)}
    return found | {"vsh0": vdd * (shape & 1), "vsh1": vdd * (shape >> 1), "vrange": vdd * range_hi}


def samples(order):
    """Row of the sweep's table (one a HOLD, row 0 at time 0) that holds the end of each step."""
    rows, total = [], 0
    for _, holds in order:
        total += holds
        rows.append(total)
    return rows


def sources(order, vdd):
    """Control sources that hold each step and change with EDGE edges just after its last sample. The dc
    value is the first step's, for the checks' .op."""
    first = levels(order[0][0], vdd)
    corners = {name: [(0.0, level)] for name, level in first.items()}
    for row, (point, _) in zip(samples(order), order[1:]):
        start = row * HOLD + EDGE
        for name, level in levels(point, vdd).items():
            before = corners[name][-1][1]
            if level != before:
                corners[name] += [(start, before), (start + EDGE, level)]
    lines = []
    for name, points in corners.items():
        lines.append(f"{name} {SOURCES[name]} 0 dc {first[name]:.6g} pwl(")
        for index in range(0, len(points), 6):
            lines.append("+ " + " ".join(f"{time:.9e} {level:.6g}" for time, level in points[index:index + 6]))
        lines.append("+ )")
    return lines


def control(chosen, order, vdd):
    # the sweep
    saved = probes(chosen) + list(OUTPUTS)
    lines = [".control", *(f"save {name}" for name in saved),
             f"tran {HOLD:.6e} {samples(order)[-1] * HOLD:.6e}", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {SWEEP} " + " ".join(saved), "destroy all"]

    # .op at the check points, reset released
    lines += [f"alter vrst dc = {vdd:.6g}", "option noopiter"]
    for index, point in enumerate(checks()):
        lines += [f"alter {name} dc = {level:.6g}" for name, level in levels(point, vdd).items()]
        lines += ["op", f"echo headroom point {index} >> {CHECKS}"]
        lines += [f"print {name} >> {CHECKS}" for name in probes(chosen)]
        lines.append("destroy all")
    return lines + [".endc"]


def deck(header, cells, chosen, order, vdd, corner):
    # interp puts the transient's rows on the HOLD grid, one at the end of every hold
    includes = [header, cells, *bench.LEVELS]
    return "\n".join([f"* headroom at {corner}", *(f'.include "{path}"' for path in includes),
                      ".option klu interp", f"vdd vdd 0 {vdd}", DECK.read_text(), *sources(order, vdd),
                      *control(chosen, order, vdd), ".end", ""])


def parse(text, chosen, points):
    """Vds, Vdsat and drain current of each device at each point, as {(point, path): (vds, vdsat, id)},
    from the checks' values file, whose blocks are numbered in the order of points."""
    marks = list(MARK.finditer(text))
    if [int(mark.group(1)) for mark in marks] != list(range(len(points))):
        raise HeadroomError(f"the values hold points {[mark.group(1) for mark in marks]}, not 0 to {len(points) - 1}")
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
                raise HeadroomError(f"{quantity} of {path} at {points[index]} is not a number: {written}")
            values.setdefault((index, path), {})[quantity] = number
    table = {}
    for index, point in enumerate(points):
        for path, _ in chosen:
            read = values.get((index, path), {})
            if set(read) != set(QUANTITIES):
                raise HeadroomError(f"the values lack {', '.join(sorted(set(QUANTITIES) - set(read)))} of {path} "
                                    f"at {point}")
            table[(point, path)] = tuple(read[quantity] for quantity in QUANTITIES)
    return table


def parse_sweep(written, chosen, order):
    """The same table from the sweep's wrdata file, one row a HOLD, read at the end of each step. A point
    that the sweep visits twice (the neighbour that each state starts on) keeps its later reading."""
    try:
        columns = ngspice.table(written)
    except ValueError as error:
        raise HeadroomError(f"{written} is garbled: {error}") from error
    rows = samples(order)
    time = columns.get("time")
    if time is None or len(time) != rows[-1] + 1:
        raise HeadroomError(f"{written} holds {0 if time is None else len(time)} rows, not {rows[-1] + 1}")
    if not np.allclose(time, HOLD * np.arange(len(time)), rtol=0, atol=HOLD * 1e-3):
        raise HeadroomError(f"{written} is not sampled every {HOLD:.3g} s")
    table = {}
    for path, model in chosen:
        read = []
        for quantity in QUANTITIES:
            column = probe(path, model, quantity).lower()
            if column not in columns:
                raise HeadroomError(f"{written} has no column {column}")
            read.append(columns[column][rows])
        for (point, _), *numbers in zip(order, *read):
            if not all(math.isfinite(number) for number in numbers):
                raise HeadroomError(f"{path} at {point} is not a number")
            table[(point, path)] = tuple(float(number) for number in numbers)
    return table


def common_modes(written, order):
    """The VGA's output common mode (V) at the end of each step of the sweep, as {point: volts}."""
    columns = ngspice.table(written)
    rows = samples(order)
    missing = [name for name in OUTPUTS if name.lower() not in columns]
    if missing:
        raise HeadroomError(f"{written} has no column {', '.join(missing)}")
    found = {}
    for (point, _), row in zip(order, rows):
        if row >= len(columns["time"]):
            raise HeadroomError(f"{written} ends before the sample of {point}")
        level = 0.5 * sum(float(columns[name.lower()][row]) for name in OUTPUTS)
        if not math.isfinite(level):
            raise HeadroomError(f"the VGA's output common mode at {point} is not a number")
        found[point] = level
    return found


def range_shift(levels):
    """The largest move of the VGA's output common mode from the low to the high range at the same code
    and shaping code, in mV with its sign, and the point of the low range where it is largest."""
    found = None
    for (code, range_hi, shape), level in levels.items():
        high = levels.get((code, 1, shape))
        if range_hi or high is None:
            continue
        shift = 1e3 * (high - level)
        if found is None or abs(shift) > abs(found[0]):
            found = (shift, (code, range_hi, shape))
    if found is None:
        raise HeadroomError("the sweep holds no code in both ranges")
    return found


def margin_mv(vds, vdsat):
    """Vds - Vdsat in mV. ngspice gives both in the device's own sense (positive for a conducting
    PMOS too), and a drawn finger may have its drain and source named the other way round."""
    return 1e3 * (abs(vds) - abs(vdsat))


def judged(table):
    """Margin in mV of every device at every point where it conducts, as {(point, path): margin}."""
    largest, at_code = {}, {}
    for ((code, _, _), path), (_, _, current) in table.items():
        largest[path] = max(largest.get(path, 0.0), abs(current))
        at_code[(code, path)] = max(at_code.get((code, path), 0.0), abs(current))
    if not largest:
        raise HeadroomError("no device was read")
    off = sorted(path for path, current in largest.items() if current < OFF_AMPS)
    if off:
        raise HeadroomError(f"{', '.join(off)} carry under {OFF_AMPS * 1e9:.0f} nA at every point")
    return {(point, path): margin_mv(vds, vdsat) for (point, path), (vds, vdsat, current) in table.items()
            if abs(current) >= OFF_SHARE * at_code[(point[0], path)]}


def margins(table, codes=None):
    """Each device's least margin in mV over the points where it conducts, and the point where it is
    least, as {path: (margin, point)}. codes limits the points to those codes."""
    least = {}
    for (point, path), value in judged(table).items():
        if codes is not None and point[0] not in codes:
            continue
        if path not in least or value < least[path][0]:
            least[path] = (value, point)
    if not least:
        raise HeadroomError(f"no device conducts at codes {codes}")
    return least


def worst(least):
    path = min(least, key=lambda name: least[name][0])
    return path, least[path][0], least[path][1]


def departure(sweep, reference):
    """Largest difference in mV between the sweep's margins and .op's over the reference's points, and
    where it is. Over CHECK_MV the sweep has not settled, and the bench fails."""
    found = (0.0, None, None)
    ours = judged(sweep)
    for key, value in judged(reference).items():
        if key not in ours:
            raise HeadroomError(f"the sweep does not judge {key[1]} at {key[0]}, which .op does")
        difference = abs(ours[key] - value)
        if difference >= found[0]:
            found = (difference, *key)
    if found[0] > CHECK_MV:
        raise HeadroomError(f"the sweep departs from .op by {found[0]:.2f} mV at {name(found[2])}, "
                            f"{describe(found[1])}")
    return found


def name(path, nets=None):
    """A device's path below the lane, with its drain, gate and source nets where they are known."""
    short = path.removeprefix(LANE + ".")
    return f"{short} ({', '.join(nets[path])})" if nets and path in nets else short


def describe(point):
    code, range_hi, shape = point
    return f"code {code}, range_hi {range_hi}, shaping code {shape}"


def report(least, ends, nets=None):
    """Every device's least margin with its point, and its least at each of codes 0 and 255."""
    lines = ["device margin_mv code range_hi shaping " + " ".join(f"code{code}_mv" for code in ends) + " nets"]
    for path in sorted(least, key=lambda key: least[key][0]):
        value, (code, range_hi, shape) = least[path]
        at_ends = " ".join(f"{ends[code][path][0]:.1f}" if path in ends[code] else "off" for code in ends)
        wires = ",".join(nets[path]) if nets and path in nets else "-"
        lines.append(f"{name(path)} {value:.1f} {code} {range_hi} {shape} {at_ends} {wires}")
    return "\n".join(lines) + "\n"


def main():
    corner = bench.Corner()
    netlist = corner.cells.read_text()
    chosen, nets = devices(netlist), connections(netlist)
    order = steps()
    folder = corner.folder / "headroom"
    for stale in (SWEEP, CHECKS):
        (folder / stale).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck(corner.header, corner.cells, chosen, order, corner.vdd, corner.name), folder, "headroom")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    sweep = parse_sweep(folder / SWEEP, chosen, order)
    points = checks()
    reference = parse((folder / CHECKS).read_text(), chosen, points)
    difference, _, _ = departure(sweep, reference)

    shift, moved = range_shift(common_modes(folder / SWEEP, order))

    least = margins(sweep)
    ends = {code: margins(sweep, codes=(code,)) for code in CHECK_CODES}
    (corner.folder / "headroom.txt").write_text(report(least, ends, nets))
    path, value, point = worst(least)
    print(f"worst device: {name(path, nets)} at {describe(point)}")
    for code in CHECK_CODES:
        at = worst(ends[code])
        print(f"worst at code {code}: {name(at[0], nets)} at {describe(at[2])}")
    print(f"devices = {len(least)}")
    print(f"points = {len(order)}")
    print(f"headroom_min_mv = {value:.4g}")
    print(f"headroom_min_code = {point[0]}")
    for code in CHECK_CODES:
        print(f"headroom_code{code}_mv = {worst(ends[code])[1]:.4g}")
    print(f"sweep_against_op_mv = {difference:.3g}")
    print(f"vga_cm_shift_mv = {abs(shift):.4g}")
    print(f"vga_cm_shift_signed_mv = {shift:.4g}")
    print(f"vga_cm_shift_code = {moved[0]}")
    print(f"vga_cm_shift_shape = {moved[2]}")
    print(f"cpu_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadroomError, bench.BenchError, ngspice.SimulationError, OSError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
