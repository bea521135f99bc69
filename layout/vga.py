#!/usr/bin/env python3
"""Draws the vga block of spice/vga.spice on SKY130 layers and writes it as GDS."""
import sys

import klayout.db as db

# device sizes as in spice/vga.spice, in nm
PAIR_W, PAIR_L, PAIR_NF = 24000, 150, 4         # a1p .. b2n
TAIL_W, TAIL_L, TAIL_NF = 40000, 500, 10        # ta1 .. tb2
DIODE_W, DIODE_L = 2000, 500                    # M6, M7
M1_W, M1_L = 2000, 1000
M2_W, M2_L = 1250, 500
M3_W, M3_L = 1000, 1000
MIRROR_W, MIRROR_L = 2000, 1000                 # M4, M5
LOAD_W, LOAD_L = 2850, 3100                     # res_high_po_2p85 body
LEG1_NF = 10                                    # la1, lb1 (la2, lb2 take 6), on the tails' finger and length
GATE_W, GATE_L = 3000, 150                      # ga, za, zb, gb and the inverter's n fingers
INVERTER_P_W = 2000                             # ip1, ip2
REPLICA_W = 2000                                # ra, rb, on the tails' length
BLEED_W, BLEED_L = 5000, 250                     # bp, bn, twelve fingers each
BLEED_DIODE_W = 3750                            # bd, two fingers

PAIR_FINGER = PAIR_W // PAIR_NF
TAIL_FINGER = TAIL_W // TAIL_NF

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20),
}
PINS = {"met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5)), "met3": ((70, 16), (70, 5))}

# drawing pitches
SD = 330            # contacted source or drain between two gates
TAP_H = 410
BAR_GAP = 750       # diffusion edge to tap strip, with a gate bar and its bus between
BUS_W = 300
HEAD = 2080         # load contact head beyond the body

shapes = {name: db.Region() for name in LAYERS}
ports = []


def rect(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, size, space):
    """Centres as many cuts as fit in the box and returns their bounding box."""
    nx = max(1, (x2 - x1 - size) // (size + space) + 1)
    ny = max(1, (y2 - y1 - size) // (size + space) + 1)
    ox = x1 + (x2 - x1 - nx * size - (nx - 1) * space) // 10 * 5
    oy = y1 + (y2 - y1 - ny * size - (ny - 1) * space) // 10 * 5
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            rect(layer, x, y, x + size, y + size)
    return ox, oy, ox + nx * size + (nx - 1) * space, oy + ny * size + (ny - 1) * space


def via1(x, y):
    rect("via", x - 75, y - 75, x + 75, y + 75)


def via2(x, y, count=1):
    x0 = x - (count - 1) * 200
    x1 = x0 + (count - 1) * 400
    for xv in range(x0, x1 + 1, 400):
        rect("via2", xv - 100, y - 100, xv + 100, y + 100)
    rect("met2", x0 - 185, y - 140, x1 + 185, y + 140)
    rect("met3", x0 - 165, y - 165, x1 + 165, y + 165)


def stack(x, y, count=1):
    for xv in range(x - (count - 1) * 200, x + (count - 1) * 200 + 1, 400):
        via1(xv, y)
    rect("met1", x - (count - 1) * 200 - 160, y - 130, x + (count - 1) * 200 + 160, y + 130)
    via2(x, y, count)


def horizontal(layer, x1, x2, y, width):
    rect(layer, min(x1, x2), y - width // 2, max(x1, x2), y + width // 2)


def vertical(layer, x, y1, y2, width):
    rect(layer, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))


def sd_strip(xc, y1, y2):
    licons = cuts("licon", xc - 85, y1 + 100, xc + 85, y2 - 100, 170, 170)
    li_bottom, li_top = licons[1] - 80, licons[3] + 80
    rect("li", xc - 85, li_bottom, xc + 85, li_top)
    mcons = cuts("mcon", xc - 85, li_bottom, xc + 85, li_top, 170, 190)
    rect("met1", xc - 130, mcons[1] - 60, xc + 130, mcons[3] + 60)


def poly_contact(cx, cy, level="via"):
    rect("licon", cx - 85, cy - 85, cx + 85, cy + 85)
    rect("npc", cx - 185, cy - 185, cx + 185, cy + 185)
    rect("li", cx - 165, cy - 85, cx + 165, cy + 85)
    if level == "li":
        return
    rect("mcon", cx - 85, cy - 85, cx + 85, cy + 85)
    rect("met1", cx - 160, cy - 145, cx + 160, cy + 145)
    if level == "via":
        via1(cx, cy)


def extend(xc, y1, y2):
    rect("li", xc - 85, y1, xc + 85, y2)
    rect("met1", xc - 130, y1, xc + 130, y2)


class Finger:
    """A gate and its contact: a region index for a bar over a unit, contacted above
    that region, "own" for a contact over the gate, or "tie" for a dummy tied in li
    to both neighbouring regions."""

    def __init__(self, gate, side, contact, bar_ref=None):
        self.gate, self.side, self.contact, self.bar_ref = gate, side, contact, bar_ref


def island(x, yb, w, l, regions, fingers, kind="n", bars=None, tracks=None, run_to=None):
    """One diffusion with its gates and contacts.

    bars are the row edges that a short device's gate bars keep clear of. run_to
    takes region columns on to a rail or bus, and tracks drops a via1 wherever a
    region meets the met2 track of its net.
    """
    nf = len(fingers)
    width = nf * l + (nf + 1) * SD
    yt = yb + w
    bar_bot, bar_top = bars or (yb, yt)
    rect("diff", x, yb, x + width, yt)
    rect("nsdm" if kind == "n" else "psdm", x - 125, yb - 125, x + width + 125, yt + 125)
    centers = [x + SD // 2 + i * (SD + l) for i in range(nf + 1)]
    for xc in centers:
        sd_strip(xc, yb, yt)

    gates = {}
    groups = {}
    for j, finger in enumerate(fingers):
        xf = x + SD + j * (SD + l)
        ref = finger.bar_ref
        if finger.side == "top":
            ref = bar_top if ref is None else ref
            lo, hi, cy = yb - 130, ref + 500, ref + 335
        else:
            ref = bar_bot if ref is None else ref
            lo, hi, cy = ref - 500, yt + 130, ref - 335
        rect("poly", xf, lo, xf + l, hi)
        if finger.contact in ("own", "tie"):
            cx = xf + l // 2
            rect("poly", min(xf, cx - 165), cy - 165, max(xf + l, cx + 165), cy + 165)
            if finger.contact == "tie":
                poly_contact(cx, cy, "li")
                rect("li", centers[j] - 85, cy - 85, centers[j + 1] + 85, cy + 85)
            else:
                poly_contact(cx, cy)
                gates.setdefault(finger.gate, []).append((cx, cy))
        else:
            groups.setdefault((finger.contact, cy, finger.gate), []).append(xf)
    for (contact, cy, gate), starts in groups.items():
        cx = centers[contact]
        rect("poly", min(starts[0], cx - 165), cy - 165, max(starts[-1] + l, cx + 165), cy + 165)
        poly_contact(cx, cy)
        gates.setdefault(gate, []).append((cx, cy))

    for index, targets in (run_to or {}).items():
        for y in targets:
            if y > yt:
                extend(centers[index], yt - 300, y + 160)
            else:
                extend(centers[index], y - 160, yb + 300)
    for net, y in (tracks or {}).items():
        for xc, region in zip(centers, regions):
            if region == net:
                via1(xc, y)
    return {"x1": x, "x2": x + width, "yb": yb, "yt": yt, "centers": centers, "gates": gates}


def mirrored(regions, fingers):
    nf = len(fingers)
    flipped = []
    for finger in reversed(fingers):
        contact = finger.contact if isinstance(finger.contact, str) else nf - finger.contact
        flipped.append(Finger(finger.gate, finger.side, contact, finger.bar_ref))
    return list(reversed(regions)), flipped


def units(source, order, dummies=False):
    """Regions and fingers of two-finger units (gate, side, drain) on one source net."""
    regions, fingers = [source], []
    if dummies:
        regions, fingers = ["vss", source], [Finger("vss", "bot", "tie")]
    for gate, side, drain in order:
        base = len(regions)
        regions += [drain, source]
        fingers += [Finger(gate, side, base), Finger(gate, side, base)]
    if dummies:
        regions.append("vss")
        fingers.append(Finger("vss", "bot", "tie"))
    return regions, fingers


def tap_strip(x1, x2, yb, kind="p"):
    rect("tap", x1, yb, x2, yb + TAP_H)
    rect("psdm" if kind == "p" else "nsdm", x1 - 125, yb - 125, x2 + 125, yb + TAP_H + 125)
    cuts("licon", x1 + 60, yb + 120, x2 - 60, yb + 290, 170, 170)
    rect("li", x1, yb, x2, yb + TAP_H)
    cuts("mcon", x1 + 60, yb + 120, x2 - 60, yb + 290, 170, 190)
    rect("met1", x1, yb - 100, x2, yb + TAP_H + 100)


def tap_column(x1, x2, y1, y2, y_cuts):
    rect("tap", x1, y1, x2, y2)
    cuts("licon", x1, y_cuts + 120, x2, y2 - 120, 170, 170)
    rect("li", x1, y1, x2, y2)


def load_pair(xc, y0, nets):
    """Two p+ poly loads side by side in one p+ tap ring, whose bottom side is the
    tap strip ending at y0. Returns the centres of the lower heads and the poly top."""
    pitch = LOAD_W + 1000
    ring = LOAD_W // 2 + pitch // 2 + 480
    ybot = y0 + 480
    ytop = ybot + LOAD_L + 2 * HEAD
    heads = []
    for k, net in enumerate(nets):
        xr = xc + (2 * k - 1) * pitch // 2
        rect("poly", xr - LOAD_W // 2, ybot, xr + LOAD_W // 2, ytop)
        rect("npc", xr - LOAD_W // 2 - 95, ybot - 95, xr + LOAD_W // 2 + 95, ytop + 95)
        body_lo, body_hi = ybot + HEAD, ytop - HEAD
        rect("polyres", xr - LOAD_W // 2, body_lo, xr + LOAD_W // 2, body_hi)
        for edge, sign in ((body_lo, -1), (body_hi, 1)):
            # the kit allows only 0.19 x 2.0 um contacts on this poly
            for dx in (-1065, -355, 355, 1065):
                rect("licon", xr + dx - 95, edge, xr + dx + 95, edge + sign * 2000)
            rect("li", xr - LOAD_W // 2, edge - sign * 80, xr + LOAD_W // 2, edge + sign * HEAD)
            for i in range(8):
                for j in range(6):
                    x_cut, y_cut = xr - 1345 + i * 360, edge + sign * (10 + j * 360)
                    rect("mcon", x_cut, y_cut, x_cut + 170, y_cut + sign * 170)
            rect("met1", xr - 1405, edge - sign * 25, xr + 1405, edge + sign * 2020)
        heads.append((xr, body_lo - 1020))
    rect("rpm", xc - ring + 280, ybot - 200, xc + ring - 280, ytop + 200)
    for x1 in (xc - ring - 290, xc + ring):
        tap_column(x1, x1 + 290, y0 - TAP_H, ytop + 770, y0)
    rect("tap", xc - ring, ytop + 480, xc + ring, ytop + 770)
    cuts("licon", xc - ring + 60, ytop + 540, xc + ring - 60, ytop + 710, 170, 170)
    rect("li", xc - ring, ytop + 480, xc + ring, ytop + 770)
    rect("psdm", xc - ring - 415, y0 - TAP_H - 125, xc + ring + 415, ytop + 895)
    return heads, ytop


def label(net, layer, x1, y1, x2, y2, edge="left"):
    ports.append((net, layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), edge))


# floorplan
# Each half of the tail row holds, from the edge in, the vdd drop, the range inverter's pfet, the
# leg gate switches, room for the bleed replica (used on the second cell's side), the range legs
# and the tails.
X_VDD_DROP = 1400
X_INVERTER = 1600
X_RANGE = 2500
X_GATES = 3300
GATES_WIDTH = 6 * GATE_L + 7 * SD
REPLICA_WIDTH = 2 * TAIL_L + 3 * SD
X_LEGS = X_GATES + GATES_WIDTH + 400 + REPLICA_WIDTH + 400
LEG1_WIDTH = 2 * LEG1_NF * TAIL_L + (2 * LEG1_NF + 1) * SD
X0 = X_LEGS + LEG1_WIDTH + 400
HALF = (2 * TAIL_NF + 2) * TAIL_L + (2 * TAIL_NF + 3) * SD
X_DIODES = X0 + HALF + 600
XC = X_DIODES + (3 * SD + 2 * DIODE_L) // 2
RIGHT = 2 * XC
# The second cell's legs are narrower than the first's, so its end of the row is cut short by the
# difference: everything from its legs outwards sits at EDGE minus the first cell's distance.
LEG2_WIDTH = 12 * TAIL_L + 13 * SD
EDGE = RIGHT - (LEG1_WIDTH - LEG2_WIDTH)
T0 = 700
YB_TAIL = T0 + TAP_H + BAR_GAP
T1 = YB_TAIL + TAIL_FINGER + BAR_GAP
YB_QUAD = T1 + TAP_H + BAR_GAP
T2 = YB_QUAD + PAIR_FINGER + BAR_GAP
YB_TOP = T2 + TAP_H + BAR_GAP
Y_DEV = YB_TOP + max(M1_W, M2_W, M3_W, MIRROR_W)    # tops of the NEG and mirror devices
Y_NTAP = Y_DEV + BAR_GAP
Y_NTAP_BLEED = YB_TOP + BLEED_W + BAR_GAP


def flip_x(x):
    return RIGHT - x


def from_edge(x):
    return EDGE - x


# tap strips and vss
for y in (T0, T1, T2):
    tap_strip(200, EDGE - 200, y)
for x in (200, EDGE - 800):
    rect("met1", x, T0 - 100, x + 600, T2 + TAP_H + 100)
rect("met1", 200, T0 - 600, EDGE - 200, T0)
label("vss", "met1", 200, T0 - 600, 1200, T0 + TAP_H + 100)

# tail row
# Units of ta and tb run ABBAABBAAB, which puts their centroids 0.2 units apart,
# the closest that five units each allow. The second cell's half is the mirror image.
ta, tb = ("vcp", "top", "sa1"), ("vcn", "bot", "sb1")
regions, fingers = units("vss", [ta, tb, tb, ta, ta, tb, tb, ta, ta, tb], dummies=True)
rails = [T0 + 200, T1 + 200]
y_vcp, y_vcn = YB_TAIL + TAIL_FINGER + 335, YB_TAIL - 335
tail_y = {"sa": YB_TAIL + 3000, "sb": YB_TAIL + 1000}
vss_ext = {i: rails for i, net in enumerate(regions) if net == "vss"}
tail1 = island(X0, YB_TAIL, TAIL_FINGER, TAIL_L, regions, fingers,
               tracks={"sa1": tail_y["sa"], "sb1": tail_y["sb"]}, run_to=vss_ext)
second = {"sa1": "sa2", "sb1": "sb2", "vcpl1": "vcpl2", "vcnl1": "vcnl2", "range_lo1": "range_lo2"}
regions2, fingers2 = mirrored([second.get(net, net) for net in regions], fingers)
tail2 = island(flip_x(X0 + HALF), YB_TAIL, TAIL_FINGER, TAIL_L, regions2, fingers2,
               tracks={"sa2": tail_y["sa"], "sb2": tail_y["sb"]},
               run_to={len(regions) - 1 - i: rail for i, rail in vss_ext.items()})
diodes = island(X_DIODES, YB_TAIL + (TAIL_FINGER - DIODE_W) // 2, DIODE_W, DIODE_L,
                ["vcp", "vss", "vcn"], [Finger("vcp", "top", 0), Finger("vcn", "bot", 2)],
                bars=(YB_TAIL, YB_TAIL + TAIL_FINGER), run_to={0: [y_vcp], 1: rails, 2: [y_vcn]})

# range legs
# The legs of a cell run in the tails' order (ABBAABBAAB in the first cell, ABBAAB in the second)
# and share their drain tracks, with gates on their own switched nets. The second cell's legs
# keep the first cell's inner edge, so the mirror image holds up to them.
la, lb = ("vcpl1", "top", "sa1"), ("vcnl1", "bot", "sb1")
regions, fingers = units("vss", [la, lb, lb, la, la, lb, lb, la, la, lb])
legs_ext = {i: rails for i, net in enumerate(regions) if net == "vss"}
legs1 = island(X_LEGS, YB_TAIL, TAIL_FINGER, TAIL_L, regions, fingers,
               tracks={"sa1": tail_y["sa"], "sb1": tail_y["sb"]}, run_to=legs_ext)
la, lb = ("vcpl2", "top", "sa2"), ("vcnl2", "bot", "sb2")
regions, fingers = units("vss", [la, lb, lb, la, la, lb])
legs_ext = {i: rails for i, net in enumerate(regions) if net == "vss"}
legs2 = island(flip_x(X_LEGS + LEG1_WIDTH), YB_TAIL, TAIL_FINGER, TAIL_L, *mirrored(regions, fingers),
               tracks={"sa2": tail_y["sa"], "sb2": tail_y["sb"]},
               run_to={len(regions) - 1 - i: rail for i, rail in legs_ext.items()})

# bleed replica beside the second cell's legs, on their gate buses
Y_VBL_TRACK = YB_TAIL + TAIL_FINGER // 2
replica = island(from_edge(X_LEGS - 400), YB_TAIL + (TAIL_FINGER - REPLICA_W) // 2, REPLICA_W, TAIL_L,
                 ["vbl", "vss", "vbl"], [Finger("vcpl2", "top", 0), Finger("vcnl2", "bot", 2)],
                 bars=(YB_TAIL, YB_TAIL + TAIL_FINGER), run_to={1: rails}, tracks={"vbl": Y_VBL_TRACK})
horizontal("met2", replica["x1"], replica["x2"], Y_VBL_TRACK, BUS_W)

for net, y in (("vcp", y_vcp), ("vcn", y_vcn)):
    xs = [c[0] for part in (tail1, tail2, diodes) for c in part["gates"][net]]
    horizontal("met2", min(xs) - 180, max(xs) + 180, y, BUS_W)
for x1, x2 in ((legs1["x1"], tail1["x2"]), (tail2["x1"], legs2["x2"])):
    for y in tail_y.values():
        horizontal("met2", x1, x2, y, 600)

# leg gate switches and the range inverter, one set for each cell
# The switch island runs vcp | vcpl | vss | range_lo | vss | vcnl | vcn, so its two pass switches
# (range_hi) sit at the ends, the pull-downs (range_lo) next to them and the inverter's two
# nfet fingers in the middle. Its nets leave on tracks inside the diffusion.
YB_GATES = YB_TAIL + 500
GATE_TRACKS = {"vcn": 300, "vcnl1": 900, "range_lo1": 1500, "vcpl1": 2100, "vcp": 2700}
gate_regions = ["vcp", "vcpl1", "vss", "range_lo1", "vss", "vcnl1", "vcn"]
gate_fingers = [Finger("range_hi", "top", "own"), Finger("range_lo1", "bot", "own"),
                Finger("range_hi", "top", 3), Finger("range_hi", "top", 3),
                Finger("range_lo1", "bot", "own"), Finger("range_hi", "top", "own")]
Y_VCP_BRIDGE, Y_VCN_BRIDGE = T1 + 200, T0 + 200
YB_INVERTER = YB_TAIL + (TAIL_FINGER - INVERTER_P_W) // 2
Y_INVERTER_TAP = YB_INVERTER - BAR_GAP - TAP_H
y_range_bus = YB_GATES + GATE_W + 335
y_range_lo_bus = YB_GATES - 335
y_range = T0 - 1400
x_range = []
drops = []


def gate_switches(cell):
    """The switch island, the inverter's pfet and their wiring for one cell; the second cell's
    set is the mirror image of the first's."""
    nets = {"vcpl1": f"vcpl{cell}", "vcnl1": f"vcnl{cell}", "range_lo1": f"range_lo{cell}"}
    fx = (lambda x: x) if cell == 1 else from_edge
    regions = [nets.get(net, net) for net in gate_regions]
    fingers = [Finger(nets.get(f.gate, f.gate), f.side, f.contact) for f in gate_fingers]
    pfet_regions, pfet_fingers = ["vdd", nets["range_lo1"]], [Finger("range_hi", "top", "own")]
    pfet_width = 2 * SD + GATE_L
    if cell == 1:
        x_switch, x_pfet = X_GATES, X_INVERTER
    else:
        regions, fingers = mirrored(regions, fingers)
        pfet_regions, pfet_fingers = mirrored(pfet_regions, pfet_fingers)
        x_switch, x_pfet = from_edge(X_GATES + GATES_WIDTH), from_edge(X_INVERTER + pfet_width)
    tracks = {nets.get(net, net): YB_GATES + y for net, y in GATE_TRACKS.items()}
    switch = island(x_switch, YB_GATES, GATE_W, GATE_L, regions, fingers, tracks=tracks,
                    run_to={i: [T1 + 200] for i, net in enumerate(regions) if net == "vss"})
    for y in tracks.values():
        horizontal("met2", switch["x1"], switch["x2"], y, BUS_W)

    # inverter pfet over its own n-tap, fed from the vdd rail at the top
    vdd_index = pfet_regions.index("vdd")
    pfet = island(x_pfet, YB_INVERTER, INVERTER_P_W, GATE_L, pfet_regions, pfet_fingers, kind="p",
                  tracks={nets["range_lo1"]: tracks[nets["range_lo1"]]},
                  run_to={vdd_index: [Y_INVERTER_TAP + 200]})
    tap_strip(pfet["x1"], pfet["x2"], Y_INVERTER_TAP, kind="n")
    rect("nwell", pfet["x1"] - 180, Y_INVERTER_TAP - 180, pfet["x2"] + 180, pfet["yt"] + 180)
    x_drop = fx(X_VDD_DROP)
    rect("met1", min(x_drop - 160, pfet["x1"]), Y_INVERTER_TAP - 100,
         max(x_drop + 160, pfet["x2"]), Y_INVERTER_TAP + TAP_H + 100)
    drops.append((x_drop, Y_INVERTER_TAP + TAP_H // 2))
    range_lo = nets["range_lo1"]
    x_lo = pfet["centers"][1 - vdd_index]
    horizontal("met2", min(x_lo, switch["x1"]) - 200, max(x_lo, switch["x2"]) + 200, tracks[range_lo], BUS_W)

    # range_hi over the switch and up from the pfet's gate, range_lo under it
    x_gate, y_gate = pfet["gates"]["range_hi"][0]
    vertical("met2", x_gate, y_gate - 200, y_range_bus, BUS_W)
    xs = [c[0] for c in switch["gates"]["range_hi"]] + [x_gate]
    horizontal("met2", min(xs) - 180, max(xs) + 180, y_range_bus, BUS_W)
    xs = [c[0] for c in switch["gates"][range_lo]]
    horizontal("met2", min(xs) - 180, max(xs) + 180, y_range_lo_bus, BUS_W)
    x = fx(X_RANGE)
    via2(x, y_range_bus)
    via2(x, y_range)
    vertical("met3", x, y_range, y_range_bus, 400)
    x_range.append(x)

    # jumpers from the tracks to the buses and bridges
    x_near, x_mid, x_far = fx(X_GATES + 900), fx(X_GATES + 1600), fx(X_GATES + 2300)
    jumpers = [(range_lo, x_mid, y_range_lo_bus, tracks[range_lo]),
               (nets["vcnl1"], x_near, y_vcn, tracks[nets["vcnl1"]]),
               ("vcn", x_far, Y_VCN_BRIDGE, tracks["vcn"]),
               (nets["vcpl1"], x_near, tracks[nets["vcpl1"]], y_vcp),
               ("vcp", x_far, tracks["vcp"], Y_VCP_BRIDGE)]
    for net, x, y1, y2 in jumpers:
        via2(x, y1)
        via2(x, y2)
        vertical("met3", x, y1, y2, 400)
    return {"near": x_near, "far": x_far}


reach1, reach2 = gate_switches(1), gate_switches(2)

# leg gate buses, from the legs (and the replica) out to the switch jumpers
for legs, extra, reach, cell in ((legs1, [], reach1, 1), (legs2, [replica], reach2, 2)):
    for net, y in ((f"vcpl{cell}", y_vcp), (f"vcnl{cell}", y_vcn)):
        xs = [c[0] for part in [legs] + extra for c in part["gates"][net]] + [reach["near"]]
        horizontal("met2", min(xs) - 180, max(xs) + 180, y, BUS_W)

# vcp and vcn bridges over the legs, from the tails' buses out to both switch islands
for net, y_bus, y_bridge in (("vcp", y_vcp, Y_VCP_BRIDGE), ("vcn", y_vcn, Y_VCN_BRIDGE)):
    xs = sorted(c[0] for part in (tail1, tail2) for c in part["gates"][net])
    for x in (xs[0], xs[-1]):
        vertical("met2", x, y_bridge, y_bus, BUS_W)
    horizontal("met2", reach1["far"] - 185, xs[0] + 150, y_bridge, BUS_W)
    horizontal("met2", xs[-1] - 150, reach2["far"] + 185, y_bridge, BUS_W)

# range_hi, from the pin under the vss rail up to both switch islands
horizontal("met3", 0, max(x_range) + 200, y_range, 400)
label("range_hi", "met3", 0, y_range - 200, 500, y_range + 200)

# Gilbert quads
# Units run a_p a_n | b_p b_n b_n b_p | a_n a_p, one diffusion for each source net. The
# p devices' gates are contacted above the row, the n devices' below.
QUAD_TRACKS = (5000, 3700, 2300, 1000)      # sa, p-side drain, n-side drain, sb
QUAD_WIDTH = (2 * (2 * SD + PAIR_L) + 2 * (4 * PAIR_L + 5 * SD) + 8 * PAIR_L + 9 * SD
              + 4 * 400)
y_top_bus, y_bot_bus = YB_QUAD + PAIR_FINGER + 335, YB_QUAD - 335


def quad(x, gp, gn, dp, dn, sa, sb, flip, lvt):
    a_p, a_n = (gp, "top", dn), (gn, "bot", dp)
    b_p, b_n = (gp, "top", dp), (gn, "bot", dn)
    parts = [units(sa, [a_p, a_n]), units(sb, [b_p, b_n, b_n, b_p]), units(sa, [a_n, a_p])]
    if flip:
        parts = [mirrored(*part) for part in reversed(parts)]
    tracks = dict(zip((sa, dp, dn, sb), (YB_QUAD + t for t in QUAD_TRACKS)))
    dummy = (["vss", "vss"], [Finger("vss", "bot", "tie")])
    built = []
    for regions, fingers in [dummy] + parts + [dummy]:
        if fingers is dummy[1]:
            options = {"run_to": {0: [T1 + 200], 1: [T1 + 200]}}
        else:
            options = {"tracks": tracks}
        built.append(island(x, YB_QUAD, PAIR_FINGER, PAIR_L, regions, fingers, **options))
        x = built[-1]["x2"] + 400
    x1, x2 = built[0]["x1"], built[-1]["x2"]
    for y in tracks.values():
        horizontal("met2", x1, x2, y, 500)
    if lvt:
        rect("lvtn", x1 - 180, YB_QUAD - 180, x2 + 180, YB_QUAD + PAIR_FINGER + 180)
    gates = {net: sorted(c[0] for part in built for c in part["gates"].get(net, []))
             for net in (gp, gn)}
    return {"x1": x1, "x2": x2, "gates": gates, "tracks": tracks}


quad1_x = X0 + HALF // 2 - QUAD_WIDTH // 2
quad1 = quad(quad1_x, "inp", "inn", "mp", "mn", "sa1", "sb1", False, True)
quad2 = quad(flip_x(quad1_x + QUAD_WIDTH), "mp", "mn", "outp", "outn", "sa2", "sb2", True, False)

# inputs and outputs
for net, y in (("inp", y_top_bus), ("inn", y_bot_bus)):
    horizontal("met2", 0, quad1["gates"][net][-1] + 180, y, BUS_W)
    label(net, "met2", 0, y - 150, 500, y + 150)
for net in ("outp", "outn"):
    y = quad2["tracks"][net]
    horizontal("met2", quad2["x2"], EDGE, y, 500)
    label(net, "met2", EDGE - 500, y - 250, EDGE, y + 250, "right")

# mp and mn to the second quad
x_jog = quad1["x2"] + 2300
for net, y_bus in (("mp", y_top_bus), ("mn", y_bot_bus)):
    y_track = quad1["tracks"][net]
    horizontal("met2", quad1["x2"], x_jog + 185, y_track, 500)
    via2(x_jog, y_track)
    vertical("met3", x_jog, y_track, y_bus, 400)
    via2(x_jog, y_bus)
    horizontal("met2", x_jog - 185, quad2["gates"][net][-1] + 180, y_bus, BUS_W)

# tail currents up to the quads
for tracks, net, x in ((quad1["tracks"], "sa1", quad1["x1"] + 850),
                       (quad1["tracks"], "sb1", quad1["x2"] - 850),
                       (quad2["tracks"], "sa2", quad2["x2"] - 850),
                       (quad2["tracks"], "sb2", quad2["x1"] + 850)):
    y_tail = tail_y[net[:2]]
    via2(x, tracks[net], 2)
    via2(x, y_tail, 2)
    vertical("met3", x, tracks[net], y_tail, 800)

# loads
pair1 = X0 + HALF // 2 - 1000
heads1, y_poly_top = load_pair(pair1, T2 + TAP_H, ["mp", "mn"])
heads2, _ = load_pair(flip_x(pair1), T2 + TAP_H, ["outn", "outp"])
# Short loads would bring the rail within a spacing of the n-tap rail, so keep 1 um clear.
Y_VDD = max(y_poly_top + 480, Y_NTAP + TAP_H + 1100, Y_NTAP_BLEED + TAP_H + 1100)
Y_TOP = Y_VDD + 1200
rect("met1", 0, Y_VDD, EDGE, Y_TOP)
label("vdd", "met1", 0, Y_VDD, 1000, Y_TOP)
for heads, nets, tracks in ((heads1, ("mp", "mn"), quad1["tracks"]),
                            (heads2, ("outn", "outp"), quad2["tracks"])):
    for (x, y), net in zip(heads, nets):
        for dx in (-300, 300):
            for dy in (-300, 300):
                via1(x + dx, y + dy)
        rect("met2", x - 500, y - 500, x + 500, y + 500)
        via2(x, y, 2)
        via2(x, tracks[net], 2)
        vertical("met3", x, y, tracks[net], 800)
        rect("met1", x - 1405, y_poly_top - HEAD - 25, x + 1405, Y_VDD + 400)

# NEG
# The NEG and level shifter devices are top aligned at Y_DEV, with the vx bus below
# them and the vy bus above.
y_vx, y_vy = YB_TOP - 335, Y_DEV + 335
x = X_DIODES - 400 - 2 * SD - MIRROR_L - 800 - 2 * SD - M2_L - 600 - 2 * SD - M1_L
m1 = island(x, Y_DEV - M1_W, M1_W, M1_L, ["vss", "vx"], [Finger("vneg", "top", "own")],
            run_to={0: [T2 + 200], 1: [y_vx]}, tracks={"vx": y_vx})
m2 = island(m1["x2"] + 600, Y_DEV - M2_W, M2_W, M2_L, ["vx", "vy"],
            [Finger("vctrl", "top", 0)], run_to={0: [y_vx], 1: [y_vy]},
            tracks={"vx": y_vx, "vy": y_vy})
rect("lvtn", m2["x1"] - 180, m2["yb"] - 180, m2["x2"] + 180, m2["yt"] + 180)
for part, net in ((m1, "vneg"), (m2, "vctrl")):
    x, y = part["gates"][net][0]
    via2(x, y)
    vertical("met3", x, y, Y_TOP, 400)
    label(net, "met3", x - 200, Y_TOP - 500, x + 200, Y_TOP, "top")

# level shifter pfets
ntap = [Y_NTAP + 200]
dummy = (["vdd", "vdd"], [Finger("vdd", "top", "tie")])
pfets = [island(m2["x2"] + 800, Y_DEV - MIRROR_W, MIRROR_W, MIRROR_L, *dummy, kind="p",
                run_to={0: ntap, 1: ntap})]
mirror = island(X_DIODES, Y_DEV - MIRROR_W, MIRROR_W, MIRROR_L, ["vcp", "vdd", "vcn"],
                [Finger("vx", "bot", "own", bar_ref=YB_TOP), Finger("vy", "top", "own")],
                kind="p", run_to={1: ntap})
m3 = island(mirror["x2"] + 400, Y_DEV - M3_W, M3_W, M3_L, ["vdd", "vy"],
            [Finger("vy", "top", 1)], kind="p", run_to={0: ntap, 1: [y_vy]})
pfets += [mirror, m3]
pfets.append(island(m3["x2"] + 400, Y_DEV - MIRROR_W, MIRROR_W, MIRROR_L, *dummy, kind="p",
                    run_to={0: ntap, 1: ntap}))
pfet_x1, pfet_x2 = pfets[0]["x1"], pfets[-1]["x2"]
tap_strip(pfet_x1, pfet_x2, Y_NTAP, kind="n")
rect("nwell", pfet_x1 - 180, Y_DEV - MIRROR_W - 180, pfet_x2 + 180, Y_NTAP + TAP_H + 180)
for x in pfets[0]["centers"] + pfets[-1]["centers"] + [mirror["centers"][1], m3["centers"][0]]:
    rect("met1", x - 500, Y_NTAP, x + 500, Y_VDD + 400)

horizontal("met2", m1["centers"][1] - 180, mirror["gates"]["vx"][0][0] + 180, y_vx, BUS_W)
horizontal("met2", m2["centers"][1] - 180, m3["gates"]["vy"][0][0] + 180, y_vy, BUS_W)

# level shifter currents to the tail row
for x, y_bus in ((mirror["centers"][0], y_vcp), (mirror["centers"][2], y_vcn)):
    stack(x, Y_DEV - MIRROR_W // 2)
    via2(x, y_bus)
    vertical("met3", x, Y_DEV - MIRROR_W // 2, y_bus, 400)


# output bleed
# Right of the second cell's loads: the two outputs' units run PNNPPNNPPNNP between dummies, with
# the diode beside them under the same n-tap, and every gate is contacted below on the vbl bus.
ring_edge = flip_x(pair1) + LOAD_W // 2 + (LOAD_W + 1000) // 2 + 480 + 415
bp, bn = ("vbl", "bot", "outp"), ("vbl", "bot", "outn")
regions, fingers = units("vdd", [bp, bn, bn, bp, bp, bn, bn, bp, bp, bn, bn, bp])
tie = Finger("vdd", "top", "tie")
regions = ["vdd"] + regions + ["vdd"]
fingers = [tie] + [Finger(f.gate, f.side, f.contact + 1) for f in fingers] + [tie]
ntap_bleed = [Y_NTAP_BLEED + 200]
y_vbl = YB_TOP - 335
bleed_tracks = {"outp": YB_TOP + 1500, "outn": YB_TOP + 3500}
bleed = island(ring_edge + 1200, YB_TOP, BLEED_W, BLEED_L, regions, fingers, kind="p",
               tracks=bleed_tracks,
               run_to={i: ntap_bleed for i, net in enumerate(regions) if net == "vdd"})
bleed_diode = island(bleed["x2"] + 400, YB_TOP, BLEED_DIODE_W, BLEED_L, ["vdd", "vbl", "vdd"],
                     [Finger("vbl", "bot", 1), Finger("vbl", "bot", 1)], kind="p",
                     run_to={0: ntap_bleed, 1: [y_vbl], 2: ntap_bleed})
tap_strip(bleed["x1"], bleed_diode["x2"], Y_NTAP_BLEED, kind="n")
rect("nwell", bleed["x1"] - 180, YB_TOP - 180, bleed_diode["x2"] + 180, Y_NTAP_BLEED + TAP_H + 180)
rect("met1", bleed["x1"], Y_NTAP_BLEED, bleed_diode["x2"], Y_VDD + 400)
for net, y in bleed_tracks.items():
    horizontal("met2", bleed["x1"], bleed["x2"], y, BUS_W)

# vbl from the replica, and both outputs down to their tracks
x_replica = (replica["x1"] + replica["x2"]) // 2
xs = [c[0] for part in (bleed, bleed_diode) for c in part["gates"]["vbl"]] + [x_replica]
horizontal("met2", min(xs) - 180, max(xs) + 180, y_vbl, BUS_W)
via2(x_replica, Y_VBL_TRACK)
via2(x_replica, y_vbl)
vertical("met3", x_replica, Y_VBL_TRACK, y_vbl, 400)
for net, x in (("outp", bleed["x1"] + 2000), ("outn", bleed["x1"] + 3000)):
    via2(x, bleed_tracks[net])
    via2(x, quad2["tracks"][net])
    vertical("met3", x, quad2["tracks"][net], bleed_tracks[net], 400)

# vdd down to the range inverters' n-taps
for x, y in drops:
    stack(x, y)
    stack(x, Y_VDD + 600)
    vertical("met3", x, y, Y_VDD + 600, 400)


def write(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vga")
    for name, region in shapes.items():
        if name in ("nsdm", "psdm", "npc", "lvtn", "nwell", "rpm"):
            # close gaps under the minimum spacing of implants and wells
            region = region.sized(190).sized(-190)
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    for net, layer, box, edge in ports:
        pin, text = PINS[layer]
        top.shapes(layout.layer(*pin)).insert(box)
        rotation = db.Trans.R90 if edge == "top" else db.Trans.R0
        name = db.Text(net, db.Trans(rotation, box.center().x, box.center().y))
        if edge != "left":
            name.halign = db.HAlign.HAlignRight
        top.shapes(layout.layer(*text)).insert(name)
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vga.gds")
