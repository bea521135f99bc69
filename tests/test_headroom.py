"""The headroom bench's device choice, its sweep and its reading of ngspice's values."""

import numpy as np
import pytest

from sabagc import headroom
from sabagc.headroom import HeadroomError
from sabagc.ngspice import SimulationError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LOW = (0, 0, 0)
HIGH = (0, 1, 0)


def point(index, path, vds, vdsat, current=50e-6, model=NFET):
    return (f"headroom point {index}\n@m.{path}.m{model}[vds] = {vds}\n@m.{path}.m{model}[vdsat] = {vdsat}\n"
            f"@m.{path}.m{model}[id] = {current}\n")


def values(rows, points=1, current=50e-6):
    """A checks file as the control section writes it: rows of (path, model, vds, vdsat) at every point."""
    lines = []
    for index in range(points):
        lines.append(f"headroom point {index}")
        for path, model, vds, vdsat in rows:
            lines.append(f"@m.{path}.m{model}[vds] = {vds:.10e}")
            lines.append(f"@m.{path}.m{model}[vdsat] = {vdsat:.10e}")
            lines.append(f"@m.{path}.m{model}[id] = {current:.10e}")
    return "\n".join(lines) + "\n"


def test_known_margin():
    chosen = [("xlane.xfront.xpkdet.xmt", NFET)]
    table = headroom.parse(values([(*chosen[0], 0.30, 0.20)]), chosen, [LOW])
    assert table[(LOW, "xlane.xfront.xpkdet.xmt")] == (0.30, 0.20, 50e-6)
    least = headroom.margins(table)
    assert least["xlane.xfront.xpkdet.xmt"] == (pytest.approx(100.0), LOW)


def test_below_saturation_is_negative():
    assert headroom.margin_mv(0.165, 0.196) == pytest.approx(-31.0)


def test_drain_and_source_named_the_other_way():
    # an extracted finger whose drain is on vss reads a negative vds of the same size
    assert headroom.margin_mv(-0.40, 0.25) == pytest.approx(150.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rows = [("xlane.a", NFET, 0.50, 0.20), ("xlane.b", PFET, 0.25, 0.20), ("xlane.c", NFET, 0.90, 0.30)][::order]
    chosen = [(path, model) for path, model, _, _ in rows]
    least = headroom.margins(headroom.parse(values(rows), chosen, [LOW]))
    path, value, where = headroom.worst(least)
    assert (path, where) == ("xlane.b", LOW)
    assert value == pytest.approx(50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_points_in_either_order(order):
    chosen = [("xlane.a", NFET)]
    points = [(0, 0, 0), (255, 1, 3)][::order]
    margins = {(0, 0, 0): (0.5, 0.2), (255, 1, 3): (0.3, 0.2)}
    text = "".join(point(index, "xlane.a", *margins[where]) for index, where in enumerate(points))
    least = headroom.margins(headroom.parse(text, chosen, points))
    assert least["xlane.a"] == (pytest.approx(100.0), (255, 1, 3))


def test_off_leg_judged_where_it_conducts():
    # a range leg with range_hi low has its source floating up to its drain
    chosen = [("xlane.leg", NFET)]
    text = point(0, "xlane.leg", 0.001, 0.2, current=2e-12) + point(1, "xlane.leg", 0.35, 0.2)
    least = headroom.margins(headroom.parse(text, chosen, [LOW, HIGH]))
    assert least["xlane.leg"] == (pytest.approx(150.0), HIGH)


def test_leaking_leg_judged_where_it_conducts():
    # tens of nA of switch leakage at 105 C still count as off against the leg's own current
    chosen = [("xlane.leg", NFET)]
    text = point(0, "xlane.leg", 0.02, 0.2, current=40e-9) + point(1, "xlane.leg", 0.35, 0.2, current=200e-6)
    least = headroom.margins(headroom.parse(text, chosen, [LOW, HIGH]))
    assert least["xlane.leg"] == (pytest.approx(150.0), HIGH)


def test_tail_at_a_low_current_code_is_still_judged():
    # a Gilbert tail that carries a twentieth at code 255 is on there, because it is compared
    # with its own current at the same code only
    chosen = [("xlane.tail", NFET)]
    points = [(0, 0, 0), (255, 0, 0)]
    text = point(0, "xlane.tail", 0.5, 0.2, current=800e-6) + point(1, "xlane.tail", 0.22, 0.2, current=40e-6)
    least = headroom.margins(headroom.parse(text, chosen, points))
    assert least["xlane.tail"] == (pytest.approx(20.0), (255, 0, 0))


def test_margins_at_one_code():
    chosen = [("xlane.a", NFET)]
    points = [(0, 0, 0), (58, 0, 0), (255, 0, 0)]
    text = point(0, "xlane.a", 0.40, 0.2) + point(1, "xlane.a", 0.25, 0.2) + point(2, "xlane.a", 0.30, 0.2)
    table = headroom.parse(text, chosen, points)
    assert headroom.margins(table)["xlane.a"] == (pytest.approx(50.0), (58, 0, 0))
    assert headroom.margins(table, codes=(0,))["xlane.a"] == (pytest.approx(200.0), (0, 0, 0))
    assert headroom.margins(table, codes=(255,))["xlane.a"] == (pytest.approx(100.0), (255, 0, 0))
    with pytest.raises(HeadroomError, match="no device"):
        headroom.margins(table, codes=(7,))


def test_device_off_everywhere_fails():
    chosen = [("xlane.a", NFET)]
    text = point(0, "xlane.a", 0.5, 0.2, current=1e-12)
    with pytest.raises(HeadroomError, match="xlane.a"):
        headroom.margins(headroom.parse(text, chosen, [LOW]))


def test_idac_unit_current_counts():
    chosen = [("xlane.xfront.xidac.xu0", PFET)]
    text = point(0, "xlane.xfront.xidac.xu0", 0.9, 0.2, current=-100e-9, model=PFET)
    least = headroom.margins(headroom.parse(text, chosen, [LOW]))
    assert least["xlane.xfront.xidac.xu0"][0] == pytest.approx(700.0)


def test_missing_device_fails():
    chosen = [("xlane.a", NFET), ("xlane.b", NFET)]
    with pytest.raises(HeadroomError, match="xlane.b"):
        headroom.parse(values([("xlane.a", NFET, 0.5, 0.2)]), chosen, [LOW])


def test_missing_vdsat_fails():
    chosen = [("xlane.a", NFET)]
    text = point(0, "xlane.a", 0.5, 0.2).replace("[vdsat]", "[vdsatx]")
    with pytest.raises(HeadroomError, match="vdsat"):
        headroom.parse(text, chosen, [LOW])


def test_missing_point_fails():
    chosen = [("xlane.a", NFET)]
    with pytest.raises(HeadroomError, match="points"):
        headroom.parse(values([("xlane.a", NFET, 0.5, 0.2)], points=1), chosen, [LOW, HIGH])


def test_garbled_value_fails():
    chosen = [("xlane.a", NFET)]
    text = values([("xlane.a", NFET, 0.5, 0.2)]).replace("2.0000000000e-01", "nan-ish")
    with pytest.raises(HeadroomError):
        headroom.parse(text, chosen, [LOW])


def test_nan_fails():
    chosen = [("xlane.a", NFET)]
    text = values([("xlane.a", NFET, 0.5, 0.2)]).replace("2.0000000000e-01", "nan")
    with pytest.raises(HeadroomError, match="not a number"):
        headroom.parse(text, chosen, [LOW])


def test_empty_input_fails():
    with pytest.raises(HeadroomError):
        headroom.parse("", [("xlane.a", NFET)], [LOW])
    with pytest.raises(HeadroomError):
        headroom.margins({})


# the sweep

def test_every_code_in_every_state_without_a_jump():
    order = headroom.steps()
    points = [where for where, _ in order]
    assert len(set(points)) == 4 * 256 and len(points) == 4 * 257
    assert {where[1:] for where in points} == {(0, 0), (0, 3), (1, 0), (1, 3)}
    codes = [where[0] for where in points]
    assert max(abs(after - before) for before, after in zip(codes, codes[1:])) == 1
    assert [holds for _, holds in order].count(headroom.SETTLE) == len(headroom.STATES)


def test_samples_fall_at_the_end_of_each_step():
    order = [((0, 0, 0), 3), ((1, 0, 0), 1), ((2, 0, 0), 1), ((2, 0, 3), 3)]
    assert headroom.samples(order) == [3, 4, 5, 8]


def pwl(lines, name):
    """Corners of one source's pwl from the source lines, as (time, level)."""
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    numbers = []
    for line in lines[start + 1:]:
        if line == "+ )":
            break
        numbers += [float(word) for word in line[2:].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level_at(corners, time):
    times, levels = zip(*corners)
    return float(np.interp(time, times, levels))


def test_sources_hold_each_step_until_its_sample():
    order = [((0, 0, 0), 2), ((1, 0, 0), 1), ((2, 0, 0), 1), ((2, 1, 3), 2)]
    lines = headroom.sources(order, 1.8)
    assert lines[0] == "vc0 c0_s 0 dc 0 pwl("
    rows = headroom.samples(order)
    for (where, _), row in zip(order, rows):
        code, range_hi, shape = where
        time = row * headroom.HOLD
        assert level_at(pwl(lines, "vc0"), time) == pytest.approx(1.8 * (code & 1))
        assert level_at(pwl(lines, "vc1"), time) == pytest.approx(1.8 * (code >> 1 & 1))
        assert level_at(pwl(lines, "vrange"), time) == pytest.approx(1.8 * range_hi)
        assert level_at(pwl(lines, "vsh1"), time) == pytest.approx(1.8 * (shape >> 1))
    # the change comes after the sample, not before it
    assert level_at(pwl(lines, "vc0"), rows[0] * headroom.HOLD + 0.5 * headroom.EDGE) == 0
    assert level_at(pwl(lines, "vc0"), rows[0] * headroom.HOLD + 3 * headroom.EDGE) == pytest.approx(1.8)


def test_control_runs_the_sweep_and_every_check():
    order = headroom.steps()
    lines = headroom.control([("xlane.a", NFET)], order, 1.8)
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(headroom.samples(order)[-1] * headroom.HOLD)
    assert sum(line == "op" for line in lines) == len(headroom.checks()) == 8
    assert "alter vrange dc = 1.8" in lines and "alter vsh1 dc = 1.8" in lines
    assert "save @m.xlane.a.msky130_fd_pr__nfet_01v8[vdsat]" in lines
    # the sweep runs first, and the checks with reset released
    assert lines.index(tran) < lines.index("alter vrst dc = 1.8") < lines.index("op")


def sweep_file(folder, chosen, order, margin, current=50e-6):
    """A wrdata file of the sweep, one row a HOLD, with margin(point, path) in volts at each step's sample."""
    rows = headroom.samples(order)
    names = headroom.probes(chosen)
    table = np.zeros((rows[-1] + 1, 1 + len(names)))
    table[:, 0] = headroom.HOLD * np.arange(rows[-1] + 1)
    table[:, 1:] = 1.0
    for (where, _), row in zip(order, rows):
        for index, (path, _) in enumerate(chosen):
            table[row, 1 + 3 * index:4 + 3 * index] = (0.2 + margin(where, path), 0.2, current)
    text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in table)
    path = folder / headroom.SWEEP
    path.write_text(text + "\n")
    return path


def test_sweep_is_read_at_each_sample(tmp_path):
    chosen = [("xlane.a", NFET), ("xlane.b", PFET)]
    order = headroom.steps(codes=[0, 1, 2, 3])

    def margin(where, path):
        code, range_hi, shape = where
        return 0.1 + 0.01 * code + 0.001 * shape + (0.05 if path == "xlane.b" else 0)

    table = headroom.parse_sweep(sweep_file(tmp_path, chosen, order, margin), chosen, order)
    assert len(table) == 2 * 4 * 4
    assert table[((2, 1, 3), "xlane.b")][0] == pytest.approx(0.2 + 0.1 + 0.02 + 0.003 + 0.05)
    path, value, where = headroom.worst(headroom.margins(table))
    assert (path, where) == ("xlane.a", (0, 0, 0)) and value == pytest.approx(100.0)


def test_each_state_starts_on_a_neighbour_and_reads_its_end_later(tmp_path):
    order = headroom.steps(codes=[0, 1, 2, 3])
    starts = [index for index, (_, holds) in enumerate(order) if holds == headroom.SETTLE]
    assert [order[index][0][0] for index in starts] == [1, 2, 1, 2]
    assert [order[index + 1][0][0] for index in starts] == [0, 3, 0, 3]
    # the neighbour's first reading, before the sweep has stepped to the end, is not kept
    chosen, first = [("xlane.a", NFET)], {order[index][0] for index in starts}
    readings = iter(range(len(order)))
    values = {}

    def margin(where, _):
        values.setdefault(where, []).append(next(readings))
        return 0.1 + 0.001 * values[where][-1]

    table = headroom.parse_sweep(sweep_file(tmp_path, chosen, order, margin), chosen, order)
    for where in first:
        assert table[(where, "xlane.a")][0] == pytest.approx(0.3 + 0.001 * values[where][-1])


@pytest.mark.parametrize("low", [(0, 1, 3), (3, 0, 3)])
def test_sweep_worst_found_wherever_it_is(tmp_path, low):
    chosen = [("xlane.a", NFET)]
    order = headroom.steps(codes=[0, 1, 2, 3])
    path = sweep_file(tmp_path, chosen, order, lambda where, _: 0.03 if where == low else 0.2)
    least = headroom.margins(headroom.parse_sweep(path, chosen, order))
    assert least["xlane.a"] == (pytest.approx(30.0), low)


def test_sweep_with_a_missing_row_fails(tmp_path):
    chosen = [("xlane.a", NFET)]
    order = headroom.steps(codes=[0, 1, 2, 3])
    path = sweep_file(tmp_path, chosen, order, lambda *_: 0.1)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(HeadroomError, match="rows"):
        headroom.parse_sweep(path, chosen, order)


def test_sweep_without_interpolated_rows_fails(tmp_path):
    chosen = [("xlane.a", NFET)]
    order = headroom.steps(codes=[0, 1, 2, 3])
    path = sweep_file(tmp_path, chosen, order, lambda *_: 0.1)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[0], f"{4.5 * headroom.HOLD:.10e}", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HeadroomError, match="sampled"):
        headroom.parse_sweep(path, chosen, order)


def test_sweep_without_a_device_fails(tmp_path):
    chosen = [("xlane.a", NFET)]
    order = headroom.steps(codes=[0, 1, 2, 3])
    path = sweep_file(tmp_path, chosen, order, lambda *_: 0.1)
    with pytest.raises(HeadroomError, match="xlane.b"):
        headroom.parse_sweep(path, chosen + [("xlane.b", NFET)], order)


def test_garbled_or_missing_sweep_fails(tmp_path):
    chosen = [("xlane.a", NFET)]
    order = headroom.steps(codes=[0, 1, 2, 3])
    path = sweep_file(tmp_path, chosen, order, lambda *_: 0.1)
    path.write_text(path.read_text().replace("3.0000000000e-01", "3.0e-01x", 1))
    with pytest.raises((HeadroomError, SimulationError)):
        headroom.parse_sweep(path, chosen, order)
    path.write_text(path.read_text().replace("3.0e-01x", "nan"))
    with pytest.raises(HeadroomError, match="not a number"):
        headroom.parse_sweep(path, chosen, order)
    with pytest.raises(SimulationError):
        headroom.parse_sweep(tmp_path / "none.txt", chosen, order)


def test_departure_from_op():
    chosen = [("xlane.a", NFET), ("xlane.b", NFET)]
    points = [(0, 0, 0), (255, 0, 0)]
    text = values([("xlane.a", NFET, 0.5, 0.2), ("xlane.b", NFET, 0.4, 0.2)], points=2)
    reference = headroom.parse(text, chosen, points)
    sweep = dict(reference)
    sweep[((255, 0, 0), "xlane.b")] = (0.4006, 0.2, 50e-6)
    difference, where, path = headroom.departure(sweep, reference)
    assert difference == pytest.approx(0.6) and (where, path) == ((255, 0, 0), "xlane.b")
    sweep[((0, 0, 0), "xlane.a")] = (0.4985, 0.2, 50e-6)
    with pytest.raises(HeadroomError, match="1.50 mV at a, code 0"):
        headroom.departure(sweep, reference)
    del sweep[((0, 0, 0), "xlane.a")]
    with pytest.raises(HeadroomError, match="xlane.a"):
        headroom.departure(sweep, reference)


def test_report_lists_every_device_with_its_point():
    least = {"xlane.xfront.xpa1.xmt": (52.3, (255, 1, 0)), "xlane.xfront.xidac.xtail": (83.0, (0, 0, 3))}
    ends = {0: {"xlane.xfront.xpa1.xmt": (60.0, (0, 1, 0)), "xlane.xfront.xidac.xtail": (83.0, (0, 0, 3))},
            255: {"xlane.xfront.xpa1.xmt": (52.3, (255, 1, 0))}}
    nets = {"xlane.xfront.xpa1.xmt": ("tail", "vbn", "vss")}
    lines = headroom.report(least, ends, nets).splitlines()
    assert lines[1] == "xfront.xpa1.xmt 52.3 255 1 0 60.0 52.3 tail,vbn,vss"
    assert lines[2] == "xfront.xidac.xtail 83.0 0 0 3 83.0 off -"


NETLIST = """* cells
.subckt vga inp inn outp outn vctrl vneg vdd vss
X0 sa1 vcp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 vss vcp sa1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 vss vcp vcp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X4 vx vneg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X5 vdd vx vcp vdd sky130_fd_pr__pfet_01v8 w=2 l=1
X6 mn inp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X7 sa1 vcp ls1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X8 ls1 range_hi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends vga
"""


def cells(vga=NETLIST):
    text = vga
    for cell, names in headroom.DEVICES.items():
        text += f".subckt {cell} a vdd vss\n"
        text += "".join(f"{name} d{index} g{index} vss vss {NFET} w=1 l=1\n" for index, name in enumerate(names))
        text += f".ends {cell}\n"
    return text


def test_vga_found_by_gate():
    chosen = dict(headroom.devices(cells()))
    vga = sorted(path.rsplit(".", 1)[1] for path in chosen if ".xvga." in path)
    # tails either way round, M4 and a range leg; not the diode, the dummy, M1, the pair or the range switch
    assert vga == ["x0", "x1", "x5", "x7"]
    assert chosen["xlane.xfront.xvga.x5"] == PFET


def test_named_devices_and_both_post_amplifiers():
    chosen = dict(headroom.devices(cells()))
    assert "xlane.xfront.xpa1.xmt" in chosen and "xlane.xfront.xpa2.xmt" in chosen
    assert "xlane.xfront.xidac.xtail" in chosen and "xlane.xsliceb.xmb0" in chosen


def test_drawn_devices_are_named_with_their_nets():
    nets = headroom.connections(cells())
    assert nets["xlane.xfront.xvga.x7"] == ("sa1", "vcp", "ls1")
    assert headroom.name("xlane.xfront.xvga.x7", nets) == "xfront.xvga.x7 (sa1, vcp, ls1)"
    assert headroom.name("xlane.xfront.xvga.x99", nets) == "xfront.xvga.x99"


def test_missing_named_device_fails():
    text = cells().replace("xtail d", "xtailx d")
    with pytest.raises(HeadroomError, match="xtail"):
        headroom.devices(text)


def test_missing_cell_fails():
    with pytest.raises(HeadroomError, match="vga"):
        headroom.devices(cells(vga=""))


# the VGA's output common mode against the range

@pytest.mark.parametrize("first, second, expected", [
    (0.020, -0.030, (-30.0, (1, 0, 3))),
    (-0.030, 0.020, (-30.0, (0, 0, 0))),
    (0.030, -0.020, (30.0, (0, 0, 0))),
    (-0.020, 0.030, (30.0, (1, 0, 3))),
])
def test_range_shift_takes_the_largest_move_with_its_sign(first, second, expected):
    levels = {(0, 0, 0): 1.5, (0, 1, 0): 1.5 + first, (1, 0, 3): 1.5, (1, 1, 3): 1.5 + second}
    shift, point = headroom.range_shift(levels)
    assert shift == pytest.approx(expected[0]) and point == expected[1]


def test_range_shift_needs_a_code_in_both_ranges():
    with pytest.raises(HeadroomError, match="both ranges"):
        headroom.range_shift({(0, 0, 0): 1.5, (1, 1, 0): 1.5})


def outputs_file(folder, order, level):
    """A wrdata file of the VGA's outputs, one row a HOLD, at level(point) +- 0.1 V at each step's sample."""
    rows = headroom.samples(order)
    table = np.zeros((rows[-1] + 1, 3))
    table[:, 0] = headroom.HOLD * np.arange(rows[-1] + 1)
    table[:, 1:] = 1.0
    for (where, _), row in zip(order, rows):
        table[row, 1:] = (level(where) + 0.1, level(where) - 0.1)
    path = folder / headroom.SWEEP
    path.write_text(" time " + " ".join(headroom.OUTPUTS) + "\n"
                    + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in table) + "\n")
    return path


def test_common_mode_read_at_each_sample(tmp_path):
    order = headroom.steps(codes=[0, 1, 2, 3])
    path = outputs_file(tmp_path, order, lambda where: 1.5 - 0.01 * where[1] * where[0])
    levels = headroom.common_modes(path, order)
    assert levels[(3, 1, 3)] == pytest.approx(1.47) and levels[(3, 0, 0)] == pytest.approx(1.5)
    shift, point = headroom.range_shift(levels)
    assert shift == pytest.approx(-30.0) and point == (3, 0, 0)


def test_common_mode_without_the_outputs_or_garbled_fails(tmp_path):
    order = headroom.steps(codes=[0, 1, 2, 3])
    path = outputs_file(tmp_path, order, lambda where: 1.5)
    path.write_text(path.read_text().replace(headroom.OUTPUTS[1], "v(other)"))
    with pytest.raises(HeadroomError, match="no column"):
        headroom.common_modes(path, order)
    path.write_text(" time " + " ".join(headroom.OUTPUTS) + "\n0 1.5 1.5\n2e-6 1.5 1.5\n")
    with pytest.raises(HeadroomError, match="ends before"):
        headroom.common_modes(path, order)
    with pytest.raises(SimulationError):
        headroom.common_modes(tmp_path / "missing.txt", order)
