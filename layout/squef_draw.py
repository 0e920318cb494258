# SQUEF layout helpers
import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "DigiBnd": (16, 0), "DigiSub": (60, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
LABEL_PURPOSE = 25


class Sheet:
    """One drawn cell: its layout, its top cell and the channel tracks of its device rows."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.tracks = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(text, x, y))

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def cuts(self, cut, x1, y1, x2, y2, size=0.19, pitch=0.5):
        """An array of cuts filling the box, centred; returns their number."""
        columns = max(1, int((x2 - x1 - size) / pitch) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.box(cut, x0 + i * pitch - size / 2, y0 + j * pitch - size / 2,
                         x0 + i * pitch + size / 2, y0 + j * pitch + size / 2)
        return columns * rows

    def stack(self, x, y, low, high, width=0.4, height=0.4):
        """Vias from metal low to metal high at (x, y), with pads on every metal between."""
        for index in range(low, high + 1):
            self.box(METALS[index - 1], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for index in range(low, high):
            self.cuts(CUTS[index - 1], x - width / 2 + 0.1, y - height / 2 + 0.1, x + width / 2 - 0.1, y + height / 2 - 0.1)

    def contact_row(self, x1, y1, x2, y2):
        """Contacts along a diffusion or poly box, 0.4 um apart."""
        return self.cuts("Cont", x1, y1, x2, y2, size=0.16, pitch=0.4)

    def tap(self, x1, x2, y, kind):
        """A substrate (p) or well (n) tie, 0.5 um tall, with Metal1 over its contacts."""
        self.box("Activ", x1, y - 0.25, x2, y + 0.25)
        if kind == "p":
            self.box("pSD", x1 - 0.03, y - 0.28, x2 + 0.03, y + 0.28)
        self.contact_row(x1 + 0.07, y - 0.18, x2 - 0.07, y + 0.18)
        self.box("Metal1", x1, y - 0.2, x2, y + 0.2)

    # Device rows: each pin of a device gets a Via1 and a vertical Metal2 stub to the Metal3 track
    # of its net above the row; strips tied to the row's supply drop in Metal1 to the tie below.
    def pin(self, net, x, y):
        self.tracks.setdefault(net, []).append((x, y, "Metal2"))

    def drop(self, net, x, y):
        """A Metal4 stub from above, landing on the net's track."""
        self.tracks.setdefault(net, []).append((x, y, "Metal4"))

    def mos(self, kind, x, w, l, gates, strips, rail, y=0.0):
        """One transistor in a row with its Activ from y; gates and strips name the nets from the left.

        A strip named None is left to its diffusion, as between the fingers of a series stack. Below
        0.45 um the gate stub would come 0.19 um from a strip's stub (M2.b), so the gate contact moves
        0.1 um away from a wired strip."""
        fingers = len(gates)
        self.pcell("nmosHV" if kind == "n" else "pmosHV", x, y, w=f"{w}u", l=f"{l}u", ng=fingers)
        finger = w / fingers
        pitch = l + 0.38
        wired = [net is not None and net != rail for net in strips]
        for index, net in enumerate(strips):
            centre = x + 0.15 + index * pitch
            if net == rail:
                self.box("Metal1", centre - 0.08, y - 1.0, centre + 0.08, y + finger)
            elif net is not None:
                self.box("Metal1", centre - 0.105, y + finger / 2 - 0.295, centre + 0.105, y + finger / 2 + 0.155)
                self.box("Via1", centre - 0.095, y + finger / 2 - 0.095, centre + 0.095, y + finger / 2 + 0.095)
                self.pin(net, centre, y + finger / 2)
            else:
                self.box("Metal1", centre - 0.1, min(y, y + finger - 0.45), centre + 0.1, y + finger)
        for index, net in enumerate(gates):
            left = x + 0.34 + index * pitch
            centre = left + l / 2
            if l < 0.45 and wired[index] and wired[index + 1]:
                raise ValueError(f"gate {net} at {x:.2f} has wired strips on both sides")
            if l < 0.45:
                centre += 0.1 if wired[index] else -0.1 if wired[index + 1] else 0.0
            self.box("GatPoly", left, y + finger, left + l, y + finger + 0.6)
            self.box("GatPoly", centre - 0.15, y + finger + 0.2, centre + 0.15, y + finger + 0.6)
            self.box("Cont", centre - 0.08, y + finger + 0.3, centre + 0.08, y + finger + 0.46)
            self.box("Metal1", centre - 0.105, y + finger + 0.225, centre + 0.105, y + finger + 0.675)
            self.box("Via1", centre - 0.095, y + finger + 0.285, centre + 0.095, y + finger + 0.475)
            self.pin(net, centre, y + finger + 0.38)
        return x + 0.3 + fingers * pitch - 0.38 + 0.3 + 0.08


    def row(self, devices, x, kind, rail, y=0.0):
        """Devices side by side with 1.2 um between their Activ, over one tie; returns the end."""
        start = x
        for w, l, gates, strips in devices:
            x = self.mos(kind, x, w, l, gates, strips, rail, y) + 1.2
        self.tap(start - 0.5, x - 0.7, y - 1.05, "n" if kind == "p" else "p")
        return x - 1.2

    def route(self, channel, first=(), pairs=(), spacing=0.6):
        """One Metal3 track per net in the channel above the devices, joined to each stub.

        The nets in first take the lowest tracks in that order; the two nets of a pair span the
        same length."""
        ys = {}
        order = [net for net in first if net in self.tracks]
        order += sorted(net for net in self.tracks if net not in first)
        partner = {a: b for a, b in pairs} | {b: a for a, b in pairs}
        for index, net in enumerate(order):
            y = channel + index * spacing
            ys[net] = y
            xs = [x for x, _, _ in self.tracks[net]]
            if net in partner:
                xs += [x for x, _, _ in self.tracks[partner[net]]]
            # Keep a one-pin track above the Metal3 minimum area
            left, right = min(xs) - 0.145, max(xs) + 0.145
            if right - left < 0.8:
                left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
            self.box("Metal3", left, y - 0.1, right, y + 0.1)
            for x, start, metal in self.tracks[net]:
                self.box(metal, x - 0.1, min(start, y) - 0.145, x + 0.1, max(start, y) + 0.145)
                self.box("Via2" if metal == "Metal2" else "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        return ys

    def label_tracks(self, ys, nets):
        """A Metal3 label at the left end of each net's track."""
        for net in nets:
            self.label("Metal3", net, min(x for x, _, _ in self.tracks[net]), ys[net])

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um")
