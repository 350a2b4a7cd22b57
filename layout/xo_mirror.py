import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

layout, top = dev.new_layout("xo_mirror")

# device drawings: the 40/2 unit as two fingers of 20, the 20/4 sink as one
# every finger is a device of its own in the extracted netlist, so dummies get one finger each
UNIT = (dev.pfet, dict(w=20.0, l=2.0, nf=2))
UNIT_EDGE = (dev.pfet, dict(w=20.0, l=2.0, nf=1))
ROW_DUMMY = (dev.pfet, dict(w=2.0, l=2.0, nf=1))
CASCODE = (dev.pfet, dict(w=20.0, l=0.5, nf=1))
GROUP_CASCODE = (dev.pfet, dict(w=20.0, l=0.5, nf=10))
BIAS_DIODE = (dev.pfet, dict(w=6.0, l=2.0, nf=1))
PSWITCH = (dev.pfet, dict(w=2.0, l=0.15, nf=1))
SINK = (dev.nfet, dict(w=20.0, l=4.0, nf=1))
CORE_SINK = (dev.nfet, dict(w=18.0, l=4.0, nf=1))
FLOOR = (dev.nfet, dict(w=2.0, l=4.0, nf=1))
STEAL = (dev.nfet, dict(w=8.0, l=2.0, nf=1))
STEAL_RESISTOR = 12.0
NSWITCH = (dev.nfet, dict(w=2.0, l=0.15, nf=1))
NINVERTER = (dev.nfet, dict(w=1.0, l=0.15, nf=1))

GAP = 0.8
ROW_SPACE = 2.6
TRACK = 0.4
BUS = 0.5
BUS_PITCH = 1.0
SPINE = 1.0

# unit array: five rows of seven inside a ring of dummies (D)
# every group is point-symmetric about the centre, where the core master M3 sits
PATTERN = [
    "C A B C B A C",
    "B C A M1 A C B",
    "A B M0 M3 M2 B A",
    "B C A D A C B",
    "C A B C B A C",
]
ROLES = {
    "A": ("GA", "PD2"), "B": ("GB", "PD2"), "C": ("GC", "PD2"),
    "M0": ("PA", "IREF"), "M1": ("NG", "IREF"), "M2": ("PB2", "IREF"), "M3": ("PA2", "PD2"),
}
ARRAY_NETS = ["GA", "GB", "GC", "PD2", "IREF", "PA", "PA2", "PB2", "NG"]

# met2 track heights above the diffusion bottom of the cascode and sink rows
CASCODE_TRACKS = {
    "GA": 0.3, "GB": 1.05, "GC": 1.8, "PA": 2.55, "PB2": 3.3, "PA2": 4.05, "IREF": 4.8,
    "NC": 5.55, "PD2": 6.3, "VPC": 7.05, "VPCT": 7.8, "TMB": 8.55, "TM": 9.3,
}
SINK_TRACKS = {"VPC": 0.3, "NG": 1.2, "PD2": 2.1, "NC": 3.0, "VPCT": 4.5, "TMB": 5.4, "TM": 6.3}
BUSES = ["GA", "GB", "GC", "PA", "PB2", "PA2", "IREF", "NG", "PD2", "NC", "VPC", "VPCT", "TMB", "TM"]

tracks = {}


def outline(device):
    draw, params = device
    return dev.footprint(draw, ring=False, **params)


def place(device, left, y):
    """Device with its outline starting at x = left and its diffusion bottom at y."""
    draw, params = device
    return draw(top, left - outline(device).left, y, ring=False, **params)


def place_row(devices, left, y):
    """Devices side by side from left, GAP apart; returns them by name and the row's right edge."""
    placed = {}
    for name, device, lift in devices:
        placed[name] = place(device, left, y + lift)
        left += outline(device).width() + GAP
    return placed, left - GAP


def drop(net, x, y):
    """Via from met1 at (x, y) up to the net's met2 track at height y."""
    dev.via_stack(top, x, y, "met1", "met2")
    tracks.setdefault((net, dev.snap(y)), []).append(x)


def gate_to(device, y):
    """met1 from the gate pad up or down to height y; returns the x of the run."""
    pad = device["gate"][0]
    dev.rect(top, "met1", pad.left, min(y - 0.165, pad.bottom), pad.right, max(y + 0.165, pad.top))
    return pad.center().x


def drain_to(device, y):
    """met1 from the drain bar of a one-finger device up to height y; returns its x."""
    bar = device["drain"]
    dev.rect(top, "met1", bar.left, bar.bottom, bar.right, max(y + 0.165, bar.top))
    return bar.center().x


def tie(device, rail):
    """Dummy with gate and drain on its source rail."""
    dev.diode(top, device)
    pad = device["gate"][0]
    dev.rect(top, "met1", pad.left, rail.bottom, pad.right, pad.top)


def source_to(device, rail):
    bar = device["source"]
    dev.rect(top, "met1", bar.left, rail.top - 0.1, bar.right, bar.bottom + 0.1)


def sources(device):
    return device["strips"][0::2]


def drains(device):
    return device["strips"][1::2]


# floor plan from the bottom: sink row, substrate tap, well edge, cascode row, unit array
# the 20 um sinks get a substrate tap above them as well, so that no n+ lies beyond 15 um of one
spine_left = 0.0
left = spine_left + SPINE + 1.0
sink_y = 0.0
substrate_tap = (sink_y + SINK[1]["w"] + 1.6, sink_y + SINK[1]["w"] + 2.2)
well_bottom = substrate_tap[1] + 0.4
cascode_tap = (well_bottom + 0.3, well_bottom + 0.9)
cascode_y = cascode_tap[1] + 1.0
array_y = cascode_y + GROUP_CASCODE[1]["w"] + ROW_SPACE
rails = []

# unit array, each row over its own well tap rail, which its sources sit on
# the dummy rows above and below are narrow, one finger centred in each column
column_width = [outline(UNIT_EDGE).width()] + [outline(UNIT).width()] * 7 + [outline(UNIT_EDGE).width()]
column_left = [left]
for width in column_width[:-1]:
    column_left.append(column_left[-1] + width + GAP)
array_right = column_left[8] + column_width[8]
row_dummy_width = outline(ROW_DUMMY).width()

row_w = [ROW_DUMMY[1]["w"]] + [UNIT[1]["w"]] * 5 + [ROW_DUMMY[1]["w"]]
row_y = [array_y]
for w in row_w[:-1]:
    row_y.append(row_y[-1] + w + ROW_SPACE)

for row, y in enumerate(row_y):
    rail = dev.tap_bar(top, dev.db.DBox(spine_left, y - 1.0, array_right, y - 0.4), "n")["met1"]
    rails.append(rail)
    if row in (0, 6):
        for column in range(9):
            tie(place(ROW_DUMMY, column_left[column] + (column_width[column] - row_dummy_width) / 2, y), rail)
        continue
    roles = PATTERN[row - 1].split()
    nets = [net for net in ARRAY_NETS if any(net in ROLES.get(role, ()) for role in roles)]
    for column in range(9):
        edge = column in (0, 8)
        device = place(UNIT_EDGE if edge else UNIT, column_left[column], y)
        role = "D" if edge else roles[column - 1]
        if role == "D":
            tie(device, rail)
            continue
        drain_net, gate_net = ROLES[role]
        for strip in drains(device):
            drop(drain_net, strip.center().x, y + 0.8 + 1.2 * nets.index(drain_net))
        gate_y = y + 0.8 + 1.2 * nets.index(gate_net)
        drop(gate_net, gate_to(device, gate_y), gate_y)

# cascode row, its tap rail held below the source bars, which are not vdd
y = cascode_y
rail = dev.tap_bar(top, dev.db.DBox(spine_left, cascode_tap[0], array_right, cascode_tap[1]), "n")["met1"]
rails.append(rail)
cascodes, cascode_right = place_row([
    ("xpinv", PSWITCH, 0.0), ("xpoff", PSWITCH, 0.0), ("xpvc", BIAS_DIODE, 0.0),
    ("xpc0", CASCODE, 0.0), ("xpc2", CASCODE, 0.0), ("xpc3", CASCODE, 0.0),
    ("xpca", GROUP_CASCODE, 0.0), ("xpcb", GROUP_CASCODE, 0.0), ("xpcc", GROUP_CASCODE, 0.0),
], left, y)
height = {net: y + offset for net, offset in CASCODE_TRACKS.items()}

for name in ("xpinv", "xpoff", "xpvc"):
    source_to(cascodes[name], rail)
drop("TM", gate_to(cascodes["xpinv"], height["TM"]), height["TM"])
drop("TMB", drain_to(cascodes["xpinv"], height["TMB"]), height["TMB"])
drop("TMB", gate_to(cascodes["xpoff"], height["TMB"]), height["TMB"])
drop("VPCT", drain_to(cascodes["xpoff"], height["VPCT"]), height["VPCT"])
dev.diode(top, cascodes["xpvc"])
drop("VPC", gate_to(cascodes["xpvc"], height["VPC"]), height["VPC"])
for name, source, gate, drain in (("xpc0", "PA", "VPC", "IREF"), ("xpc2", "PB2", "VPC", "NC"),
                                  ("xpc3", "PA2", "VPC", "PD2"), ("xpca", "GA", "VPC", None),
                                  ("xpcb", "GB", "VPCT", None), ("xpcc", "GC", "VPCT", None)):
    device = cascodes[name]
    for strip in sources(device):
        drop(source, strip.center().x, height[source])
    if drain:
        for strip in drains(device):
            drop(drain, strip.center().x, height[drain])
    drop(gate, gate_to(device, height[gate]), height[gate])

# group cascode drains
first, last = cascodes["xpca"]["drain"], cascodes["xpcc"]["drain"]
dev.port(top, "IB", "met1", dev.rect(top, "met1", first.left, first.bottom, last.right, last.top))

dev.rect(top, "nwell", spine_left - 0.5, well_bottom, max(array_right, cascode_right) + 0.5,
         row_y[-1] + row_w[-1] + 1.73)

# sink row on the vss rail, the small nmos devices at its left end
# the pass and steal devices sit 0.8 higher, so that their source bars (vpc, the steal resistor)
# clear the rail
y = sink_y
switches, switch_right = place_row([("xninv", NINVERTER, 0.0), ("xnpass", NSWITCH, 0.8)], left, y)
resistor_x = switch_right + GAP + 0.5
resistor_y = y + 2.6
steal_resistor = dev.res_high_po(top, resistor_x, resistor_y, STEAL_RESISTOR)
sinks, sink_right = place_row([
    ("xnst", STEAL, 0.8),
    ("dummy_left", SINK, 0.0), ("xnls", SINK, 0.0), ("xndb", SINK, 0.0), ("xnc", SINK, 0.0),
    ("xnb", SINK, 0.0), ("xncc", CORE_SINK, 0.0), ("xnfl", FLOOR, 0.0), ("xnota", SINK, 0.0),
    ("xnbuf", SINK, 0.0), ("xnvc", SINK, 0.0), ("dummy_right", SINK, 0.0),
], steal_resistor["bbox"].right + GAP, y)
sinks.update(switches)
vss = dev.tap_bar(top, dev.db.DBox(spine_left, y - 1.0, sink_right, y - 0.4), "p")["met1"]
upper = dev.tap_bar(top, dev.db.DBox(spine_left, substrate_tap[0], sink_right, substrate_tap[1]), "p")["met1"]
dev.rect(top, "met1", spine_left, vss.bottom, spine_left + SPINE, upper.top)
height = {net: y + offset for net, offset in SINK_TRACKS.items()}

drop("TM", gate_to(sinks["xninv"], height["TM"]), height["TM"])
drop("TMB", drain_to(sinks["xninv"], height["TMB"]), height["TMB"])
drop("TMB", gate_to(sinks["xnpass"], height["TMB"]), height["TMB"])
drop("VPCT", drain_to(sinks["xnpass"], height["VPCT"]), height["VPCT"])
drop("VPC", sinks["xnpass"]["source"].center().x, height["VPC"])
drop("NC", drain_to(sinks["xnst"], height["NC"]), height["NC"])
dev.port(top, "VCTRL", "met1", sinks["xnst"]["gate"][0])

# steal resistor, its lower head on the steal source and its upper head on the substrate tap
head, source = steal_resistor["a"], sinks["xnst"]["source"]
dev.rect(top, "met1", head.left, source.bottom, source.right, source.top)
dev.rect(top, "met1", head.left, source.bottom, head.right, head.top)
head = steal_resistor["b"]
dev.rect(top, "met1", head.left, head.bottom, head.right, upper.top)

for name in ("dummy_left", "dummy_right"):
    tie(sinks[name], vss)
for name in ("xnc", "xnb"):
    dev.diode(top, sinks[name])
for name, gate, drain in (("xnls", "NG", None), ("xndb", "NG", None), ("xnc", "NC", None), ("xnb", "NG", None),
                          ("xncc", "NC", "PD2"), ("xnfl", "NG", "PD2"), ("xnota", "NG", None), ("xnbuf", "NG", None),
                          ("xnvc", "NG", "VPC")):
    device = sinks[name]
    drop(gate, gate_to(device, height[gate]), height[gate])
    if drain:
        for strip in drains(device):
            drop(drain, strip.center().x, height[drain])
for name, port in (("xnls", "ILS"), ("xndb", "IDB"), ("xnota", "IOTA"), ("xnbuf", "IBUF")):
    dev.port(top, port, "met1", sinks[name]["drain"])
dev.port(top, "VSS", "met1", vss)

# met3 buses at the right, each joining the met2 tracks of its net
bus_left = max(array_right, cascode_right) + 1.5
bus_x = {net: bus_left + index * BUS_PITCH for index, net in enumerate(BUSES)}
ends = {}
for (net, y), xs in tracks.items():
    if net in bus_x:
        xs = xs + [bus_x[net]]
        dev.via_stack(top, bus_x[net], y, "met2", "met3")
        ends.setdefault(net, []).append(y)
    dev.wire(top, "met2", min(xs), y, max(xs), y, TRACK)
buses = {net: dev.wire(top, "met3", x, min(ends[net]), x, max(ends[net]), BUS) for net, x in bus_x.items()}
dev.port(top, "IREF", "met3", buses["IREF"])
dev.port(top, "TM", "met3", buses["TM"])
for net in ("VPC", "PD2", "GA", "GB", "GC"):
    dev.label(top, net, "met3", bus_x[net], buses[net].center().y)

# vdd spine across the well tap rails
spine = dev.rect(top, "met1", spine_left, min(rail.bottom for rail in rails), spine_left + SPINE,
                 max(rail.top for rail in rails))
dev.port(top, "VDD", "met1", spine)

gds_path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/xo_mirror.gds"
dev.save(layout, gds_path)

# picture for the documentation: layout/xo_mirror.py build/gds/xo_mirror.gds doc/layout_mirror.png
if len(sys.argv) > 2:
    dev.picture(gds_path, sys.argv[2], "layout/xo_mirror.py", 500, 1080)
