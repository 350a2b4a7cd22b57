import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

layout, top = dev.new_layout("xo_core")

CA_TILE = 34.0
CB_TILE = 38.0
FOOT_TILE = 32.0
TILE_SPACING = 1.0
MIM_GAP = 3.0
ROW_GAP = 4.0
DEVICE_GAP = 2.0
STRAP = 2.0

m1_args = dict(w=14.0, l=0.5, nf=20, gate_pads="l", ring_metal="b")
rb_args = dict(l=39.1, n=16, w=0.35)
rls_args = dict(l=42.0, w=0.35)


def tile_straps(tops, columns):
    """met4 straps across the gaps between the top plates of one array."""
    for index, plate in enumerate(tops):
        if index % columns < columns - 1:
            right = tops[index + 1]
            y = plate.center().y
            dev.rect(top, "met4", plate.right - 1.0, y - STRAP / 2, right.left + 1.0, y + STRAP / 2)
        if index + columns < len(tops):
            above = tops[index + columns]
            x = plate.center().x
            dev.rect(top, "met4", x - STRAP / 2, plate.top - 1.0, x + STRAP / 2, above.bottom + 1.0)


def strap_to(plate, stack, y):
    """met4 from a via stack at height y sideways over a top plate, then down or up into it."""
    x = plate.right - STRAP if plate.center().x < stack.center().x else plate.left + STRAP
    strap = dev.rect(top, "met4", min(x - STRAP / 2, stack.left), y - STRAP / 2, max(x + STRAP / 2, stack.right), y + STRAP / 2)
    inside = min(max(y, plate.bottom + STRAP), plate.top - STRAP)
    dev.rect(top, "met4", x - STRAP / 2, min(y, inside) - STRAP / 2, x + STRAP / 2, max(y, inside) + STRAP / 2)
    return strap


# outlines
m1_outline = dev.footprint(dev.nfet, **m1_args)
rb_outline = dev.footprint(dev.res_series, **rb_args)
rls_outline = dev.footprint(dev.res_high_po, **rls_args)

middle_half = m1_outline.width() / 2 + DEVICE_GAP + rb_outline.width()
cb_side = 2 * CB_TILE + TILE_SPACING
ca_side = 2 * CA_TILE + TILE_SPACING

# load capacitors, xi on the left and xo on the right, centred on one axis
ca_left = 0.0
centre_x = ca_left + ca_side + MIM_GAP + middle_half
cb_left = centre_x + middle_half + MIM_GAP
ca = dev.mim_array(top, ca_left, (cb_side - ca_side) / 2, CA_TILE, CA_TILE, 2, 2, TILE_SPACING)
cb = dev.mim_array(top, cb_left, 0.0, CB_TILE, CB_TILE, 2, 2, TILE_SPACING)
tile_straps(ca["tops"], 2)
tile_straps(cb["tops"], 2)

# foot capacitor under the device row
foot = dev.mim_cap(top, centre_x - FOOT_TILE / 2, 0.0, FOOT_TILE, FOOT_TILE)

# device row: r_b, m1, r_ls, resistor bodies from body_y
body_y = FOOT_TILE + ROW_GAP - rls_outline.bottom
rls_top = body_y + rls_outline.top
m1 = dev.nfet(top, centre_x - m1_outline.center().x, rls_top - m1_outline.top, **m1_args)
rb = dev.res_series(top, m1["bbox"].left - DEVICE_GAP - rb_outline.right, body_y, **rb_args)
rls = dev.res_high_po(top, m1["bbox"].right + DEVICE_GAP - rls_outline.left, body_y, **rls_args)

# vss: sources to the ring, ring down to the foot plate, plates joined in met3
ring = m1["body"]["b"]
dev.rect(top, "met1", m1["source"].left, ring.top - 0.1, m1["source"].right, m1["source"].bottom + 0.1)
vss_y = foot["capm"].top + 2.0
vss = dev.via_stack(top, centre_x, vss_y, "met1", "met3", 2, 2)
dev.rect(top, "met1", centre_x - 0.5, vss["met1"].bottom, centre_x + 0.5, ring.top)
dev.rect(top, "met3", vss["met3"].left, foot["bottom"].top - 0.1, vss["met3"].right, vss["met3"].top)
bridge_top = min(ca["bottom"].bottom, foot["bottom"].top) + 3.0
dev.rect(top, "met3", ca["bottom"].right - 1.0, max(ca["bottom"].bottom, foot["bottom"].bottom),
         foot["bottom"].left + 1.0, bridge_top)
dev.rect(top, "met3", foot["bottom"].right - 1.0, foot["bottom"].bottom, cb["bottom"].left + 1.0,
         foot["bottom"].bottom + 3.0)

# xi: gate, the free end of r_b and the ca plates
gate = m1["gate"][0]
xi_gate = dev.via_stack(top, gate.center().x, gate.center().y, "met1", "met4")
xi_strap = strap_to(ca["tops"][3], xi_gate["met4"], gate.center().y)
rb_end = rb["a"]
xi_rb = dev.via_stack(top, rb_end.center().x, rb_end.center().y, "met1", "met4")
strap_to(ca["tops"][1], xi_rb["met4"], rb_end.center().y)

# xo: drains, the top of r_ls and the cb plates
drain = m1["drain"]
xo_x = rls["bbox"].right + 1.5
xo = dev.via_stack(top, xo_x, drain.center().y, "met1", "met4")
dev.rect(top, "met1", drain.right - 0.5, drain.bottom, xo["met1"].right, drain.top)
head = rls["b"]
dev.rect(top, "met1", head.left, min(head.bottom, drain.bottom), head.right, max(head.top, drain.top))
xo_strap = strap_to(cb["tops"][2], xo["met4"], drain.center().y)

# ils: foot of r_ls, the other end of r_b and the foot plate's top
ils_y = rb["b"].center().y
ils_rb = dev.via_stack(top, rb["b"].center().x, ils_y, "met1", "met2")
ils_rls = dev.via_stack(top, rls["a"].center().x, ils_y, "met1", "met2")
ils_line = dev.rect(top, "met2", ils_rb["met2"].left, ils_y - 0.25, ils_rls["met2"].right, ils_y + 0.25)
ils_x = centre_x - FOOT_TILE / 4
ils = dev.via_stack(top, ils_x, ils_y, "met2", "met4")
dev.rect(top, "met4", ils_x - STRAP / 2, foot["top"].top - 2.0, ils_x + STRAP / 2, ils["met4"].top)

# ports
dev.port(top, "XI", "met4", xi_strap)
dev.port(top, "XO", "met4", xo_strap)
dev.port(top, "ILS", "met2", ils_line)
dev.port(top, "VSS", "met1", ring)

gds_path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/xo_core.gds"
dev.save(layout, gds_path)

# picture for the documentation: layout/xo_core.py build/gds/xo_core.gds doc/layout_core.png
if len(sys.argv) > 2:
    dev.picture(gds_path, sys.argv[2], "layout/xo_core.py")
