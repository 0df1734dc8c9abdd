import sys

from kit import new_cell, pya, save

gds_path, png_path = sys.argv[1], sys.argv[2]
layout, top, layer = new_cell("amplifier_loop")
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))


def place(cell_name, params, x, y):
    cell = layout.create_cell(cell_name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def stack(x, y, lower, upper):
    for level in range(lower, upper + 1):
        if level == 6:
            square("TopMetal1", x, y, 0.85)
        elif level == 5 and upper == 6:
            square("Metal5", x, y, 0.35)
        else:
            square(METALS[level - 1], x, y, 0.22)
    for level in range(lower, upper):
        square(CUTS[level - 1], x, y, 0.21 if level == 5 else 0.095)


# vertical lines: net -> [metal, x, lowest y, highest y]
verticals = {}


def reach(net, y):
    line = verticals[net]
    line[2], line[3] = min(line[2], y), max(line[3], y)


def draw(nets):
    for net in nets:
        metal, x, low, high = verticals.pop(net)
        half = 0.25 if metal == "Metal4" else 0.2
        box(metal, x - half, low - 0.2, x + half, high + 0.2)


def rail(net, x0, x1, y):
    metal, x, _, _ = verticals[net]
    box("Metal2", min(x0, x) - 0.15, y - 0.15, max(x1, x) + 0.2, y + 0.15)
    stack(x, y, 2, 3 if metal == "Metal3" else 4)
    reach(net, y)


def mos(kind, x, y, width, length, fingers, source, drain, gate):
    place("nmosHV" if kind == "n" else "pmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
    finger = width / fingers
    pitch = length + 0.38
    heights = {source: finger + 0.45 if drain != source else finger + 1.05, drain: finger + 1.05}
    for net in dict.fromkeys([source, drain]):
        strips = [x + 0.15 + strip * pitch for strip in range(fingers + 1) if (source, drain)[strip % 2] == net]
        for centre in strips:
            box("Metal1", centre - 0.105, y + finger - 0.2, centre + 0.105, y + heights[net] + 0.145)
            square("Via1", centre, y + heights[net], 0.095)
        rail(net, min(strips), max(strips), y + heights[net])

    # gate contact under the first finger
    box("GatPoly", x + 0.34, y - 0.53, x + 0.34 + (fingers - 1) * pitch + length, y - 0.18)
    centre = x + 0.34 + length / 2
    square("Cont", centre, y - 0.38, 0.08)
    box("Metal1", centre - 0.13, y - 0.85, centre + 0.13, y - 0.25)
    square("Via1", centre, y - 0.685, 0.095)
    rail(gate, centre, centre, y - 0.685)
    return y + finger + 2.8


def tap(kind, x, y, length, net):
    height = 0.78 if kind == "ptap1" else 1.0
    place(kind, {"w": f"{length}u", "l": f"{height}u"}, x, y)
    for step in range(3):
        square("Via1", x + 0.5 + step * 0.6, y + height / 2, 0.095)
    rail(net, x + 0.4, x + 1.8, y + height / 2)
    return y + height + 1.6


# capacitor array
# columns 1 to 8 and rows 1 to 4 hold the half units, the rest is the dummy ring; row 1 is at the bottom
PITCH_X, PITCH_Y = 6.0, 9.2
PATTERN = ["I3I1DI3I", "II2II3II", "II3II2II", "I3ID1I3I"]
GROUP = {"I": "in", "1": "plate1", "2": "plate2", "3": "plate3", "D": "vss"}
TRACKS = {0: ["plate1", "plate3", "in"], 1: ["plate2", "plate3", "in"],
          3: ["in", "plate3", "plate2"], 4: ["in", "plate3", "plate1"]}
CHANNEL = {1: 0, 2: 1, 3: 3, 4: 4}


def outward(name, x, y, step, near, far, half):
    if step[0]:
        box(name, x + step[0] * near, y - half, x + step[0] * far, y + half)
    else:
        box(name, x - half, y + step[1] * near, x + half, y + step[1] * far)


def track(channel, net):
    return channel * PITCH_Y + 5.5 + 1.1 * TRACKS[channel].index(net)


verticals.update({
    "in": ["Metal4", 61.0, 99, -99], "plate1": ["Metal4", 62.0, 99, -99],
    "plate2": ["Metal4", 63.0, 99, -99], "plate3": ["Metal4", 64.0, 99, -99],
})

for column in range(10):
    for row in range(6):
        x, y = column * PITCH_X, row * PITCH_Y
        place("cmim", {"w": "4u", "l": "4u"}, x, y)
        if 1 <= column <= 8 and 1 <= row <= 4:
            net = GROUP[PATTERN[row - 1][column - 1]]
            channel = CHANNEL[row]
            below = channel < row
            plate_via = y - 0.4 if below else y + 4.4
            if net == "vss":
                target = y - PITCH_Y + 4.4 if below else y + PITCH_Y - 0.4
            else:
                target = track(channel, net)
            box("Metal4", x + 1.78, min(plate_via, target) - 0.22, x + 2.22, max(plate_via, target) + 0.22)
            square("Via4", x + 2, plate_via, 0.095)
            square("Via4", x + 2, target, 0.095)
            continue

        # ring units join their own plates to the vss ring on the outer side
        if row == 0 or row == 5:
            step = (0, -1) if row == 0 else (0, 1)
        else:
            step = (-1, 0) if column == 0 else (1, 0)
        outward("Metal5", x + 2, y + 2, step, 2.0, 3.81, 1.0)
        square("TopVia1", x + 2 + step[0] * 3.4, y + 2 + step[1] * 3.4, 0.21)
        outward("TopMetal1", x + 2, y + 2, step, 1.0, 4.1, 0.85)

# trunks of the bottom plates in the channels, out to the right
for channel, nets in TRACKS.items():
    for net in nets:
        y = track(channel, net)
        box("Metal5", 5.2, y - 0.3, verticals[net][1] + 0.3, y + 0.3)
        square("Via4", verticals[net][1], y, 0.095)
        reach(net, y)

# vss ring of dummy top plates
box("TopMetal1", 0.11, 0.11, 57.89, 3.89)
box("TopMetal1", 0.11, 46.11, 57.89, 49.89)
box("TopMetal1", 0.11, 0.11, 3.89, 49.89)
box("TopMetal1", 54.11, 0.11, 57.89, 49.89)
box("TopMetal1", 30.11, 3.0, 33.89, 10.0)
box("TopMetal1", 24.11, 40.0, 27.89, 47.0)

# node x on one plane over the array, clear of the inner dummies; the channels that carry
# trunks are bridged over three columns only, to keep the feedback plates off x
plane = pya.Region(pya.Box(6110, 9310, 51890, 13090))
plane += pya.Region(pya.Box(6110, 18510, 51890, 31490))
plane += pya.Region(pya.Box(6110, 36910, 51890, 40690))
for column in [2, 4, 7]:
    plane += pya.Region(pya.Box(column * 6000 + 110, 13000, column * 6000 + 3890, 18600))
    plane += pya.Region(pya.Box((9 - column) * 6000 + 110, 31400, (9 - column) * 6000 + 3890, 37000))
plane -= pya.Region(pya.Box(28470, 9000, 35530, 14730))
plane -= pya.Region(pya.Box(22470, 35270, 29530, 41000))
top.shapes(layer["TopMetal1"]).insert(plane)

# x leaves the array in the middle channel, towards the inverter
box("Metal5", -1.8, 24.5, 8.8, 25.5)
square("TopVia1", 7.2, 25.0, 0.21)
square("TopVia1", 8.2, 25.0, 0.21)

# supply and bias bus under the array
# bias_f sits behind 300 kohm, so it runs between quiet lines and vdda shields it from the
# phi1 pair, whose edges would otherwise shift the inverter current between the phases
BUS = {"vss": (-3.2, 0.8), "casn": (-4.2, 0.4), "casp": (-5.0, 0.4), "bias_f": (-5.8, 0.4),
       "vdda": (-7.0, 0.8), "phi1": (-8.2, 0.4), "phi1_n": (-9.0, 0.4)}
for net, (y, width) in BUS.items():
    box("Metal2", -22.5, y - width / 2, 95.0, y + width / 2)
label("Metal2", "vss", -12.0, BUS["vss"][0])
label("Metal2", "vdda", -12.0, BUS["vdda"][0])

# ring to vss
stack(1.3, -1.7, 2, 5)
box("Metal2", 1.08, BUS["vss"][0], 1.52, -1.7)

# inverter and auto-zero switch, left of the array
verticals.update({
    "x": ["Metal3", -1.5, 25.0, 25.0], "casn": ["Metal3", -2.5, 99, -99], "fold": ["Metal3", -3.5, 99, -99],
    "source": ["Metal3", -4.5, 99, -99], "casp": ["Metal3", -5.5, 99, -99], "bias_f": ["Metal3", -6.5, 99, -99],
    "vdda": ["Metal3", -7.5, 99, -99], "vss": ["Metal3", -8.5, 99, -99],
    "drive": ["Metal3", -17.0, 99, -99], "phi1": ["Metal3", -21.0, 99, -99], "phi1_n": ["Metal3", -22.0, 99, -99],
})
stack(-1.5, 25.0, 3, 5)

# devices sit against the lines on their right, so the wires of x stay short. drive and the
# auto-zero gates leave on the left, and the phi1 pair is kept 4 um from drive, because its
# coupling into drive reaches x as charge when phi1 opens
right = -10.0
left = right - 26.58
y = tap("ptap1", left, 3.0, 26.58, "vss")
bottom = y
y = mos("n", right - 3.06, y, 6, 1, 2, "fold", "drive", "casn")
y = mos("n", right - 5.06, y, 6, 2, 2, "vss", "fold", "x")
y = mos("n", right - 1.13, y, 0.6, 0.45, 1, "drive", "x", "phi1")
y = mos("n", right - 1.13, y, 0.34, 0.45, 1, "x", "x", "phi1_n")
box("ThickGateOx", right - 5.9, bottom - 1.25, right + 0.3, y - 1.4)
y += 3.0
well = y
y = mos("p", right - 3.06, y, 8, 1, 2, "source", "drive", "casp")
y = mos("p", left, y, 12, 4, 6, "vdda", "source", "bias_f")
box("ThickGateOx", left - 0.7, well - 1.25, right + 0.7, y - 1.4)
y = tap("ntap1", left, y - 0.8, 26.58, "vdda")
box("NWell", left - 1.0, well - 1.5, right + 1.0, y - 1.0)
for net in ["casn", "casp", "bias_f", "vdda", "vss", "phi1", "phi1_n"]:
    square("Via2", verticals[net][1], BUS[net][0], 0.095)
    reach(net, BUS[net][0])
label("Metal3", "drive", verticals["drive"][1], verticals["drive"][3])

draw(["x", "casn", "drive", "fold", "source", "casp", "bias_f", "vdda", "vss", "phi1", "phi1_n"])

# feedback and reset switches, right of the array
verticals.update({
    "out": ["Metal3", 65.5, 99, -99], "vref": ["Metal3", 66.5, 99, -99],
    "phi1": ["Metal3", 74.0, 99, -99], "phi1_n": ["Metal3", 75.0, 99, -99],
    "vss": ["Metal3", 76.0, 99, -99], "vdda": ["Metal3", 77.0, 99, -99],
})
switch = 68.0
SWITCHES_N = [(0.6, "plate1", "out", "phi2"), (0.6, "plate1", "vref", "phi1"),
              (0.6, "plate2", "out", "g2_out"), (0.6, "plate2", "vref", "g2_ref"),
              (1.2, "plate3", "out", "g3_out"), (1.2, "plate3", "vref", "g3_ref")]
SWITCHES_P = [(1.2, "plate3", "out", "g3_out_n"), (1.2, "plate3", "vref", "g3_ref_n"),
              (0.6, "plate2", "out", "g2_out_n"), (0.6, "plate2", "vref", "g2_ref_n"),
              (0.6, "plate1", "out", "phi2_n"), (0.6, "plate1", "vref", "phi1_n")]


def switches(kind, y, rows):
    for width, plate, side, gate in rows:
        place(kind, {"w": f"{width}u", "l": "0.45u", "ng": 1}, switch, y)
        for strip, net, offset in [(0, plate, width + 0.45), (1, side, width + 1.05)]:
            centre = switch + 0.15 + strip * 0.83
            box("Metal1", centre - 0.105, y + width - 0.2, centre + 0.105, y + offset + 0.145)
            square("Via1", centre, y + offset, 0.095)
            rail(net, centre, centre, y + offset)
        box("GatPoly", switch + 0.34, y - 0.53, switch + 0.79, y - 0.18)
        square("Cont", switch + 0.565, y - 0.38, 0.08)
        box("Metal1", switch + 0.435, y - 0.85, switch + 0.695, y - 0.25)
        square("Via1", switch + 0.565, y - 0.685, 0.095)

        # gates end in a labelled stub, but the phi1 pair also runs down to the bus
        if gate in verticals:
            rail(gate, switch + 0.565, switch + 0.565, y - 0.685)
        else:
            box("Metal2", switch + 0.365, y - 0.835, 73.0, y - 0.535)
            label("Metal2", gate, 72.8, y - 0.685)
        y += width + 2.8
    return y


y = tap("ptap1", switch, 1.5, 4.0, "vss")
bottom = y
y = switches("nmosHV", y, SWITCHES_N)
box("ThickGateOx", switch - 0.8, bottom - 1.25, switch + 2.2, y - 1.4)
y = tap("ntap1", switch, y + 1.0, 4.0, "vdda")
well = y
y = switches("pmosHV", y, SWITCHES_P)
box("ThickGateOx", switch - 0.8, well - 1.25, switch + 2.2, y - 1.4)
y = tap("ntap1", switch, y - 0.8, 4.0, "vdda")
box("NWell", switch - 1.0, well - 4.0, switch + 5.0, y - 1.0)
for net in ["phi1", "phi1_n", "vss", "vdda"]:
    square("Via2", verticals[net][1], BUS[net][0], 0.095)
    reach(net, BUS[net][0])
label("Metal3", "out", 65.5, verticals["out"][3])
label("Metal3", "vref", 66.5, verticals["vref"][3])
label("Metal2", "phi1", -12.0, BUS["phi1"][0])
label("Metal2", "phi1_n", -12.0, BUS["phi1_n"][0])
label("Metal4", "in", 61.0, verticals["in"][3])
draw(["out", "vref", "phi1", "phi1_n", "vss", "vdda", "in", "plate1", "plate2", "plate3"])
verticals.clear()

# bias mirrors and the source gate filter, at the far side from x
verticals.update({
    "vss": ["Metal3", 88.5, 99, -99], "vdda": ["Metal3", 89.5, 99, -99], "ib": ["Metal3", 90.5, 99, -99],
    "bias_p": ["Metal3", 91.5, 99, -99], "casp": ["Metal3", 92.5, 99, -99], "casn": ["Metal3", 93.5, 99, -99],
    "bias_f": ["Metal3", 94.5, 99, -99],
})
bias = 82.0
mos("p", bias, 2.0, 24, 20, 2, "vdda", "vdda", "bias_f")
tap("ntap1", bias, -0.3, 41.0, "vdda")
box("NWell", bias - 0.8, -0.6, bias + 41.8, 14.8)

y = tap("ptap1", bias, 17.5, 5.0, "vss")
bottom = y
y = mos("n", bias, y, 2, 4, 1, "vss", "ib", "ib")
y = mos("n", bias, y, 2, 4, 1, "vss", "bias_p", "ib")
y = mos("n", bias, y, 2, 4, 1, "vss", "casp", "ib")
y = mos("n", bias, y, 0.5, 4, 1, "vss", "casn", "casn")
box("ThickGateOx", bias - 0.8, bottom - 1.25, bias + 5.5, y - 1.4)
y += 3.0
well = y
y = mos("p", bias, y, 2, 4, 1, "vdda", "bias_p", "bias_p")
y = mos("p", bias, y, 2, 4, 1, "vdda", "casn", "bias_p")
y = mos("p", bias, y, 0.6, 4, 1, "vdda", "casp", "casp")
box("ThickGateOx", bias - 0.8, well - 1.25, bias + 5.5, y - 1.4)
y = tap("ntap1", bias, y - 0.8, 5.0, "vdda")
box("NWell", bias - 1.0, well - 1.5, bias + 5.7, y - 1.0)

# 110 um of rhigh as four 27.5 um segments in series
place("rhigh", {"w": "0.5u", "l": "27.5u", "NumberOfSegments": 4}, 97.0, 17.5)
square("Via1", 97.25, 17.22, 0.095)
rail("bias_p", 97.25, 97.25, 17.22)
box("Metal1", 103.02, 16.2, 103.48, 17.35)
square("Via1", 103.25, 16.4, 0.095)
rail("bias_f", 103.25, 103.25, 16.4)

for net in ["vss", "vdda", "casp", "casn", "bias_f"]:
    square("Via2", verticals[net][1], BUS[net][0], 0.095)
    reach(net, BUS[net][0])
label("Metal3", "ib", 90.5, verticals["ib"][3])
draw(list(verticals))

save(layout, gds_path, png_path, 600, 300)
