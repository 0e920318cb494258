# SQUEF SL driver
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from squef_draw import Sheet  # noqa: E402

GDS = os.environ.get("SQUEF_GDS", "build/gds/squef_sldrv.gds")


sheet = Sheet("squef_sldrv")
box, label, pcell, cuts, stack = sheet.box, sheet.label, sheet.pcell, sheet.cuts, sheet.stack
contact_row, tap, pin, drop, row = sheet.contact_row, sheet.tap, sheet.pin, sheet.drop, sheet.row

# Switch current density. The kit's technology LEF gives DC limits of 1 mA/um for Metal1, 2 mA/um
# for Metal2 to Metal4 and 0.4 mA for each Via1 to Via3 cut, applied here as the 125 C rule. The
# 22 mA of a program pulse splits over the 100 PMOS fingers, so an inner strip carries two fingers'
# 0.44 mA. The VPGM and SL buses are 4 um of Metal2 to Metal4 (24 mA) with vias between their
# layers. The pull-down carries only read current, but is drawn to the same rule, each strip a
# 0.58 um stack of Metal2 to Metal4 over 20 cuts of every via, 0.25 um from the next at the 0.83 um
# finger pitch (Mn.e asks 0.24 um beside a line wider than 0.39 um).
#
# The pull-up's VPGM strips are 0.5 um of Metal2 alone (1 mA) over 20 Via1 cuts, and its SL strips
# 0.5 um of Metal4 alone, reached through four stacks of two cuts a level (3.2 mA). Stacked strips
# of both nets side by side put 343 fF between SL and VPGM, and a released SL, which floats,
# followed every dip of VPGM and drove the charge through its fuses. Between the stacks the PCell's
# 0.16 um of Metal1 carries at most the 0.09 mA of 1.25 um of finger.
PULLUP_W, PULLUP_FINGERS, PULLUP_L = 1000, 100, 0.4
PULLDOWN_W, PULLDOWN_FINGERS, PULLDOWN_L = 48, 8, 0.45
BUS = 4.0
STACK = ("Metal2", "Metal3", "Metal4")
VIAS = ("Via1", "Via2", "Via3")
SL_STACKS = 4


def bus(x1, y1, x2, y2):
    """A Metal2 to Metal4 bus with Via2 and Via3 between its layers."""
    for metal in STACK:
        box(metal, x1, y1, x2, y2)
    for cut in ("Via2", "Via3"):
        cuts(cut, x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)


def stacked_strip(centre, y0, finger, half, bottom, top):
    """A Metal2 to Metal4 strip over 20 cuts of every via."""
    box("Metal1", centre - 0.13, y0, centre + 0.13, y0 + finger)
    for metal in STACK:
        box(metal, centre - half, bottom, centre + half, top)
    for cut in VIAS:
        cuts(cut, centre - 0.1, y0 + 0.05, centre + 0.1, y0 + finger - 0.05)


def vpgm_strip(centre, y0, finger, bottom, top):
    """A Metal2 strip over 20 Via1 cuts."""
    box("Metal1", centre - 0.105, y0, centre + 0.105, y0 + finger)
    cuts("Via1", centre - 0.1, y0 + 0.05, centre + 0.1, y0 + finger - 0.05)
    box("Metal2", centre - 0.25, bottom, centre + 0.25, top)


def sl_strip(centre, y0, finger, bottom, top):
    """A Metal4 strip on via stacks spread along the finger, with small pads on Metal2 and Metal3."""
    for index in range(SL_STACKS):
        y = y0 + (index + 0.5) * finger / SL_STACKS
        box("Metal1", centre - 0.105, y - 0.395, centre + 0.105, y + 0.395)
        for metal in ("Metal2", "Metal3"):
            box(metal, centre - 0.145, y - 0.395, centre + 0.145, y + 0.395)
        for cut in VIAS:
            cuts(cut, centre - 0.1, y - 0.35, centre + 0.1, y + 0.35)
    box("Metal4", centre - 0.25, bottom, centre + 0.25, top)


def switch(name, y0, w, fingers, l, half, low_to, high_to, low_even, split=False):
    """A finger array at y0 whose even and odd strips run down to low_to and up to high_to.

    low_even says whether the even strips take the lower bus; the others take the upper one. With
    split the lower strips are vpgm_strip and the upper ones sl_strip, else both are stacked.
    Returns the x of the gate bar's right end."""
    finger = w / fingers
    pitch = l + 0.38
    pcell(name, 0, y0, w=f"{w}u", l=f"{l}u", ng=fingers)
    for index in range(fingers + 1):
        centre = index * pitch + 0.15
        low = (index % 2 == 0) == low_even
        bottom, top = (low_to, y0 + finger) if low else (y0, high_to)
        if not split:
            stacked_strip(centre, y0, finger, half, bottom, top)
        elif low:
            vpgm_strip(centre, y0, finger, bottom, top)
        else:
            sl_strip(centre, y0, finger, bottom, top)
    gate_end = fingers * pitch + 0.3
    box("GatPoly", 0.34, y0 + finger + 0.18, gate_end - 0.34, y0 + finger + 0.75)
    contact_row(0.4, y0 + finger + 0.36, gate_end - 0.4, y0 + finger + 0.64)
    return gate_end


# ---------------------------------------------------------------------------------------------
# Pull-up XM10 on VPGM, its well on VDD

print("placing the pull-up and the pull-down")
PULLUP_Y = 0.0
pullup_finger = PULLUP_W / PULLUP_FINGERS
vpgm_bus = (PULLUP_Y - 2.0 - BUS, PULLUP_Y - 2.0)
sl_bus = (PULLUP_Y + pullup_finger + 1.0, PULLUP_Y + pullup_finger + 1.0 + BUS)
pullup_end = switch("pmosHV", PULLUP_Y, PULLUP_W, PULLUP_FINGERS, PULLUP_L, 0.25,
                    vpgm_bus[0], sl_bus[0] + 0.2, True, split=True)
BUS_X1, BUS_X2 = -1.0, pullup_end + 0.4
bus(BUS_X1, vpgm_bus[0], BUS_X2, vpgm_bus[1])
bus(BUS_X1, sl_bus[0], BUS_X2, sl_bus[1])
label("Metal4", "VPGM", BUS_X1 + 1.0, sum(vpgm_bus) / 2)
label("Metal4", "SL", BUS_X1 + 1.0, sum(sl_bus) / 2)

# Tie the pull-up's well under its VPGM strips
tap(-0.5, pullup_end + 0.5, PULLUP_Y - 1.05, "n")

# Shield each gate with a VDD Metal1 strip from the well tie. Without it the PCell's Metal1 of SL
# and VPGM face each other across every gate, some 30 fF in all.
for index in range(PULLUP_FINGERS):
    centre = 0.34 + PULLUP_L / 2 + index * (PULLUP_L + 0.38)
    box("Metal1", centre - 0.08, PULLUP_Y - 1.0, centre + 0.08, PULLUP_Y + pullup_finger + 0.1)

# ---------------------------------------------------------------------------------------------
# Pull-down XM11 above the SL bus, its VSS strips over the gate bar to a VSS bus

PULLDOWN_Y = sl_bus[1] + 2.0
pulldown_finger = PULLDOWN_W / PULLDOWN_FINGERS
vss_bus = (PULLDOWN_Y + pulldown_finger + 1.0, PULLDOWN_Y + pulldown_finger + 3.0)
pulldown_end = switch("nmosHV", PULLDOWN_Y, PULLDOWN_W, PULLDOWN_FINGERS, PULLDOWN_L, 0.29,
                      sl_bus[1] - 0.2, vss_bus[1], False)
bus(-0.2, vss_bus[0], pulldown_end + 0.2, vss_bus[1])

# Tie the substrate to VSS through the pull-down's source strips
tap(-0.3, pulldown_end + 0.3, PULLDOWN_Y - 0.7, "p")
for index in range(0, PULLDOWN_FINGERS + 1, 2):
    centre = index * (PULLDOWN_L + 0.38) + 0.15
    for metal in STACK:
        box(metal, centre - 0.29, PULLDOWN_Y - 0.9, centre + 0.29, PULLDOWN_Y)
    box("Via1", centre - 0.095, PULLDOWN_Y - 0.795, centre + 0.095, PULLDOWN_Y - 0.605)

# ---------------------------------------------------------------------------------------------
# Gate logic: the PMOS on VDD in the pull-up's well, then the NMOS, each listed as (w, l, gate of
# each finger, strips from the left)
X0 = pullup_end + 5.5
pmos = [
    (2, 0.4, ["SLENB"], ["VDD", "PGB"]),
    (0.5, 0.8, ["PGB"], ["VDD", "PG"]),
    (0.3, 4, ["SL"], ["VDD", "SLB"]),
    (0.5, 0.4, ["SLB"], ["VDD", "SLH"]),
    (1.5, 0.4, ["SLH", "SLEN", "SLREL"], ["VDD", None, None, "NG"]),
    (1, 0.4, ["LOADB"], ["VDD", "NG"]),
]
nmos = [
    (1, 0.45, ["SLENB"], ["VSS", "PGB"]),
    (0.3, 3, ["PGB"], ["VSS", "PG"]),
    (0.5, 1, ["PG"], ["SL", "BLD"]),
    (0.5, 1, ["SLRELB"], ["BLD", "VSS"]),
    (0.5, 0.45, ["SL"], ["VSS", "SLB"]),
    (0.3, 6, ["SLB"], ["VSS", "SLH"]),
    (1, 0.45, ["SLEN"], ["VSS", "NG"]),
    (0.3, 1, ["SLREL"], ["VSS", "NG"]),
    (0.3, 1, ["SLH"], ["VSS", "NG"]),
]

print("placing the gate logic")
pmos_end = row(pmos, X0, "p", "VDD")
nmos_start = pmos_end + 3.0
nmos_end = row(nmos, nmos_start, "n", "VSS")
box("NWell", -1.2, PULLUP_Y - 2.0, pmos_end + 1.2, 6.0)
box("NWell", -1.2, PULLUP_Y - 2.0, pullup_end + 0.62, PULLUP_Y + pullup_finger + 0.62)
box("Metal1", pullup_end, PULLUP_Y - 1.25, X0, PULLUP_Y - 0.85)
label("Metal1", "VDD", X0, -1.05)
label("Metal1", "VSS", nmos_start, -1.05)

# Take the VSS rail up to its track through the gap before the NMOS
box("Metal1", nmos_start - 1.0, -1.25, nmos_start - 0.4, -0.6)
box("Via1", nmos_start - 0.895, -1.145, nmos_start - 0.705, -0.955)
box("Metal2", nmos_start - 0.9, -1.2, nmos_start - 0.7, -0.9)
pin("VSS", nmos_start - 0.8, -1.05)

# Bring the switch gates, SL and VSS to the channel beside the switches
TAKE_X = pullup_end + 2.0
for y0, finger, end, net, x in ((PULLUP_Y, pullup_finger, pullup_end, "PG", TAKE_X),
                                (PULLDOWN_Y, pulldown_finger, pulldown_end, "NG", TAKE_X + 1.5)):
    box("Metal1", 0.34, y0 + finger + 0.3, x + 0.105, y0 + finger + 0.7)
    box("Via1", x - 0.095, y0 + finger + 0.405, x + 0.095, y0 + finger + 0.595)
    pin(net, x, y0 + finger + 0.5)
box("Metal4", BUS_X2 - 0.5, sl_bus[0] + 1.0, TAKE_X + 0.8, sl_bus[0] + 2.0)
drop("SL", TAKE_X + 0.7, sl_bus[0] + 1.5)
box("Metal4", pulldown_end, vss_bus[0] + 0.5, TAKE_X + 2.6, vss_bus[0] + 1.5)
drop("VSS", TAKE_X + 2.5, vss_bus[0] + 1.0)

# ---------------------------------------------------------------------------------------------
# Sense delay capacitor XC1 above the channel


def mim(x, y, w, l, net):
    """One cap_cmim with its top plate taken out through a TopMetal1 tab to a stack onto its track."""
    pcell("cmim", x, y, w=f"{w}u", l=f"{l}u")
    tab_y = y - 0.6 - 1.6
    box("TopMetal1", x + w / 2 - 0.82, y + l / 2, x + w / 2 + 0.82, tab_y - 0.82)
    box("Metal5", x + w / 2 - 0.31, tab_y - 0.31, x + w / 2 + 0.31, tab_y + 0.31)
    box("TopVia1", x + w / 2 - 0.21, tab_y - 0.21, x + w / 2 + 0.21, tab_y + 0.21)
    stack(x + w / 2, tab_y, 4, 5, 0.62, 0.62)
    drop(net, x + w / 2, tab_y)
    stack(x - 0.3, y + l / 2, 4, 5)
    drop("VSS", x - 0.3, y + l / 2)


CHANNEL = 8.0
channel_top = CHANNEL + 0.6 * (len(sheet.tracks) + 1)
mim(X0 + 4.0, channel_top + 4.0, 10, 10, "SLH")
box("TGO", -2.0, PULLUP_Y - 2.5, nmos_end + 2.0, vss_bus[1] + 0.5)

# ---------------------------------------------------------------------------------------------
print(f"routing {len(sheet.tracks)} nets in the channel")
ys = sheet.route(CHANNEL)

# Lengthen the short tracks of single-stub nets to the Metal3 minimum area (M3.d)
for net, y in ys.items():
    start = min(x for x, _, _ in sheet.tracks[net])
    box("Metal3", start - 0.145, y - 0.1, start + 0.855, y + 0.1)
sheet.label_tracks(ys, ("SLEN", "SLENB", "SLREL", "SLRELB", "LOADB"))

sheet.write(GDS)
