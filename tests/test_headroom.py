"""The headroom bench's device choice and its reading of ngspice's values."""

import pytest

from sabagc import headroom
from sabagc.headroom import HeadroomError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def values(rows, points=1, current=50e-6):
    """A values file as the bench's control section writes it: rows of (path, model, vds, vdsat)."""
    lines = []
    for index in range(points):
        lines.append(f"headroom point {index}")
        for path, model, vds, vdsat in rows:
            lines.append(f"@m.{path}.m{model}[vds] = {vds:.10e}")
            lines.append(f"@m.{path}.m{model}[vdsat] = {vdsat:.10e}")
            lines.append(f"@m.{path}.m{model}[id] = {current:.10e}")
    return "\n".join(lines) + "\n"


def point(index, path, vds, vdsat, current=50e-6, model=NFET):
    return (f"headroom point {index}\n@m.{path}.m{model}[vds] = {vds}\n@m.{path}.m{model}[vdsat] = {vdsat}\n"
            f"@m.{path}.m{model}[id] = {current}\n")


def test_known_margin():
    chosen = [("xlane.xfront.xpkdet.xmt", NFET)]
    table = headroom.parse(values([(*chosen[0], 0.30, 0.20)]), chosen, points=1)
    assert table[(0, "xlane.xfront.xpkdet.xmt")] == (0.30, 0.20, 50e-6)
    least = headroom.margins(table)
    assert least["xlane.xfront.xpkdet.xmt"][0] == pytest.approx(100.0)


def test_below_saturation_is_negative():
    assert headroom.margin_mv(0.165, 0.196) == pytest.approx(-31.0)


def test_drain_and_source_named_the_other_way():
    # an extracted finger whose drain is on vss reads a negative vds of the same size
    assert headroom.margin_mv(-0.40, 0.25) == pytest.approx(150.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rows = [("xlane.a", NFET, 0.50, 0.20), ("xlane.b", PFET, 0.25, 0.20), ("xlane.c", NFET, 0.90, 0.30)][::order]
    chosen = [(path, model) for path, model, _, _ in rows]
    least = headroom.margins(headroom.parse(values(rows), chosen, points=1))
    path, value, index = headroom.worst(least)
    assert (path, index) == ("xlane.b", 0)
    assert value == pytest.approx(50.0)


def test_least_over_points():
    chosen = [("xlane.a", NFET)]
    text = point(0, "xlane.a", 0.5, 0.2) + point(1, "xlane.a", 0.3, 0.2)
    least = headroom.margins(headroom.parse(text, chosen, points=2))
    assert least["xlane.a"][0] == pytest.approx(100.0)
    assert least["xlane.a"][1] == 1


def test_off_leg_judged_where_it_conducts():
    # a range leg with range_hi low has its source floating up to its drain
    chosen = [("xlane.leg", NFET)]
    text = point(0, "xlane.leg", 0.001, 0.2, current=2e-12) + point(1, "xlane.leg", 0.35, 0.2)
    least = headroom.margins(headroom.parse(text, chosen, points=2))
    assert least["xlane.leg"] == (pytest.approx(150.0), 1)


def test_leaking_leg_judged_where_it_conducts():
    # tens of nA of switch leakage at 105 C still count as off against the leg's own current
    chosen = [("xlane.leg", NFET)]
    text = point(0, "xlane.leg", 0.02, 0.2, current=40e-9) + point(1, "xlane.leg", 0.35, 0.2, current=200e-6)
    least = headroom.margins(headroom.parse(text, chosen, points=2))
    assert least["xlane.leg"] == (pytest.approx(150.0), 1)


def test_device_off_everywhere_fails():
    chosen = [("xlane.a", NFET)]
    text = point(0, "xlane.a", 0.5, 0.2, current=1e-12)
    with pytest.raises(HeadroomError, match="xlane.a"):
        headroom.margins(headroom.parse(text, chosen, points=1))


def test_idac_unit_current_counts():
    chosen = [("xlane.xfront.xidac.xu0", PFET)]
    text = point(0, "xlane.xfront.xidac.xu0", 0.9, 0.2, current=-100e-9, model=PFET)
    assert headroom.margins(headroom.parse(text, chosen, points=1))["xlane.xfront.xidac.xu0"][0] == pytest.approx(700.0)


def test_missing_device_fails():
    chosen = [("xlane.a", NFET), ("xlane.b", NFET)]
    with pytest.raises(HeadroomError, match="xlane.b"):
        headroom.parse(values([("xlane.a", NFET, 0.5, 0.2)]), chosen, points=1)


def test_missing_vdsat_fails():
    chosen = [("xlane.a", NFET)]
    text = point(0, "xlane.a", 0.5, 0.2).replace("[vdsat]", "[vdsatx]")
    with pytest.raises(HeadroomError, match="vdsat"):
        headroom.parse(text, chosen, points=1)


def test_missing_point_fails():
    chosen = [("xlane.a", NFET)]
    with pytest.raises(HeadroomError, match="points"):
        headroom.parse(values([("xlane.a", NFET, 0.5, 0.2)], points=1), chosen, points=2)


def test_garbled_value_fails():
    chosen = [("xlane.a", NFET)]
    text = values([("xlane.a", NFET, 0.5, 0.2)]).replace("2.0000000000e-01", "nan-ish")
    with pytest.raises(HeadroomError):
        headroom.parse(text, chosen, points=1)


def test_nan_fails():
    chosen = [("xlane.a", NFET)]
    text = values([("xlane.a", NFET, 0.5, 0.2)]).replace("2.0000000000e-01", "nan")
    with pytest.raises(HeadroomError, match="not a number"):
        headroom.parse(text, chosen, points=1)


def test_empty_input_fails():
    with pytest.raises(HeadroomError):
        headroom.parse("", [("xlane.a", NFET)], points=1)
    with pytest.raises(HeadroomError):
        headroom.margins({})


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


def test_missing_named_device_fails():
    text = cells().replace("xtail d", "xtailx d")
    with pytest.raises(HeadroomError, match="xtail"):
        headroom.devices(text)


def test_missing_cell_fails():
    with pytest.raises(HeadroomError, match="vga"):
        headroom.devices(cells(vga=""))


def test_control_covers_every_point():
    lines = headroom.control([("xlane.a", NFET)], 1.8)
    assert sum(line == "op" for line in lines) == len(headroom.POINTS)
    assert "alter vrange dc = 1.8" in lines
    assert "alter vsh1 dc = 1.8" in lines
