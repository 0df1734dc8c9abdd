import sys

from kit import new_cell, pya, save

gds_path, png_path = sys.argv[1], sys.argv[2]
layout, top, layer = new_cell("buffer_core")


def um(value):
    return int(round(value * 1000))


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


# devices: name, width, length, fingers, drain, gate, source
# pmos bulks are vdda and nmos bulks vss, as in the schematic
PMOS = {
    "xdiode_tail": (5, 2, 1, "ptail", "ptail", "vdda"),
    "xfeed_ncas": (2.5, 2, 1, "ncas", "ptail", "vdda"),
    "xfeed_switch": (2.5, 2, 1, "swref", "ptail", "vdda"),
    "xfeed_nab": (5, 2, 1, "nab", "ptail", "vdda"),
    "xdiode_source": (2, 2, 1, "psrc", "psrc", "vdda"),
    "xdiode_pcas": (0.5, 5, 1, "pcas", "pcas", "vdda"),
    "xpab_upper": (1, 0.5, 1, "pabm", "pabm", "vdda"),
    "xpab_lower": (6.4, 0.5, 1, "pab", "pab", "pabm"),
    "xsource1": (16, 2, 8, "top1", "psrc", "vdda"),
    "xsource2": (16, 2, 8, "top2", "psrc", "vdda"),
    "xcascode_p1": (14, 0.5, 2, "gp", "pcas", "top1"),
    "xcascode_p2": (14, 0.5, 2, "mid2", "pcas", "top2"),
    "xtail": (40, 2, 8, "psource", "ptail", "vdda"),
    "xswitch_left": (60, 0.5, 5, "nswitch", "swref", "psource"),
    "xswitch_right": (60, 0.5, 5, "nswitch", "swref", "psource"),
    "xfloat_p": (5, 0.5, 1, "mid2", "pab", "mirror"),
    "xab_p": (20, 0.5, 2, "gp", "pab", "gn"),
    "xout_p": (10, 0.5, 2, "out", "gp", "vdda"),
    "xzero_p": (2, 1.75, 1, "comp_p", "vss", "gp"),
}
for unit in range(5):
    PMOS[f"xinp_p{unit}"] = (24, 0.5, 2, "bot1", "inp", "psource")
    PMOS[f"xinn_p{unit}"] = (24, 0.5, 2, "bot2", "inn", "psource")

NMOS = {
    "xref": (8, 4, 2, "ib", "ib", "vss"),
    "xsink_tail": (4, 4, 1, "ptail", "ib", "vss"),
    "xsink_source": (4, 4, 1, "psrc", "ib", "vss"),
    "xsink_pcas": (2, 4, 1, "pcas", "ib", "vss"),
    "xsink_pab": (4, 4, 1, "pab", "ib", "vss"),
    "xdiode_ncas": (0.5, 24, 1, "ncas", "ncas", "vss"),
    "xswitch_upper": (3, 2, 1, "swref", "swref", "swmid"),
    "xswitch_lower": (3, 2, 1, "swmid", "swmid", "vss"),
    "xnab_upper": (6.4, 0.5, 1, "nab", "nab", "nabm"),
    "xnab_lower": (1, 1, 1, "nabm", "nabm", "vss"),
    "xmirror1": (4, 1.6, 2, "bot1", "mirror", "vss"),
    "xmirror2": (4, 1.6, 2, "bot2", "mirror", "vss"),
    "xcascode_n1": (10, 1, 2, "gn", "ncas", "bot1"),
    "xcascode_n2": (10, 1, 2, "mirror", "ncas", "bot2"),
    "xdummy_left": (10, 1, 1, "vss", "vss", "vss"),
    "xinp_n0": (20, 1, 2, "top1", "inp", "nsource"),
    "xinn_n0": (20, 1, 2, "top2", "inn", "nsource"),
    "xinp_n1": (20, 1, 2, "top1", "inp", "nsource"),
    "xinn_n1": (20, 1, 2, "top2", "inn", "nsource"),
    "xdummy_right": (10, 1, 1, "vss", "vss", "vss"),
    "xswitch_diode": (20, 2, 10, "nswitch", "nswitch", "vss"),
    "xtail_n": (20, 2, 10, "nsource", "nswitch", "vss"),
    "xfloat_n": (5, 0.5, 1, "mid2", "nab", "mirror"),
    "xab_n": (20, 0.5, 2, "gp", "nab", "gn"),
    "xout_n": (10, 1, 2, "out", "gn", "vss"),
    "xzero_n": (1, 3.5, 1, "comp_n", "vdda", "gn"),
}

# groups, left to right, each inside its own guard ring; ring left edges in um
PAIR_P = ["xswitch_left"] + [f"xin{side}_p{unit}" for unit in range(5) for side in "pn"] + ["xswitch_right"]
PAIR_N = ["xdummy_left", "xinp_n0", "xinn_n0", "xinp_n1", "xinn_n1", "xdummy_right"]
P_GROUPS = [
    (0, ["xdiode_tail", "xfeed_ncas", "xfeed_switch", "xfeed_nab", "xdiode_source", "xdiode_pcas",
         "xpab_upper", "xpab_lower"]),
    (40, ["xsource1", "xsource2", "xcascode_p1", "xcascode_p2"]),
    (100, ["xtail"] + PAIR_P),
    (169, ["xfloat_p", "xab_p"]),
    (181, ["xout_p", "xzero_p"]),
]
N_GROUPS = [
    (0, ["xref", "xsink_tail", "xsink_source", "xsink_pcas", "xsink_pab", "xswitch_upper",
         "xswitch_lower", "xnab_upper", "xnab_lower", "xdiode_ncas"]),
    (77, ["xmirror1", "xmirror2", "xcascode_n1", "xcascode_n2"]),
    (102, ["xswitch_diode"] + PAIR_N + ["xtail_n"]),
    (180, ["xfloat_n", "xab_n"]),
    (191.5, ["xout_n", "xzero_n"]),
]

# horizontal metal3 tracks of each channel, bottom up, 0.7 um pitch
TRACKS = {
    "n_gate": ["vdda", "vss", "ib", "nswitch", "ncas", "mirror", "nab", "gn", "inn", "inp"],
    "n_drain": ["vss", "ib", "ptail", "psrc", "pcas", "pab", "ncas", "swref", "swmid", "nab", "nabm",
                "nswitch", "nsource", "top1", "top2", "bot1", "bot2", "mirror", "gn", "gp", "mid2",
                "comp_n", "out"],
    "p_drain": ["out", "comp_p", "mid2", "mirror", "gp", "gn", "bot1", "bot2", "top1", "top2",
                "psource", "nswitch", "nab", "swref", "ncas", "pab", "pabm", "pcas", "psrc", "ptail", "vdda"],
    "p_gate": ["inp", "inn", "swref", "gp", "pab", "pcas", "psrc", "ptail", "vss"],
}
PITCH = 0.7
GAP = 1.0
CLEARANCE = 1.1
TAP_WIDTH = {"p": 1.0, "n": 0.78}

# pcells, one variant at a time
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def mos(kind, width, length, fingers):
    cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    strips = sorted(pya.Region(cell.begin_shapes_rec(layer["Metal1"])).merged().each(), key=lambda p: p.bbox().left)
    gates = sorted(pya.Region(cell.begin_shapes_rec(layer["GatPoly"])).merged().each(), key=lambda p: p.bbox().left)
    active = pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox()
    assert len(strips) == fingers + 1 and len(gates) == fingers
    return cell, [p.bbox() for p in strips], [p.bbox() for p in gates], active


# metal2 stubs of each channel as x, start and net
stubs = {channel: [] for channel in TRACKS}
extents = {"p": [], "n": []}


# base is the active bottom of a pmos and the active top of an nmos
def place(name, kind, x, base):
    width, length, fingers, drain, gate, source = (PMOS if kind == "p" else NMOS)[name]
    cell, strips, gates, active = mos(kind, width, length, fingers)
    finger = active.height()
    y = base if kind == "p" else base - finger
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
    sign = 1 if kind == "p" else -1
    edge = y + finger if kind == "p" else y
    pad = y if kind == "p" else y + finger - 300
    channel = "p_drain" if kind == "p" else "n_drain"

    # source and drain strips down (pmos) or up (nmos) to their tracks
    for index, strip in enumerate(strips):
        xs = x + strip.center().x
        box("Metal1", xs - 150, pad, xs + 150, pad + 300)
        square("Via1", xs, pad + 150, 95)
        stubs[channel].append((xs, pad + (300 if kind == "p" else 0), drain if index % 2 else source))

    # gate bar over the finger ends
    left, right = x + gates[0].left, x + gates[-1].right
    box("GatPoly", left, edge + sign * 180, right, edge + sign * 640)
    contacts = [x + g.center().x for g in gates]
    for xc in contacts:
        square("Cont", xc, edge + sign * 410, 80)
    bar_left, bar_right = contacts[0] - 180, contacts[-1] + 180
    if gate == drain:
        for index, strip in enumerate(strips):
            if index % 2:
                box("Metal1", x + strip.left, edge, x + strip.right, edge + sign * 260)
                bar_left = min(bar_left, x + strip.left)
                bar_right = max(bar_right, x + strip.right)
    box("Metal1", bar_left, edge + sign * 260, bar_right, edge + sign * 560)
    if gate != drain:
        square("Via1", contacts[0], edge + sign * 410, 95)
        stubs["p_gate" if kind == "p" else "n_gate"].append((contacts[0], edge + sign * 260, gate))
    extents[kind].append(pya.Box(x, min(y, edge + sign * 640), x + active.width(), max(y + finger, edge + sign * 640)))
    return active.width()


def ring(kind, left, bottom, right, top_edge):
    name, width = ("ntap1", TAP_WIDTH["p"]) if kind == "p" else ("ptap1", TAP_WIDTH["n"])
    w = um(width)
    x0, y0, x1, y1 = left - w, bottom - w, right + w, top_edge + w
    along = f"{(x1 - x0) / 1000:g}u"
    side = f"{(y1 - y0 - 2 * w) / 1000:g}u"
    bar = pcell(name, w=f"{width:g}u", l=along)
    post = pcell(name, w=f"{width:g}u", l=side)
    top.insert(pya.CellInstArray(bar.cell_index(), pya.Trans(pya.Trans.R90, x1, y0)))
    top.insert(pya.CellInstArray(bar.cell_index(), pya.Trans(pya.Trans.R90, x1, y1 - w)))
    top.insert(pya.CellInstArray(post.cell_index(), pya.Trans(x0, y0 + w)))
    top.insert(pya.CellInstArray(post.cell_index(), pya.Trans(x1 - w, y0 + w)))

    # metal1 frame so the four bars are one net on metal too
    inset = 140 if kind == "n" else 80
    box("Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + w - inset)
    box("Metal1", x0 + inset, y1 - w + inset, x1 - inset, y1 - inset)
    box("Metal1", x0 + inset, y0 + inset, x0 + w - inset, y1 - inset)
    box("Metal1", x1 - w + inset, y0 + inset, x1 - inset, y1 - inset)

    # tie to the supply track from the corner next to the channel
    xt = x0 + w // 2
    if kind == "p":
        square("Via1", xt, y0 + w // 2, 95)
        stubs["p_drain"].append((xt, y0 + w // 2 + 150, "vdda"))
    else:
        square("Via1", xt, y1 - w // 2, 95)
        stubs["n_drain"].append((xt, y1 - w // 2 - 150, "vss"))
    return pya.Box(x0, y0, x1, y1)


def track_y(channel, net):
    return origin[channel] + um(0.15 + PITCH * TRACKS[channel].index(net))


def channel_top(channel):
    return origin[channel] + um(PITCH * len(TRACKS[channel]) - PITCH + 0.3)


def row_height(kind):
    tallest = 0
    for _, names in (P_GROUPS if kind == "p" else N_GROUPS):
        for name in names:
            width, length, fingers = (PMOS if kind == "p" else NMOS)[name][:3]
            tallest = max(tallest, um(width / fingers))
    return tallest + 640


# vertical floorplan, bottom up: nmos gate tracks, nmos row, nmos drain tracks, pmos drain tracks,
# pmos row, pmos gate tracks
origin = {"n_gate": um(1.0)}
ring_n_bottom = channel_top("n_gate") + um(1.0)
inner_n_bottom = ring_n_bottom + um(TAP_WIDTH["n"])
top_n = inner_n_bottom + um(CLEARANCE) + row_height("n")
inner_n_top = top_n + um(CLEARANCE)
origin["n_drain"] = inner_n_top + um(TAP_WIDTH["n"] + 1.0)
origin["p_drain"] = channel_top("n_drain") + um(1.0)
ring_p_bottom = channel_top("p_drain") + um(1.0)
inner_p_bottom = ring_p_bottom + um(TAP_WIDTH["p"])
base_p = inner_p_bottom + um(CLEARANCE)
inner_p_top = base_p + row_height("p") + um(CLEARANCE)
origin["p_gate"] = inner_p_top + um(TAP_WIDTH["p"] + 1.0)

# rows of grouped devices inside guard rings, with thick oxide and the n-well over each group
rings = []
for kind, groups, base, inner in (("p", P_GROUPS, base_p, (inner_p_bottom, inner_p_top)),
                                  ("n", N_GROUPS, top_n, (inner_n_bottom, inner_n_top))):
    for start, names in groups:
        x = um(start + TAP_WIDTH[kind] + CLEARANCE)
        first = len(extents[kind])
        for name in names:
            x += place(name, kind, x, base) + um(GAP)
        group = pya.Box()
        for extent in extents[kind][first:]:
            group += extent
        box("ThickGateOx", group.left - 700, group.bottom - 700, group.right + 700, group.top + 700)
        outer = ring(kind, group.left - um(CLEARANCE), inner[0], group.right + um(CLEARANCE), inner[1])
        if kind == "p":
            box("NWell", outer.left - 240, outer.bottom - 240, outer.right + 240, outer.top + 240)
        rings.append((kind, start, outer))

# miller capacitors at the output side, each with its top plate taken out on topmetal1 to the left
CAPACITORS = [("xmiller_p", "comp_p", "out", 0.0), ("xmiller_n", "comp_n", "out", 3.0)]
right_edge = max(outer.right for _, _, outer in rings)
cap_size = 18.2
cap = pcell("cmim", w=f"{cap_size:g}u", l=f"{cap_size:g}u")
risers = []
for name, plate, bottom_plate, offset in CAPACITORS:
    xc = right_edge + um(4.0 + offset)
    upper = name == "xmiller_p"
    yc = ring_p_bottom if upper else inner_n_top + um(TAP_WIDTH["n"]) - um(cap_size)
    top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(xc, yc)))
    ym = yc + um(2.0) if upper else yc + um(cap_size - 2.0)
    yb = yc + um(0.5) if upper else yc + um(cap_size - 0.5)
    xt = xc - um(1.29)
    box("TopMetal1", xc - um(2.0), ym - um(0.82), xc + um(1.0), ym + um(0.82))
    square("TopVia1", xt, ym, 210)
    square("Metal5", xt, ym, 310)
    square("Via4", xt, ym, 95)
    square("Via4", xc - 300, yb, 95)
    risers.append((plate, xt, ym))
    risers.append((bottom_plate, xc - 300, yb))

# metal4 risers join the tracks of one net across channels; x picked near the net's stubs
channels_of = {}
for channel, nets in TRACKS.items():
    for net in nets:
        channels_of.setdefault(net, []).append(channel)
taken = [x for _, x, _ in risers]
for net, channels in channels_of.items():
    if len(channels) < 2:
        continue
    xs = sorted(x for channel in channels for x, _, n in stubs[channel] if n == net)
    x = (xs[len(xs) // 2] // 50) * 50
    step = 0
    while any(abs(x - other) < um(PITCH) for other in taken):
        step += 1
        x += um(PITCH) * step * (1 if step % 2 else -1)
    taken.append(x)
    risers.append((net, x, None))

# tracks, stubs and vias
for channel, nets in TRACKS.items():
    for net in nets:
        y = track_y(channel, net)
        ends = [x for x, _, n in stubs[channel] if n == net] + [x for n, x, _ in risers if n == net]
        assert ends, (channel, net)
        # a lone stub still gets 0.9 um of track, above the metal3 minimum area
        box("Metal3", min(ends) - 150, y - 150, max(max(ends), min(ends) + 600) + 150, y + 150)
    for x, y_from, net in stubs[channel]:
        assert net in nets, (channel, net)
        y = track_y(channel, net)
        box("Metal2", x - 150, y_from, x + 150, y - 150 if y_from > y else y + 150)
        square("Via2", x, y, 95)
for net, x, y_pin in risers:
    ys = [track_y(channel, net) for channel in channels_of.get(net, [])]
    for y in ys:
        square("Via3", x, y, 95)
    if y_pin is not None:
        ys.append(y_pin)
    box("Metal4", x - 150, min(ys) - 150, x + 150, max(ys) + 150)

# port labels on their tracks
for net, channel in (("inp", "p_gate"), ("inn", "p_gate"), ("out", "p_drain"), ("ib", "n_gate"),
                     ("vdda", "p_drain"), ("vss", "n_drain")):
    x = min(x for x, _, n in stubs[channel] if n == net)
    top.shapes(layer["Metal3.text"]).insert(pya.Text(net, pya.Trans(x, track_y(channel, net))))

save(layout, gds_path, png_path, 720, 320)
