# CC-PGA core drawn with the SG13G2 PCells, one device at a time
import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cc_pga")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# Array geometry

CU = 1.6
PX, PY = 3.6, 4.0
LANE = 5.0
X0 = 4.0
ENC = 0.15                                # TopMetal1 past the MIM


def col_x(column):
    return X0 + (column + 1) * PX + (LANE if column >= 4 else 0)


def row_y(number):
    return Y0 + (number + 1) * PY


lane = col_x(3) + CU + (col_x(4) - col_x(3) - CU) / 2

# the corridor's risers, from the right dummies out to the load capacitor
CORRIDOR = {net: col_x(8) + CU + ENC + 2.6 + 0.7 * number
            for number, net in enumerate(["grp", "vpga", "mb", "cl_top", "vss"])}

# Devices: (name, kind, W, L, left strip, gate, right strip). A number moves
# the next device to that x, and "island" starts the nFET row's well island.
# Left of the vx trunk sit only the input pair and the mirror, so no
# switching net's track crosses the trunk. The gaps in the pFET row let the
# trunk, its vss shields and the corridor's risers through. The reset switch
# sits next to the trunk, so the dummy's vx straps pass the rst_sw end of its
# gate rather than the switch's straps passing the rst_b end of the dummy's.
# The trimmed lengths count on these couplings.

NROW = [
    ("M1U", "n", 4.0, 2.0, "n1d", "vx_amp", "ma"),
    ("M1L", "n", 4.0, 2.0, "ma", "vx_amp", "tail"),
    ("M2L", "n", 4.0, 2.0, "tail", "vref", "mb"),
    ("M2U", "n", 4.0, 2.0, "mb", "vref", "n1"),
    lane + 0.65,
    ("MRST", "n", 0.3, 0.93, "vx", "rst_sw", "vpga"),
    ("MDUM", "n", 0.3, 0.6, "vx", "rst_b", "vx"),
    ("MIRN", "n", 0.3, 0.45, "vss", "rst", "rst_n"),
    ("MIRSN", "n", 0.3, 0.45, "vss", "rst_n", "rst_sw"),
    ("MIRDN", "n", 0.3, 0.45, "vss", "rst_sw", "rst_b"),
    ("MIGN", "n", 0.3, 0.45, "vss", "gain", "gain_b"),
    ("MGON", "n", 0.3, 0.45, "vpga", "gain_b", "grp"),
    ("MGRN", "n", 0.3, 0.45, "vref", "gain", "grp"),
    ("MCLR", "n", 0.3, 0.45, "vref", "rst_sw", "cl_top"),
    ("MCLN", "n", 1.0, 0.45, "cl_top", "rst_b", "vpga"),
    ("M5", "n", 1.0, 4.0, "tail", "vb_pga", "vss"),
    ("M7a", "n", 1.0, 4.0, "vss", "vb_pga", "vpga"),
    ("M7b", "n", 1.0, 4.0, "vpga", "vb_pga", "vss"),
    "island",
    ("MPR2", "p", 0.3, 10.0, "prm", "prm", "vpga"),
    ("MCLP", "p", 2.0, 0.4, "cl_top", "rst_sw", "vpga"),
]

PROW = [
    ("M3", "p", 1.0, 4.0, "vdd", "n1d", "n1d"),
    ("M4", "p", 1.0, 4.0, "n1", "n1d", "vdd"),
    lane + 1.85,
    ("MPR1", "p", 0.3, 10.0, "vx", "prm", "prm"),
    ("MIGP", "p", 0.3, 0.4, "vdd", "gain", "gain_b"),
    ("MIRP", "p", 0.3, 0.4, "vdd", "rst", "rst_n"),
    ("MIRSP", "p", 0.3, 0.4, "vdd", "rst_n", "rst_sw"),
    CORRIDOR["vss"] + 1.1,
    ("MIRDP", "p", 0.3, 0.4, "vdd", "rst_sw", "rst_b"),
    # MGRP keeps a vpga stub away from the rst_sw gate stub
    ("MGRP", "p", 0.3, 0.4, "vref", "gain_b", "grp"),
    ("MGOP", "p", 0.3, 0.4, "grp", "gain", "vpga"),
    ("M6a", "p", 1.0, 4.0, "vdd", "n1", "vpga"),
    ("M6b", "p", 1.0, 4.0, "vpga", "n1", "vdd"),
    ("M6c", "p", 1.0, 4.0, "vdd", "n1", "vpga"),
    ("M6d", "p", 1.0, 4.0, "vpga", "n1", "vdd"),
    ("M6e", "p", 1.0, 4.0, "vdd", "n1", "vpga"),
]

# empty names are spare tracks that keep mb, n1d and n1 off their neighbours.
# rst_sw runs lowest to keep its stubs short beside the vpga stubs, because
# what it couples into vpga while the reset switch is still on reaches vx.
# prm sits beyond vdd and away from rst_b. With the two tracks side by side
# every release kicked prm up by 0.25 to 0.4 V, and at 70 C the
# pseudo-resistor then drifted vpga.
TRACKS = ["rst_sw", "vss", "vx_amp", "vref", "tail", "ma", "", "mb", "", "n1d", "", "vb_pga", "vpga", "grp",
          "cl_top", "gain", "gain_b", "rst", "rst_n", "rst_b", "vdd", "prm", "", "", "n1", ""]
PORTS_ON_TRACKS = ["vdd", "vss", "vx_amp", "vref", "vb_pga", "gain", "rst", "vpga"]

START = 2.8
GAP = 1.0
YN = 2.6
TRACK0 = 7.75
PITCH = 0.6
YP = TRACK0 + PITCH * len(TRACKS) + 0.45
Y0 = YP + 7.2
TIE_X = 2.0
ISLAND = 2.2                             # nFET to the first pFET of the well island

track_y = {net: TRACK0 + PITCH * number for number, net in enumerate(TRACKS)}
drops = {net: [] for net in TRACKS if net}     # (x, via) where a net meets its track
taps = []                                       # vx stacks strapped to the trunk

# Transistors, gate contacts and the stubs down or up to the channel.
# nFET stubs are Metal3, pFET stubs Metal5, so the two rows never collide.
# vx has no track: its terminals are strapped straight to the trunk, which
# keeps the switch gate stubs from running alongside it.


def transistor(kind, side, w, l, x, nets):
    y = YN if side == "n" else YP
    place("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    strips = (x + 0.15, x + l + 0.53)
    gate = x + 0.34 + l / 2
    toward = 1 if side == "n" else -1
    near = y + w if side == "n" else y
    far = y if side == "n" else y + w

    # gate contact on the channel side
    contact = near + toward * 0.28
    box("poly", gate - 0.15, near, gate + 0.15, near + toward * 0.43)
    square("cont", gate, contact, 0.16)
    square("m1", gate, contact, 0.3)
    square("via1", gate, contact, 0.19)
    square("m2", gate, contact, 0.4)
    stub(side, nets[1], gate, contact)

    # source and drain from the far end, jogged outward
    pad = far - toward * 0.21
    for strip, net, outward in ((strips[0], nets[0], -1), (strips[1], nets[2], 1)):
        box("m1", strip - 0.08, far, strip + 0.08, pad)
        square("m1", strip, pad, 0.3)
        square("via1", strip, pad, 0.19)
        box("m2", strip - 0.15 * outward, pad - 0.15, strip + 0.45 * outward, pad + 0.15)
        stub(side, net, strip + 0.3 * outward, pad)


def stub(side, net, x, y):
    square("via2", x, y, 0.19)
    if net == "vx":
        square("m3", x, y, 0.4)
        square("via3", x, y, 0.19)
        square("m4", x, y, 0.4)
        taps.append((x, y))
    elif side == "n":
        box("m3", x - 0.13, y - 0.15, x + 0.13, track_y[net] + 0.15)
        drops[net].append((x, "via3"))
    else:
        square("m3", x, y, 0.4)
        square("via3", x, y, 0.19)
        square("m4", x, y, 0.4)
        square("via4", x, y, 0.19)
        box("m5", x - 0.13, y + 0.15, x + 0.13, track_y[net] - 0.15)
        drops[net].append((x, "via4"))


def row(devices, side):
    x = START
    ends = []
    for device in devices:
        if isinstance(device, float):
            x = device
            continue
        if device == "island":
            x += ISLAND
            continue
        _, kind, w, l, *nets = device
        transistor(kind, side, w, l, x, nets)
        ends.append((x, x + l + 0.68, kind))
        x += l + 0.68 + GAP
    return ends


nfets = row(NROW, "n")
pfets = row(PROW, "p")

# Wells, thick oxide and ties

nleft, nright = nfets[0][0], nfets[-1][1]
pleft, pright = pfets[0][0], pfets[-1][1]
island = [(x0, x1) for x0, x1, kind in nfets if kind == "p"]
well_left, well_right = island[0][0] - 1.5, island[-1][1] + 0.9
box("tgo", nleft - 0.7, YN - 0.7, nright + 0.7, YN + 4.0 + 0.7)
box("tgo", pleft - 0.7, YP - 0.7, pright + 0.7, YP + 2.0 + 0.7)
box("nwell", min(pleft, TIE_X - 0.4) - 0.9, YP - 0.65, pright + 0.9, YP + 4.6)
box("nwell", well_left, 0.06, well_right, YN + 2.0 + 0.9)


def tie(y, x0, x1, substrate, net, tap, side):
    box("activ", x0, y, x1, y + 0.6)
    if substrate:
        box("psd", x0 - 0.18, y - 0.18, x1 + 0.18, y + 0.78)
    box("m1", x0, y + 0.1, x1, y + 0.5)
    for number in range(int((x1 - x0 - 0.46) / 0.5) + 1):
        square("cont", x0 + 0.23 + 0.5 * number, y + 0.3, 0.16)
    square("via1", tap, y + 0.3, 0.19)
    square("m2", tap, y + 0.3, 0.4)
    stub(side, net, tap, y + 0.3)


tie(0.3, TIE_X - 0.4, well_left - 0.5, True, "vss", TIE_X, "n")
tie(0.3, well_left + 0.3, well_right - 0.3, False, "vdd", well_left + 0.6, "n")
tie(YP + 3.6, TIE_X - 0.4, pright, False, "vdd", TIE_X, "p")

# Capacitor array. Columns -1 and 8 and rows -1 and 9 are dummies on vss.
# A lane between columns 3 and 4 carries the Cfb lead up (over a vss
# shield) and the vx trunk down, so vpga never runs over the summing node.

unit = {"w": "1.6u", "l": "1.6u"}
for number in range(-1, 10):
    for column in range(-1, 9):
        place("cmim", unit, col_x(column), row_y(number))


def plate_strip(number, first, last):
    box("tm1", col_x(first) - ENC, row_y(number) - ENC, col_x(last) + CU + ENC, row_y(number) + CU + ENC)


# top plates: Cin rows and the grp row split at the lane, Cfb on its own
for number in range(0, 9):
    if number == 4:
        plate_strip(4, 0, 2)
        plate_strip(4, 4, 7)
        box("tm1", col_x(3) - ENC, row_y(4) - ENC, lane + 0.82, row_y(4) + CU + ENC)
    else:
        plate_strip(number, 0, 3)
        plate_strip(number, 4, 7)

# vpga lead up the lane and over to the corridor
lead_y = row_y(9) + CU + ENC + 1.7
box("tm1", lane - 0.82, row_y(4), lane + 0.82, lead_y + 1.64)
box("tm1", lane - 0.82, lead_y, CORRIDOR["vpga"] + 0.82, lead_y + 1.64)
square("topvia1", CORRIDOR["vpga"], lead_y + 0.82, 0.42)
square("m5", CORRIDOR["vpga"], lead_y + 0.82, 0.62)
box("m5", CORRIDOR["vpga"] - 0.13, lead_y + 0.82, CORRIDOR["vpga"] + 0.13, track_y["vpga"] - 0.15)
drops["vpga"].append((CORRIDOR["vpga"], "via4"))

# bottom plates on vx: every column joined upward, the columns joined
# along row 0 and across the lane, then a trunk down the lane
BRIDGE = (0.4, 1.2)
for column in range(0, 8):
    x = col_x(column) + CU / 2
    for number in range(0, 8):
        box("m5", x - 0.3, row_y(number) + CU, x + 0.3, row_y(number + 1))
for column in range(0, 7):
    box("m5", col_x(column) + CU, row_y(0) + BRIDGE[0], col_x(column + 1), row_y(0) + BRIDGE[1])
box("m5", lane - 0.2, YN - 0.55, lane + 0.2, row_y(0) + BRIDGE[1])
for x, y in taps:
    box("m4", x, y - 0.15, lane + (0.2 if x < lane else -0.2), y + 0.15)
    square("via4", lane, y, 0.19)
label("m5", "vx", lane, YN - 0.3)

# dummy ring: plates joined all round, top plates joined, tied together
for number in (-1, 9):
    for column in range(-1, 8):
        if number == -1 and column == 3:
            continue
        box("m5", col_x(column) + CU, row_y(number) + BRIDGE[0], col_x(column + 1), row_y(number) + BRIDGE[1])
for column in (-1, 8):
    for number in range(-1, 9):
        box("m5", col_x(column) + 0.5, row_y(number) + CU, col_x(column) + 1.1, row_y(number + 1))
plate_strip(-1, -1, 8)
plate_strip(9, -1, 3)
plate_strip(9, 4, 8)
for column in (-1, 8):
    box("tm1", col_x(column) - ENC, row_y(-1) - ENC, col_x(column) + CU + ENC, row_y(9) + CU + ENC)
for number in (-1, 9):
    for column in (-1, 1, 5, 7):
        square("topvia1", col_x(column) + CU + 1.0, row_y(number) + 0.8, 0.42)

# vss shield under the Cfb lead, from the top dummies
box("m5", lane - 1.2, row_y(4) - 0.3, lane + 1.2, row_y(9) + BRIDGE[1])

# vss shields either side of the vx trunk, all the way down
for side in (-1, 1):
    x = lane + 0.8 * side
    box("m5", x - 0.13, YN - 0.55, x + 0.13, row_y(-1) + BRIDGE[1])
    box("m5", x, row_y(-1) + BRIDGE[0], col_x(4 if side > 0 else 3) + (0 if side > 0 else CU), row_y(-1) + BRIDGE[1])
    drops["vss"].append((x, "via4"))

# vsf on TopMetal2: an outer ring open to the right, half-spines into the
# rows, and a stack down to Metal4 at the left for the port
SPINES = (col_x(0) + CU + 1.0, col_x(6) + CU + 1.0)
for number in list(range(0, 4)) + list(range(5, 9)):
    for x in SPINES:
        square("topvia2", x, row_y(number) + 0.8, 0.9)
for x in SPINES:
    box("tm2", x - 1.0, row_y(-1) - 0.2, x + 1.0, row_y(3) + 0.8 + 0.95)
    box("tm2", x - 1.0, row_y(5) + 0.8 - 0.95, x + 1.0, row_y(9) + 1.8)
box("tm2", col_x(-1) - 0.2, row_y(-1) - 0.2, col_x(8) + 1.8, row_y(-1) + 1.8)
box("tm2", col_x(-1) - 0.2, row_y(9) - 0.2, col_x(8) + 1.8, row_y(9) + 1.8)
box("tm2", col_x(-1) - 0.2, row_y(-1) - 0.2, col_x(-1) + 1.8, row_y(9) + 1.8)
port_x = col_x(-1) - 2.8
box("tm2", port_x - 0.95, row_y(0) - 0.2, col_x(-1) + 1.8, row_y(0) + 1.8)
square("topvia2", port_x, row_y(0) + 0.8, 0.9)
box("tm1", port_x - 0.95, row_y(0) - 1.5, port_x + 0.95, row_y(0) + CU + ENC)
square("topvia1", port_x, row_y(0) - 0.8, 0.42)
square("m5", port_x, row_y(0) - 0.8, 0.8)
square("via4", port_x, row_y(0) - 0.8, 0.19)
square("m4", port_x, row_y(0) - 0.8, 0.8)
label("m4", "vsf", port_x, row_y(0) - 0.8)

# grp on TopMetal2 along row 4, out to the corridor
grp_y = row_y(4) + 0.8
for x in SPINES:
    square("topvia2", x, grp_y, 0.9)
box("tm2", SPINES[0] - 1.0, grp_y - 1.0, CORRIDOR["grp"] + 1.0, grp_y + 1.0)
square("topvia2", CORRIDOR["grp"], grp_y, 0.9)
box("tm1", CORRIDOR["grp"] - 0.95, grp_y - 0.95, CORRIDOR["grp"] + 0.95, grp_y + 2.7)
square("topvia1", CORRIDOR["grp"], grp_y + 2.0, 0.42)
square("m5", CORRIDOR["grp"], grp_y + 2.0, 0.62)
box("m5", CORRIDOR["grp"] - 0.13, grp_y + 2.0, CORRIDOR["grp"] + 0.13, track_y["grp"] - 0.15)
drops["grp"].append((CORRIDOR["grp"], "via4"))

# Output load and compensation capacitors right of the corridor

CAPS_X = CORRIDOR["vss"] + 1.5
place("cmim", {"w": "14u", "l": "14u"}, CAPS_X, Y0)
place("cmim", {"w": "8u", "l": "8u"}, CAPS_X, Y0 + 16.2)

# CL: cl_top from its top plate, vss from its bottom plate
load_y = Y0 + 1.2
box("tm1", CORRIDOR["cl_top"] - 0.82, load_y, CAPS_X + 1.0, load_y + 1.64)
square("topvia1", CORRIDOR["cl_top"], load_y + 0.82, 0.42)
square("m5", CORRIDOR["cl_top"], load_y + 0.82, 0.62)
box("m5", CORRIDOR["cl_top"] - 0.13, load_y + 0.82, CORRIDOR["cl_top"] + 0.13, track_y["cl_top"] - 0.15)
drops["cl_top"].append((CORRIDOR["cl_top"], "via4"))
box("m5", CORRIDOR["vss"] - 0.13, Y0 - 0.3, CAPS_X, Y0 + 0.3)
box("m5", CORRIDOR["vss"] - 0.13, Y0 + 0.3, CORRIDOR["vss"] + 0.13, track_y["vss"] - 0.15)
drops["vss"].append((CORRIDOR["vss"], "via4"))

# CC: mb from its top plate, vpga from its bottom plate
comp_y = Y0 + 16.2
box("tm1", CORRIDOR["mb"] - 0.82, comp_y + 0.2, CAPS_X + 1.0, comp_y + 1.84)
square("topvia1", CORRIDOR["mb"], comp_y + 1.02, 0.42)
square("m5", CORRIDOR["mb"], comp_y + 1.02, 0.62)
box("m5", CORRIDOR["mb"] - 0.13, comp_y + 1.02, CORRIDOR["mb"] + 0.13, track_y["mb"] - 0.15)
drops["mb"].append((CORRIDOR["mb"], "via4"))
box("m5", CORRIDOR["vpga"] - 0.13, comp_y + 5.6, CAPS_X, comp_y + 6.2)

# Channel: one Metal4 track for each net, spanning its drops

for net, points in drops.items():
    y = track_y[net]
    xs = [x for x, _ in points]
    box("m4", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    for x, via in points:
        square(via, x, y, 0.19)
    if net in PORTS_ON_TRACKS:
        label("m4", net, min(xs) - 0.1, y)

layout.write(out)

# picture for the documentation, on request (-rd png=FILE)
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(out, True)
    view.load_layer_props(os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1200, 1050)
