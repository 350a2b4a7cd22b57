import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

layout, top = dev.new_layout("devtest")


def place(draw, left, *args, **kwargs):
    """Draws a device with its outline starting at x = left and its own origin at y = 0."""
    outline = dev.footprint(draw, *args, **kwargs)
    return draw(top, left - outline.left, 0.0, *args, **kwargs)


# nfets on one substrate ring row
n1 = place(dev.nfet, 0.0, w=2.0, l=0.5, nf=4, gate_pads="l")
n2 = place(dev.nfet, n1["bbox"].right + 1.0, w=1.0, l=2.0, nf=3, gate_pads="l")
dev.rect(top, "met1", n1["body"]["b"].left, n1["body"]["b"].bottom, n2["body"]["b"].right, n1["body"]["b"].top)

# pfets, each in its own well
p1 = place(dev.pfet, n2["bbox"].right + 2.0, w=2.0, l=0.5, nf=4, gate_pads="l")
p2 = place(dev.pfet, p1["bbox"].right + 1.5, w=4.0, l=2.0, nf=2, gate_pads="l")

# resistors
chain = place(dev.res_series, p2["bbox"].right + 2.0, l=8.0, n=4, w=0.35)
single = place(dev.res_high_po, chain["bbox"].right + 1.0, l=4.0, w=0.69)

# mim tile
cap = place(dev.mim_cap, single["bbox"].right + 3.0, 10.0, 10.0)

# ports
for name, metal, box in (
    ("N1D", "met1", n1["drain"]), ("N1G", "met1", n1["gate"][0]), ("N1S", "met1", n1["source"]),
    ("N2D", "met1", n2["drain"]), ("N2G", "met1", n2["gate"][0]), ("N2S", "met1", n2["source"]),
    ("P1D", "met1", p1["drain"]), ("P1G", "met1", p1["gate"][0]), ("P1S", "met1", p1["source"]),
    ("P1B", "met1", p1["body"]["b"]),
    ("P2D", "met1", p2["drain"]), ("P2G", "met1", p2["gate"][0]), ("P2S", "met1", p2["source"]),
    ("P2B", "met1", p2["body"]["b"]),
    ("RA", "met1", chain["a"]), ("RB", "met1", chain["b"]),
    ("QA", "met1", single["a"]), ("QB", "met1", single["b"]),
    ("CT", "met4", cap["top"]), ("CB", "met3", cap["bottom"]),
    ("VSS", "met1", n1["body"]["b"]),
):
    dev.port(top, name, metal, box)

dev.save(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/devtest.gds")
