import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

db = dev.db
layout, top = dev.new_layout("xo_detector")

# device drawings
FOLLOWER = (dev.nfet, dict(w=5.0, l=0.5, nf=1))
SINK = (dev.nfet, dict(w=2.0, l=2.0, nf=1))
XM1 = (dev.nfet, dict(w=3.0, l=1.0, nf=1))
XM2 = (dev.nfet, dict(w=5.0, l=0.5, nf=2))
XMF = (dev.nfet, dict(w=2.0, l=0.5, nf=1))
XMND = (dev.nfet, dict(w=4.0, l=2.0, nf=1))
COPY = (dev.pfet, dict(w=4.0, l=2.0, nf=2))
COPY_DUMMY = (dev.pfet, dict(w=4.0, l=2.0, nf=1))
XMP1 = (dev.pfet, dict(w=4.0, l=1.0, nf=1))
XMPD = (dev.pfet, dict(w=10.0, l=1.0, nf=4))

# resistor chains: segment length and the nets along each chain
CHAINS = {
    "rb": (42.57, ["vb"] + ["rb_%d" % index for index in range(1, 10)] + ["VSS"]),
    "rx": (42.25, ["x"] + ["rx_%d" % index for index in range(1, 7)] + ["VSS"]),
    "rgd": (18.3, ["vb", "rgd_1", "gd"]),
    "rgr": (18.3, ["vb", "rgr_1", "gr"]),
    "rset": (41.63, ["sd"] + ["rset_%d" % index for index in range(1, 6)] + ["VDET"]),
    "rrep": (41.63, ["sr"] + ["rrep_%d" % index for index in range(1, 6)] + ["VREF"]),
    "rf": (42.03, ["pg"] + ["rf_%d" % index for index in range(1, 7)] + ["VSS"]),
}

# one row of segments: dummies at both ends, the matched pairs in abba order
ORDER = ([("dummy", 42.57)] + [("rb", index) for index in range(10)] + [("rx", index) for index in range(7)]
         + [("rgd", 0), ("rgr", 0), ("rgr", 1), ("rgd", 1)]
         + [("rset", 0), ("rrep", 0), ("rrep", 1), ("rset", 1), ("rset", 2), ("rrep", 2),
            ("rrep", 3), ("rset", 3), ("rset", 4), ("rrep", 4), ("rrep", 5), ("rset", 5)]
         + [("rf", index) for index in range(7)] + [("dummy", 42.03)])

# mim tiles: capm side, top net, bottom net
COLUMN = [("xccr", 20.0, "gr", "VSS"), ("xcc", 20.0, "gd", "XI")]
MIM_B = [("xcd2", 14.0, "d2", "VDD"), ("xchd", 12.0, "sd", "VSS"), ("xchr", 12.0, "sr", "VSS")]
MIM_C = [("xcy", 10.0, "y", "VSS"), ("xcb", 10.0, "vb", "VSS"), ("xcfd", 7.0, "VDET", "VSS"),
         ("xcfr", 7.0, "VREF", "VSS")]

GAP = 0.8
TRACK = 0.4
PITCH = 0.8
BUS = 0.5
BUS_PITCH = 0.8
STUB = 0.3
STRAP = 1.0
MIM_CLEAR = 1.9
PLATE_GAP = 2.0
CAP_GAP = 1.0
RES_PITCH = 0.83

# buses at the right edge: vss first so that the mim plates join it directly, gd between the supplies
BUSES = ["VSS", "gd", "VDD", "sd", "VDET", "x", "d2", "y", "IDB", "pg", "nd", "vb", "VREF", "sr", "gr"]

# routed shapes by layer and net, checked for spacing at the end
routed = {}
bus_ends = {}


def draw(net, metal, x1, y1, x2, y2):
    box = dev.rect(top, metal, x1, y1, x2, y2)
    routed.setdefault(metal, {}).setdefault(net, []).append(box)
    return box


def stack(net, x, y, bottom, upper):
    pads = dev.via_stack(top, x, y, bottom, upper)
    for metal, box in pads.items():
        routed.setdefault(metal, {}).setdefault(net, []).append(box)
    return pads


def outline(device):
    draw_device, params = device
    return dev.footprint(draw_device, ring=False, gate_pads="l", **params)


def row_width(devices):
    return sum(outline(device).width() + GAP + extra for _, device, extra in devices) - GAP


def place_row(devices, left, y):
    """Devices side by side from left, GAP apart (plus any extra), diffusion bottoms at y."""
    placed = {}
    for name, device, extra in devices:
        draw_device, params = device
        box = outline(device)
        placed[name] = draw_device(top, left - box.left, y, ring=False, gate_pads="l", **params)
        left += box.width() + GAP + extra
    return placed


def bottom_to(device, rail):
    bar = device["source"]
    dev.rect(top, "met1", bar.left, rail.top - 0.1, bar.right, bar.bottom + 0.1)


def tie(device, rail):
    """Dummy with gate, drain and source on the rail below it."""
    dev.diode(top, device)
    bottom_to(device, rail)
    pad = device["gate"][0]
    dev.rect(top, "met1", pad.left, rail.top - 0.1, pad.right, pad.top)


class Channel:
    """Horizontal met2 tracks, one net each, listed from the bottom; pins reach them from below or above."""

    def __init__(self, bottom, nets, clear_below=0.6, clear_above=0.6):
        self.track = {net: bottom + clear_below + index * PITCH for index, net in enumerate(nets)}
        self.top = bottom + clear_below + (len(nets) - 1) * PITCH + clear_above
        self.xs = {net: [] for net in nets}

    def pin(self, net, x, terminal, metal="met1", width=STUB):
        """Stub on metal from the terminal box to the net's track, with a via stack to met2."""
        y = self.track[net]
        reach = min(0.2, terminal.height() / 2)
        edge = terminal.bottom + reach if terminal.bottom > y else terminal.top - reach
        draw(net, metal, x - width / 2, min(y, edge), x + width / 2, max(y, edge))
        if metal == "met1":
            stack(net, x, y, "met1", "met2")
        else:
            stack(net, x, y, "met2", metal)
        self.xs[net].append(x)

    def finish(self):
        for net, xs in self.xs.items():
            if not xs:
                raise ValueError("track %s has no pin" % net)
            y = self.track[net]
            right = bus_x[net] if net in bus_x else max(xs)
            draw(net, "met2", min(xs) - TRACK / 2, y - TRACK / 2, right + TRACK / 2, y + TRACK / 2)
            if net in bus_x:
                stack(net, bus_x[net], y, "met2", "met3")
                bus_ends.setdefault(net, []).append(y)


# device rows, left to right
N_ROW = [
    ("xm1", XM1, 0.0), ("xmnd", XMND, 0.0), ("sink_dummy_left", SINK, 0.0),
    ("xmsd", SINK, 0.0), ("xmsr", SINK, 0.0),
    ("sink_dummy_right", SINK, 0.0),
    ("xm2", XM2, 0.6), ("xmf", XMF, 0.0), ("follower_dummy_left", FOLLOWER, 0.0),
    ("xmdet_a", FOLLOWER, 0.0), ("xmrep_a", FOLLOWER, 0.0), ("xmrep_b", FOLLOWER, 0.0), ("xmdet_b", FOLLOWER, 0.0),
    ("follower_dummy_right", FOLLOWER, 0.0),
]
P_ROW = [
    ("copy_dummy_left", COPY_DUMMY, 0.0), ("xmpa", COPY, 0.0), ("xmpb", COPY, 0.0), ("xmpn", COPY, 0.0),
    ("copy_dummy_right", COPY_DUMMY, 0.0), ("xmp1", XMP1, 0.0), ("xmpd", XMPD, 0.0),
]


def mim_row_width(tiles):
    width = 0.0
    for index, (_, side, _, bottom) in enumerate(tiles):
        if index:
            width += CAP_GAP if bottom == tiles[index - 1][3] else PLATE_GAP
        width += side
    return width


left = 1.0
array_width = (len(ORDER) - 1) * RES_PITCH + 0.35
column_left = left + 0.5 + array_width + 0.2 + 1.5
core_right = max(left + max(row_width(N_ROW), row_width(P_ROW), mim_row_width(MIM_B), mim_row_width(MIM_C)),
                 column_left + max(side for _, side, _, _ in COLUMN) + 0.2)
bus_x = {net: core_right + 2.5 + index * BUS_PITCH for index, net in enumerate(BUSES)}

# nmos row over one substrate tap; the followers and xmf take vdd from a met2 rail at their foot
n_y = 1.6
n_rail = dev.tap_bar(top, db.DBox(left, n_y - 1.6, core_right, n_y - 1.0), "p")["met1"]
n_row = place_row(N_ROW, left, n_y)
dev.rect(top, "met1", n_rail.left, n_rail.bottom, bus_x["VSS"] + 0.3, n_rail.top)
stack("VSS", bus_x["VSS"], n_rail.center().y, "met1", "met3")
bus_ends.setdefault("VSS", []).append(n_rail.center().y)

for name in ("sink_dummy_left", "sink_dummy_right", "follower_dummy_left", "follower_dummy_right"):
    tie(n_row[name], n_rail)
for name in ("xm1", "xmnd", "xmsd", "xmsr"):
    bottom_to(n_row[name], n_rail)
dev.diode(top, n_row["xmnd"])

vdd_y = n_row["xmf"]["source"].center().y
for name in ("xmf", "xmdet_a", "xmrep_a", "xmrep_b", "xmdet_b"):
    stack("VDD", n_row[name]["source"].center().x, vdd_y, "met1", "met2")
draw("VDD", "met2", n_row["xmf"]["source"].center().x - 0.2, vdd_y - 0.2, bus_x["VDD"] + 0.2, vdd_y + 0.2)
stack("VDD", bus_x["VDD"], vdd_y, "met2", "met3")
bus_ends.setdefault("VDD", []).append(vdd_y)

# xm2's source (x) leaves on met1 up its right side
xm2 = n_row["xm2"]
x_riser_x = xm2["diff"].right + 0.5
draw("x", "met1", xm2["source"].left, xm2["source"].bottom, x_riser_x + STUB / 2, xm2["source"].top)
x_riser = draw("x", "met1", x_riser_x - STUB / 2, xm2["source"].bottom, x_riser_x + STUB / 2, xm2["drain"].top)

n_top = max(device["drain"].top for device in n_row.values())
ch1 = Channel(n_top, ["gr", "sr", "nd", "y", "x", "VDET", "sd", "d2", "pg", "gd"])


def gate_pin(channel, net, device):
    pad = device["gate"][0]
    channel.pin(net, pad.center().x, pad)


def drain_pin(channel, net, device):
    bar = device["drain"]
    channel.pin(net, bar.center().x, bar)


gate_pin(ch1, "x", n_row["xm1"])
drain_pin(ch1, "y", n_row["xm1"])
drain_pin(ch1, "nd", n_row["xmnd"])
for name in ("xmsd", "xmsr"):
    gate_pin(ch1, "nd", n_row[name])
    drain_pin(ch1, "VDET" if name.startswith("xmsd") else "sr", n_row[name])
gate_pin(ch1, "y", xm2)
drain_pin(ch1, "d2", xm2)
ch1.pin("x", x_riser_x, x_riser)
gate_pin(ch1, "d2", n_row["xmf"])
drain_pin(ch1, "pg", n_row["xmf"])
for name in ("xmdet_a", "xmrep_a", "xmrep_b", "xmdet_b"):
    detector = name.startswith("xmdet")
    gate_pin(ch1, "gd" if detector else "gr", n_row[name])
    drain_pin(ch1, "sd" if detector else "sr", n_row[name])
ch1.finish()

# pmos row in one well over its vdd tap
p_y = ch1.top + 1.2
p_right = left + row_width(P_ROW)
p_rail = dev.tap_bar(top, db.DBox(left, p_y - 1.0, p_right, p_y - 0.4), "n")["met1"]
p_row = place_row(P_ROW, left, p_y)
dev.rect(top, "met1", p_rail.left, p_rail.bottom, bus_x["VDD"] + 0.3, p_rail.top)
stack("VDD", bus_x["VDD"], p_rail.center().y, "met1", "met3")
bus_ends.setdefault("VDD", []).append(p_rail.center().y)
for name in ("copy_dummy_left", "copy_dummy_right"):
    tie(p_row[name], p_rail)
for name in ("xmpa", "xmpb", "xmpn", "xmp1", "xmpd"):
    bottom_to(p_row[name], p_rail)
dev.diode(top, p_row["xmpd"])
p_top = max(device["drain"].top for device in p_row.values())
well_top = p_y + max(params["w"] for _, (_, params), _ in P_ROW) + 0.5
dev.rect(top, "nwell", left - 0.5, p_y - 1.5, p_right + 0.5, well_top)

ch2 = Channel(p_top, ["IDB", "y", "d2", "nd", "pg", "vb", "gr", "sr", "VREF", "x", "VDET", "sd", "VSS", "gd"],
              clear_above=0.9)
for name, net in (("xmpa", "d2"), ("xmpb", "vb"), ("xmpn", "nd")):
    gate_pin(ch2, "pg", p_row[name])
    drain_pin(ch2, net, p_row[name])
gate_pin(ch2, "IDB", p_row["xmp1"])
drain_pin(ch2, "y", p_row["xmp1"])
drain_pin(ch2, "IDB", p_row["xmpd"])

# resistor row: every segment drawn alone, then one implant cover for the whole row
body_y = ch2.top + 2.05
heads = []
for index, (chain, which) in enumerate(ORDER):
    length = which if chain == "dummy" else CHAINS[chain][0]
    segment = dev.res_segments(top, left + 0.5 + index * RES_PITCH, body_y, length, 1, 0.35)
    heads.append(segment["heads"][0])
poly = db.DBox(left + 0.5, body_y - 2.08, left + 0.5 + array_width, body_y + max(l for l, _ in CHAINS.values()) + 2.08)
dev.rect_box(top, "psdm", dev.grow(poly, 0.11))
dev.rect_box(top, "npc", dev.grow(poly, 0.095))
rpm = dev.rect_box(top, "rpm", dev.grow(poly, 0.20))


def strap(first, second, end):
    """Joins two heads at one end, on met1 when they are neighbours and on met2 over the others."""
    one, two = heads[min(first, second)][end], heads[max(first, second)][end]
    if abs(first - second) == 1:
        if end == 0:
            dev.rect(top, "met1", one.left, one.bottom, two.right, one.bottom + 0.4)
        else:
            dev.rect(top, "met1", one.left, one.top - 0.4, two.right, one.top)
        return
    y = one.center().y
    dev.via_stack(top, one.center().x, y, "met1", "met2")
    dev.via_stack(top, two.center().x, y, "met1", "met2")
    dev.rect(top, "met2", one.center().x - 0.16, y - 0.16, two.center().x + 0.16, y + 0.16)


# pins of each chain's free ends, (net, index, end) with end 0 at the bottom
res_pins = []
positions = {}
for index, (chain, which) in enumerate(ORDER):
    positions.setdefault(chain, {})[which] = index
for chain, (_, nets) in CHAINS.items():
    count = len(nets) - 1
    for segment in range(count - 1):
        strap(positions[chain][segment], positions[chain][segment + 1], 1 if segment % 2 == 0 else 0)
    res_pins.append((nets[0], positions[chain][0], 0))
    res_pins.append((nets[-1], positions[chain][count - 1], 1 if count % 2 else 0))
last = len(ORDER) - 1
res_pins += [("VSS", 0, 0), ("VSS", 0, 1), ("VSS", last, 0)]
strap(last - 1, last, 1)

for net, index, end in res_pins:
    if end == 0:
        ch2.pin(net, heads[index][0].center().x, heads[index][0])
ch2.finish()

# coupling capacitors in a column beside the resistors, their plates reached on met4 from the right
column = {}
y = body_y - 2.0
for index, (name, side, top_net, bottom_net) in enumerate(COLUMN):
    if index:
        y += PLATE_GAP
    column[name] = dev.mim_cap(top, column_left, y, side, side)
    column[name]["nets"] = (top_net, bottom_net)
    y += side
column_top = y
for name, tile in column.items():
    net, y = tile["nets"][0], tile["capm"].center().y
    draw(net, "met4", tile["top"].right - 2.0, y - STRAP / 2, bus_x[net] + BUS / 2, y + STRAP / 2)
    stack(net, bus_x[net], y, "met3", "met4")
    bus_ends.setdefault(net, []).append(y)

# xi leaves the coupling plate on a tab and runs on met4 to the right edge
cc = column["xcc"]
xi_y = cc["capm"].top - 2.0
dev.rect(top, "met3", cc["bottom"].right - 0.5, xi_y - 0.6, cc["capm"].right + 1.8, xi_y + 0.6)
stack("XI", cc["capm"].right + 1.3, xi_y, "met3", "met4")
block_right = bus_x[BUSES[-1]] + 1.5
xi_strap = draw("XI", "met4", cc["capm"].right + 1.0, xi_y - STRAP / 2, block_right, xi_y + STRAP / 2)

# mim row c faces down into channel 3, row b above it faces up into channel 4
ch3 = Channel(max(rpm.top, column_top + 0.2), ["VSS", "VREF", "y", "vb", "VDET"], clear_above=MIM_CLEAR)
for net, index, end in res_pins:
    if end == 1:
        ch3.pin(net, heads[index][1].center().x, heads[index][1])


def mim_row(tiles, x, y):
    """Tiles left to right with their capm bottoms at y."""
    placed = {}
    for index, (name, side, top_net, bottom_net) in enumerate(tiles):
        if index:
            x += CAP_GAP if bottom_net == tiles[index - 1][3] else PLATE_GAP
        placed[name] = dev.mim_cap(top, x, y, side, side)
        placed[name]["nets"] = (top_net, bottom_net)
        x += side
    return placed


c_y = ch3.top
row_c = mim_row(MIM_C, left, c_y)
for name, tile in row_c.items():
    ch3.pin(tile["nets"][0], tile["capm"].center().x, tile["top"], "met4", STRAP)
ch3.finish()

b_y = c_y + max(side for _, side, _, _ in MIM_C) + PLATE_GAP
row_b = mim_row(MIM_B, left, b_y)
b_top = max(tile["capm"].top for tile in row_b.values())
ch4 = Channel(b_top, ["sd", "d2", "VDD", "sr"], clear_below=MIM_CLEAR)
for name, tile in row_b.items():
    ch4.pin(tile["nets"][0], tile["capm"].center().x, tile["top"], "met4", STRAP)
cd2 = row_b["xcd2"]
ch4.pin("VDD", cd2["capm"].left + 1.0, cd2["bottom"], "met3", STRAP)
ch4.finish()

# shared vss plate of rows b and c, and the plate of xccr, joined to the vss bus on met3
plate_c = dev.join(*[tile["bottom"] for tile in row_c.values()])
plate_b = dev.join(row_b["xchd"]["bottom"], row_b["xchr"]["bottom"])
dev.rect(top, "met3", plate_b.left, plate_c.top - 0.5, plate_b.right, plate_b.bottom + 0.5)
for plate in (plate_c, plate_b, column["xccr"]["bottom"]):
    dev.rect(top, "met3", plate.left, plate.bottom, plate.right, plate.top)
    dev.rect(top, "met3", plate.right - 0.5, plate.center().y - 1.0, bus_x["VSS"] + BUS / 2, plate.center().y + 1.0)
    bus_ends["VSS"].append(plate.center().y)

# buses and ports
buses = {}
for net, x in bus_x.items():
    ends = bus_ends[net]
    buses[net] = draw(net, "met3", x - BUS / 2, min(ends) - 0.5, x + BUS / 2, max(ends) + 0.5)
for net in ("VDD", "VSS", "IDB", "VDET", "VREF"):
    dev.port(top, net, "met3", buses[net])
dev.port(top, "XI", "met4", db.DBox(block_right - 1.0, xi_strap.bottom, block_right, xi_strap.top))
for net in ("y", "x", "d2", "pg", "vb", "nd", "sd", "sr", "gd", "gr"):
    dev.label(top, net, "met3", bus_x[net], buses[net].center().y)


# spacing of routed shapes between nets
def check_spacing():
    space = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
    dbu = layout.dbu
    faults = []
    for metal, nets in routed.items():
        regions = {net: db.Region([box.to_itype(dbu) for box in boxes]) for net, boxes in nets.items()}
        names = sorted(regions)
        for index, first in enumerate(names):
            grown = regions[first].sized(int(round(space[metal] / dbu)) - 1)
            for second in names[index + 1:]:
                clash = grown & regions[second]
                if not clash.is_empty():
                    faults.append("%s: %s and %s near %s" % (metal, first, second, clash.bbox().to_dtype(dbu)))
    if faults:
        raise SystemExit("routing clash\n" + "\n".join(faults))


check_spacing()

gds_path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/xo_detector.gds"
dev.save(layout, gds_path)

# picture for the documentation: layout/xo_detector.py build/gds/xo_detector.gds doc/layout_detector.png
if len(sys.argv) > 2:
    dev.picture(gds_path, sys.argv[2], "layout/xo_detector.py", 600, 1000)
