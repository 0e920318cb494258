# SQUEF drawn column
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from squef_draw import Sheet  # noqa: E402

# Columns 1 to 7 run this script with CELL set to squef_col, which leaves out the reference.
CELL = globals().get("CELL", "squef_core")
REFERENCE = CELL == "squef_core"
GDS = os.environ.get("SQUEF_GDS", f"build/gds/{CELL}.gds")

sheet = Sheet(CELL)
box, label, pcell, cuts, stack = sheet.box, sheet.label, sheet.pcell, sheet.cuts, sheet.stack
contact_row, tap, drop, row = sheet.contact_row, sheet.tap, sheet.drop, sheet.row
pin, tracks = sheet.pin, sheet.tracks

# The StrongARM's and the latch's inner nets take the lowest tracks, so that their stubs stay short;
# on the upper tracks each stub crossed some thirty others and SA0 carried 47 fF. The two sides
# mirror about a VSS track, so SA0 and SA1 see the same neighbours and no coupling to each other,
# and both tracks of a pair span the same length.
FIRST_TRACKS = ["P0", "SA0", "VSS", "SA1", "P1", "S0B", "S1B", "TAIL", "FIREB", "NQ", "NQB", "Q", "QB"]
PAIRS = [("SA0", "SA1"), ("P0", "P1"), ("S0B", "S1B"), ("NQ", "NQB")]


# ---------------------------------------------------------------------------------------------
# Bit cells

# Program loop current density. The kit's technology LEF gives DC limits of 1 mA/um for Metal1,
# 2 mA/um for Metal2 to Metal4 and 0.4 mA for each Via1 to Via3 cut. A drain or source strip of the
# program NMOS carries two fingers' current, 2.5 mA of 20 mA, so it is a 0.26 um Metal1 strip under
# three 0.58 um strips of Metal2 to Metal4 (3.7 mA) with 20 cuts of each via. At the 0.83 um finger
# pitch that leaves 0.25 um between strips, above the 0.24 um that Mn.e asks beside a line wider
# than 0.39 um. The N and VSSB buses and the VSSB trunk are 4 um of Metal2 to Metal4 (24 mA), and
# each fuse head has 72 cuts of every via (28.8 mA) on a poly pad with 110 contacts, since the
# strip's own head holds one contact. The LEF states no temperature for these limits; they are
# applied here as the 125 C rule.
BIT_PITCH = 26.0
PROGRAM_W, PROGRAM_FINGERS = 160, 16
READ_W, READ_FINGERS = 36, 6
FUSE_X = 23.5
TRUNK_X = 30.0
STRIP_HALF = 0.29


def bit(row_index):
    y0 = 5.0 + row_index * BIT_PITCH
    finger = PROGRAM_W / PROGRAM_FINGERS
    pitch = 0.83

    # Place the program NMOS with its strips, gate bar and WWL
    pcell("nmosHV", 0, y0, w=f"{PROGRAM_W}u", l="0.45u", ng=PROGRAM_FINGERS)
    for index in range(PROGRAM_FINGERS + 1):
        centre = index * pitch + 0.15
        box("Metal1", centre - 0.13, y0, centre + 0.13, y0 + finger)
        bottom, top_end = (y0 - 5.0, y0 + finger) if index % 2 == 0 else (y0, y0 + finger + 1.2)
        for metal in ("Metal2", "Metal3", "Metal4"):
            box(metal, centre - STRIP_HALF, bottom, centre + STRIP_HALF, top_end)
        for cut in ("Via1", "Via2", "Via3"):
            cuts(cut, centre - 0.1, y0 + 0.05, centre + 0.1, y0 + finger - 0.05)
    gate_end = PROGRAM_FINGERS * pitch + 0.3
    box("GatPoly", -1.2, y0 + finger + 0.18, gate_end - 0.34, y0 + finger + 0.75)
    box("Metal1", -9.0, y0 + finger + 0.3, gate_end - 0.34, y0 + finger + 0.7)
    contact_row(-1.1, y0 + finger + 0.36, gate_end - 0.4, y0 + finger + 0.64)
    label("Metal1", f"WWL{row_index}", -8.5, y0 + finger + 0.5)

    # Place the read NMOS with its gate bar, RWL on Metal5 over the program NMOS
    read_x = gate_end + 1.2
    read_finger = READ_W / READ_FINGERS
    pcell("nmosHV", read_x, y0, w=f"{READ_W}u", l="0.45u", ng=READ_FINGERS)
    for index in range(READ_FINGERS + 1):
        centre = read_x + index * pitch + 0.15
        box("Metal1", centre - 0.13, y0, centre + 0.13, y0 + read_finger)
        cuts("Via1", centre - 0.1, y0 + 0.05, centre + 0.1, y0 + read_finger - 0.05)
        if index % 2 == 0:
            box("Metal2", centre - 0.2, y0, centre + 0.2, y0 + finger + 1.2)
        else:
            box("Metal2", centre - 0.2, y0 - 3.0, centre + 0.2, y0 + read_finger)
    read_end = read_x + READ_FINGERS * pitch + 0.3
    box("GatPoly", read_x + 0.2, y0 + read_finger + 0.18, read_end - 0.34, y0 + read_finger + 0.75)
    box("Metal1", read_x - 0.75, y0 + read_finger + 0.3, read_end - 0.34, y0 + read_finger + 0.7)
    contact_row(read_x + 0.3, y0 + read_finger + 0.36, read_end - 0.4, y0 + read_finger + 0.64)
    stack(read_x - 0.55, y0 + read_finger + 0.5, 1, 5)
    box("Metal5", -9.0, y0 + read_finger + 0.3, read_x - 0.5, y0 + read_finger + 0.7)
    label("Metal5", f"RWL{row_index}", -8.5, y0 + read_finger + 0.5)

    # Join the bit-line strips to the trunk
    box("Metal2", read_x - 0.05, y0 - 3.0, TRUNK_X + 0.3, y0 - 2.2)

    # Tie the substrate to VSSB through the source strips
    tap(-0.3, read_end + 0.3, y0 - 0.7, "p")
    for index in range(0, PROGRAM_FINGERS + 1, 2):
        centre = index * pitch + 0.15
        box("Via1", centre - 0.095, y0 - 0.795, centre + 0.095, y0 - 0.605)

    # Draw the N and VSSB buses
    for metal in ("Metal2", "Metal3", "Metal4"):
        box(metal, -0.2, y0 + finger + 1.0, FUSE_X + 4.5, y0 + finger + 5.0)
        box(metal, -6.0, y0 - 5.0, gate_end - 0.1, y0 - 1.0)

    # Place the fuse strip between its pads
    fuse_y = y0 + finger + 5.0 + 0.6
    fuse_x = FUSE_X + 2.0
    pcell("rsil", fuse_x, fuse_y, w="0.5u", l="1.5u")
    for low, high, net in ((fuse_y - 0.35 - 4.6, fuse_y - 0.35, "N"), (fuse_y + 1.85, fuse_y + 1.85 + 4.6, "FT")):
        box("GatPoly", FUSE_X, low, FUSE_X + 4.5, high)
        inner_low, inner_high = (low + 0.1, high - 0.45) if net == "N" else (low + 0.45, high - 0.1)
        contact_row(FUSE_X + 0.1, inner_low, FUSE_X + 4.4, inner_high)
        box("Metal1", FUSE_X, inner_low - 0.05, FUSE_X + 4.5, inner_high + 0.05)
        for metal in ("Metal2", "Metal3", "Metal4"):
            box(metal, FUSE_X, inner_low - 0.05, FUSE_X + 4.5, inner_high + 0.05)
        for cut in ("Via1", "Via2", "Via3"):
            cuts(cut, FUSE_X + 0.1, inner_low + 0.05, FUSE_X + 4.4, inner_high - 0.05)
        if net == "N":
            for metal in ("Metal2", "Metal3", "Metal4"):
                box(metal, FUSE_X, y0 + finger + 1.0, FUSE_X + 4.5, inner_high + 0.05)
    label("Metal4", f"FT{row_index}", FUSE_X + 2.25, fuse_y + 4.0)
    return y0


print("placing the four cells")
bottoms = [bit(index) for index in range(4)]
column_top = bottoms[-1] + BIT_PITCH - 5.0

# Draw the VSSB and bit-line trunks
for metal in ("Metal2", "Metal3", "Metal4"):
    box(metal, -6.0, 0.0, -2.0, column_top)
label("Metal4", "VSSB", -4.0, 1.0)
box("Metal2", TRUNK_X - 0.3, 0.0, TRUNK_X + 0.3, bottoms[-1])
label("Metal2", "BL", TRUNK_X, 1.0)

# Mark the cells' substrate as its own net, tied to VSSB
for marker in ("DigiBnd", "DigiSub"):
    box(marker, -10.0, -1.0, TRUNK_X + 2.0, column_top + 1.0)
box("TGO", -10.0, -1.0, TRUNK_X + 2.0, column_top + 1.0)

# ---------------------------------------------------------------------------------------------
# Sense flip-flop and reference: the PMOS on VDD, the one PMOS on VDDC, then the NMOS, each
# listed as (w, l, gate of each finger, strips from the left). The two string switches sit side by
# side, and the input pair is split into four halves in the order A B B A.
X0 = 40.0
pmos = [
    (20, 0.45, ["LOADB"] * 4, ["VDD", "LOADTOP", "VDD", "LOADTOP", "VDD"]),
    (20, 0.45, ["LOADB"] * 4, ["VDD", "STRTOP", "VDD", "STRTOP", "VDD"]) if REFERENCE else None,
    (4, 0.45, ["SAEN"], ["VDD", "SAENB"]),
    (2, 0.45, ["SAENB"], ["VDD", "SAEND"]),
    (4, 0.45, ["SAEND"], ["VDD", "FIREB"]),
    (0.3, 0.45, ["SAEN"], ["BL", "GBL"]),
    (0.3, 0.45, ["SAEN"], ["VREF", "GREF"]),
    (1, 1.5, ["FIREB"], ["VDD", "TAIL"]),
    (3, 1, ["GBL"], ["TAIL", "P0"]),
    (3, 1, ["GREF"], ["TAIL", "P1"]),
    (3, 1, ["GREF"], ["TAIL", "P1"]),
    (3, 1, ["GBL"], ["TAIL", "P0"]),
    (2, 0.45, ["SA1"], ["P0", "SA0"]),
    (2, 0.45, ["SA0"], ["P1", "SA1"]),
    (3, 0.45, ["SA0"], ["VDD", "S0B"]),
    (3, 0.45, ["SA1"], ["VDD", "S1B"]),
    (2, 0.45, ["S1B"], ["VDD", "Q"]),
    (2, 0.45, ["QB"], ["VDD", "Q"]),
    (2, 0.45, ["S0B"], ["VDD", "QB"]),
    (2, 0.45, ["Q"], ["VDD", "QB"]),
    (4, 0.45, ["VSEL"], ["S2", "VREF"]) if REFERENCE else None,
    (4, 0.45, ["VSELB"], ["S5", "VREF"]) if REFERENCE else None,
]
core_pmos = [(4, 0.45, ["QB"], ["VDDC", "DOUT"])]
nmos = [
    (2, 0.45, ["PCG"], ["VSS", "BL"]),
    (2, 0.45, ["PCG"], ["VSS", "VREF"]) if REFERENCE else None,
    (2, 0.45, ["SAEN"], ["VSS", "SAENB"]),
    (1, 0.45, ["SAENB"], ["VSS", "SAEND"]),
    (2, 0.45, ["SAEND"], ["VSS", "FIREB"]),
    (0.3, 0.45, ["SAENB"], ["BL", "GBL"]),
    (0.3, 0.45, ["SAENB"], ["VREF", "GREF"]),
    (1, 0.45, ["SA1"], ["VSS", "SA0"]),
    (1, 0.45, ["SA0"], ["VSS", "SA1"]),
    (1, 0.45, ["FIREB"], ["VSS", "SA0"]),
    (1, 0.45, ["FIREB"], ["VSS", "SA1"]),
    (1, 0.45, ["FIREB"], ["VSS", "P0"]),
    (1, 0.45, ["FIREB"], ["VSS", "P1"]),
    (1, 0.45, ["SA0"], ["VSS", "S0B"]),
    (1, 0.45, ["SA1"], ["VSS", "S1B"]),
    (2, 0.45, ["S1B"], ["NQ", "Q"]),
    (2, 0.45, ["QB"], ["VSS", "NQ"]),
    (2, 0.45, ["S0B"], ["NQB", "QB"]),
    (2, 0.45, ["Q"], ["VSS", "NQB"]),
    (1, 0.45, ["QB"], ["VSS", "DOUT"]),
    (4, 0.45, ["VSELB"], ["S2", "VREF"]) if REFERENCE else None,
    (4, 0.45, ["VSEL"], ["S5", "VREF"]) if REFERENCE else None,
]
pmos = [device for device in pmos if device]
nmos = [device for device in nmos if device]

print("placing the sense flip-flop" + (" and the reference" if REFERENCE else ""))
pmos_end = row(pmos, X0, "p", "VDD")
core_start = pmos_end + 4.5
core_end = row(core_pmos, core_start, "p", "VDDC")
nmos_start = core_end + 3.0
nmos_end = row(nmos, nmos_start, "n", "VSS")
box("NWell", X0 - 1.2, -2.0, pmos_end + 1.2, 6.0)
box("NWell", core_start - 1.2, -2.0, core_end + 1.2, 5.0)
box("TGO", X0 - 2.0, -2.5, nmos_end + 2.0, 7.0)
label("Metal1", "VDD", X0, -1.05)
label("Metal1", "VDDC", core_start, -1.05)
label("Metal1", "VSS", nmos_start, -1.05)

# Take the VSS rail up to its track through the gap before the NMOS
box("Metal1", nmos_start - 1.0, -1.25, nmos_start - 0.4, -0.6)
box("Via1", nmos_start - 0.895, -1.145, nmos_start - 0.705, -0.955)
box("Metal2", nmos_start - 0.9, -1.2, nmos_start - 0.7, -0.9)
pin("VSS", nmos_start - 0.8, -1.05)

# Take the bit line from its trunk into the channel
pin("BL", TRUNK_X, 0.5)

# ---------------------------------------------------------------------------------------------
# Resistor row above the channel: eight load units (L) and twelve string units (S) in one
# orientation, interleaved, with a dummy at each end. Each chain alternates between top and bottom
# heads, so every link stays on one side, the load links on Metal2 and the string links on Metal3.
print("placing the resistor row")
CHANNEL = 8.0
channel_top = CHANNEL + 0.6 * len(tracks)
RES_Y = channel_top + 3.0
RES_PITCH = 3.0
RES_LENGTH = 7.45
PATTERN = "D" + ("SLSLSSLSLSSLSLSSLSLS" if REFERENCE else "LLLLLLLL") + "D"
load_chain = ["LOADTOP", "L1", "L2", "L3", "L4", "L5", "L6", "L7", "BL"]
string_chain = ["STRTOP", "S11", "S10", "S9", "S8", "S7", "S6", "S5", "S4", "S3", "S2", "S1", "VSS"]
heads = {"top": RES_Y + RES_LENGTH + 0.28, "bottom": RES_Y - 0.28}
lanes = {("L", "top"): heads["top"] + 1.0, ("S", "top"): heads["top"] + 2.0,
         ("L", "bottom"): heads["bottom"] - 1.0, ("S", "bottom"): heads["bottom"] - 2.0}
ends = {}
counts = {"L": 0, "S": 0}
res_x0 = X0
for position, kind in enumerate(PATTERN):
    x = res_x0 + position * RES_PITCH
    pcell("rppd", x, RES_Y, w="2u", l=f"{RES_LENGTH}u")
    centre = x + 1.0
    if kind == "D":
        stack(centre, heads["top"], 1, 4)
        stack(centre, heads["bottom"], 1, 4)
        box("Metal4", centre - 0.2, heads["bottom"], centre + 0.2, heads["top"])
        drop("VSS", centre, heads["bottom"])
        continue
    chain = load_chain if kind == "L" else string_chain
    unit = counts[kind]
    counts[kind] += 1
    first, second = ("top", "bottom") if unit % 2 == 0 else ("bottom", "top")
    for side, net in ((first, chain[unit]), (second, chain[unit + 1])):
        ends.setdefault((kind, net), []).append((centre, side))

# Link each chain
for (kind, net), places in ends.items():
    high = 2 if kind == "L" else 3
    for centre, side in places:
        stack(centre, heads[side], 1, high)
    if len(places) == 2:
        (xa, side), (xb, _) = places
        lane = lanes[(kind, side)]
        metal = "Metal2" if kind == "L" else "Metal3"
        for centre in (xa, xb):
            box(metal, centre - 0.2, heads[side], centre + 0.2, lane)
        box(metal, min(xa, xb) - 0.2, lane - 0.2, max(xa, xb) + 0.2, lane + 0.2)


def take_down(kind, node, track):
    """A Metal4 wire from the first head of a chain node down to a track."""
    centre, side = ends[(kind, node)][0]
    stack(centre, heads[side], 2 if kind == "L" else 3, 4)
    box("Metal4", centre - 0.2, heads[side], centre + 0.2, heads["bottom"])
    drop(track, centre, heads["bottom"])


# Take the chain ends and the taps, counted in units up from VSS, down to their tracks
READ_TAP, VERIFY_TAP = 2, 5
for kind, node in (("L", "LOADTOP"), ("L", "BL")) + ((("S", "STRTOP"), ("S", "VSS")) if REFERENCE else ()):
    take_down(kind, node, node)
if REFERENCE:
    take_down("S", string_chain[-1 - READ_TAP], "S2")
    take_down("S", string_chain[-1 - VERIFY_TAP], "S5")

# ---------------------------------------------------------------------------------------------
# MIM capacitors over the channel: VREF decoupling, and the two hold capacitors as four halves
# in a common-centroid square


def mim(x, y, w, l, net, tab, along=None):
    """One cap_cmim with its top plate taken out through a TopMetal1 tab to a stack onto its track."""
    pcell("cmim", x, y, w=f"{w}u", l=f"{l}u")
    along = w / 2 if along is None else along
    tab_y = y + l + 0.6 + 1.6 if tab == "up" else y - 0.6 - 1.6
    box("TopMetal1", x + along - 0.82, y + l / 2, x + along + 0.82, tab_y + (0.82 if tab == "up" else -0.82))
    box("Metal5", x + along - 0.31, tab_y - 0.31, x + along + 0.31, tab_y + 0.31)
    box("TopVia1", x + along - 0.21, tab_y - 0.21, x + along + 0.21, tab_y + 0.21)
    stack(x + along, tab_y, 4, 5, 0.62, 0.62)
    drop(net, x + along, tab_y)
    stack(x - 0.3, y + l / 2, 4, 5)
    drop("VSS", x - 0.3, y + l / 2)


print("placing the capacitors")
CAP_X = res_x0 + len(PATTERN) * RES_PITCH + 6.0
if REFERENCE:
    mim(CAP_X, CHANNEL + 10.0, 14, 14, "VREF", "up")
HOLD_X = CAP_X + (24.0 if REFERENCE else 3.0)
for column, (low, high) in enumerate((("GBL", "GREF"), ("GREF", "GBL"))):
    mim(HOLD_X + column * 9.0, CHANNEL + 14.0, 5, 2.5, low, "down", 1.5)
    mim(HOLD_X + column * 9.0, CHANNEL + 19.0, 5, 2.5, high, "up", 3.5)

# ---------------------------------------------------------------------------------------------
print(f"routing {len(tracks)} nets in the channel")
ys = sheet.route(CHANNEL, FIRST_TRACKS, PAIRS)

# Label the ports and the probed latch node on their tracks
sheet.label_tracks(ys, ("PCG", "LOADB", "SAEN") + (("VSEL", "VSELB") if REFERENCE else ()) + ("VREF", "Q", "DOUT"))
label("Metal3", "xsense_qb", min(x for x, _, _ in tracks["QB"]), ys["QB"])

sheet.write(GDS)
