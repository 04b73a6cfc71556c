"""Small drawing helpers shared by the layout scripts: a cell to draw on, contacts and via
stacks, a row of MOS fingers, a tap ring, the kit's PNP cell, a MIM capacitor and a
deterministic GDS writer. Nothing here places or wires: each block's script does that.
Coordinates are integers in nm (the database unit is 1 nm)."""

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP_CELL + ".gds"
PNP_SIZE = 6700   # the kit cell's outline, nm

END, INNER = 290, 280   # diffusion strip widths: at a row's ends, between two gates
RING = 330              # tap ring width


def snap(value):
    return int(round(value / 5.0)) * 5


def um(value):
    return snap(value * 1000)


class Sheet:
    """One cell of a layout, drawn with rectangles."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts of one size as fit in the box, centred."""
        count_x = max(1, (x2 - x1 + space) // (size + space))
        count_y = max(1, (y2 - y1 + space) // (size + space))
        left = x1 + snap(((x2 - x1) - (count_x * size + (count_x - 1) * space)) / 2 - 2.4)
        bottom = y1 + snap(((y2 - y1) - (count_y * size + (count_y - 1) * space)) / 2 - 2.4)
        for i in range(count_x):
            for j in range(count_y):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def mcon(self, x, y):
        """li to met1."""
        self.rect("mcon", x - 85, y - 85, x + 85, y + 85)
        self.rect("li", x - 85, y - 85, x + 85, y + 85)
        self.rect("met1", x - 130, y - 160, x + 130, y + 160)

    def via1(self, x, y):
        self.rect("via1", x - 75, y - 75, x + 75, y + 75)
        self.rect("met1", x - 130, y - 160, x + 130, y + 160)
        self.rect("met2", x - 160, y - 140, x + 160, y + 140)

    def via2(self, x, y):
        self.rect("via2", x - 100, y - 100, x + 100, y + 100)
        self.rect("met2", x - 185, y - 140, x + 185, y + 140)
        self.rect("met3", x - 170, y - 170, x + 170, y + 170)

    def via3(self, x, y):
        self.rect("via3", x - 100, y - 100, x + 100, y + 100)
        self.rect("met3", x - 170, y - 190, x + 170, y + 190)
        self.rect("met4", x - 170, y - 170, x + 170, y + 170)

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` (1 to 4; 0 is li) at one point."""
        steps = [self.mcon, self.via1, self.via2, self.via3]
        for level in range(low, high):
            steps[level](x, y)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire of one width from point to point (horizontal or vertical)."""
        half = width // 2
        if y1 == y2:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError("wires run straight")

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(x, y)))

    def place(self, child, x, y, mirror=False):
        """An instance of another cell with its origin at (x, y), mirrored about the y axis if asked."""
        trans = db.Trans(db.Trans.M90, x, y) if mirror else db.Trans(x, y)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


@dataclass
class Pin:
    net: str
    x: int     # centre of the met1 strap or gate pad
    low: int   # strap: its bottom; gate: its pad's centre
    high: int  # strap: its top; gate: its pad's centre
    gate: bool


def head_half(length):
    return max(length, 270) // 2


def fingers(sheet, x0, y0, parts, width, kind, lvt=False):
    """A row of MOS fingers on one diffusion: parts alternate strip nets and (gate length, gate
    net), starting and ending with a strip. Gates get a poly pad above the diffusion with a
    met1 pad; strips get licons, li and a met1 strap over their height. Returns the right
    edge and the pins. kind is "n" or "p"; a p row needs an n-well drawn around it."""
    x, top, strips, pins = x0, y0 + width, [], []
    for n, part in enumerate(parts):
        if n % 2:
            length, net = part
            centre, half = x + length // 2, head_half(length)
            sheet.rect("poly", x, y0 - 130, x + length, top + 220)
            sheet.rect("poly", centre - half, top + 220, centre + half, top + 550)
            sheet.rect("licon", centre - 85, top + 300, centre + 85, top + 470)
            sheet.rect("li", centre - 85, top + 220, centre + 85, top + 550)
            sheet.rect("mcon", centre - 85, top + 300, centre + 85, top + 470)
            sheet.rect("met1", centre - 130, top + 225, centre + 130, top + 545)
            pins.append(Pin(net, centre, top + 385, top + 385, True))
            x += length
        else:
            if n in (0, len(parts) - 1):
                size = END
                centre = x + (size - 140 if n == 0 else 140)
            else:
                left, right = parts[n - 1][0], parts[n + 1][0]
                size = max(INNER, 210 + head_half(left) + head_half(right) - left // 2 - right // 2)
                size = -(-size // 10) * 10
                centre = x + size // 2
            strips.append((centre, part))
            x += size
    sheet.rect("diff", x0, y0, x, top)
    sheet.rect("npc", x0, top + 200, x, top + 570)
    sheet.rect("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x + 125, top + 125)
    if lvt:
        sheet.rect("lvtn", x0 - 180, y0 - 180, x + 180, top + 180)
    for centre, net in strips:
        sheet.cuts("licon", centre - 85, y0 + 60, centre + 85, top - 60, 170, 170)
        sheet.rect("li", centre - 85, y0 - 20, centre + 85, top + 20)
        sheet.cuts("mcon", centre - 85, y0 + 40, centre + 85, top - 40, 170, 190)
        sheet.rect("met1", centre - 130, y0 - 40, centre + 130, top + 40)
        pins.append(Pin(net, centre, y0 - 40, top + 40, False))
    return x, pins


def contacts(sheet, x, y1, y2):
    """licons, li, mcons and a met1 strap over a diffusion strip centred at x."""
    sheet.cuts("licon", x - 85, y1 + 60, x + 85, y2 - 60, 170, 170)
    sheet.rect("li", x - 85, y1 - 20, x + 85, y2 + 20)
    sheet.cuts("mcon", x - 85, y1 + 40, x + 85, y2 - 40, 170, 190)
    sheet.rect("met1", x - 130, y1 - 40, x + 130, y2 + 40)


def poly_contact(sheet, x, y):
    """licon, li, mcon and met1 on a poly pad centred at (x, y); the pad itself is the caller's."""
    sheet.rect("licon", x - 85, y - 85, x + 85, y + 85)
    sheet.rect("li", x - 85, y - 165, x + 85, y + 165)
    sheet.rect("mcon", x - 85, y - 85, x + 85, y + 85)
    sheet.rect("met1", x - 130, y - 160, x + 130, y + 160)


def ring(sheet, box, kind):
    """A tap ring whose outer edge is box: kind "n" ties an n-well (drawn 0.18 um beyond the
    ring), "p" ties the substrate. The ring carries li all round; met1 is the caller's."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for side in sides:
        sheet.rect("tap", *side)
        sheet.rect("li", *side)
    for a, b, c, d in sides[:2]:
        sheet.cuts("licon", a + 300, b + 80, c - 300, d - 80, 170, 170)
    for a, b, c, d in sides[2:]:
        sheet.cuts("licon", a + 80, b + 450, c - 80, d - 450, 170, 170)
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.rect(implant, x1 - 125, y1 - 125, x2 + 125, y1 + RING + 125)
    sheet.rect(implant, x1 - 125, y2 - RING - 125, x2 + 125, y2 + 125)
    sheet.rect(implant, x1 - 125, y1 - 125, x1 + RING + 125, y2 + 125)
    sheet.rect(implant, x2 - RING - 125, y1 - 125, x2 + 125, y2 + 125)
    if kind == "n":
        sheet.rect("nwell", x1 - 180, y1 - 180, x2 + 180, y2 + 180)


def ring_straps(sheet, box, pitch=1000):
    """met1 over a tap ring's four sides, with mcons every pitch, so the ring is one met1 net."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    half = RING // 2
    for y in (y1 + half, y2 - half):
        sheet.rect("met1", x1, y - 160, x2, y + 160)
        for x in range(x1 + 500, x2 - 400, pitch):
            sheet.rect("mcon", x - 85, y - 85, x + 85, y + 85)
    for x in (x1 + half, x2 - half):
        sheet.rect("met1", x - 160, y1, x + 160, y2)
        for y in range(y1 + 700, y2 - 600, pitch):
            sheet.rect("mcon", x - 85, y - 85, x + 85, y + 85)


def pnp_unit(layout):
    """The kit's fixed PNP cell, read from $PDK_ROOT, as a cell of this layout."""
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], PNP_GDS))
    unit = layout.create_cell(PNP_CELL)
    unit.copy_tree(kit.cell(PNP_CELL))
    return unit


def mim(sheet, x, y, width, length):
    """A cap_mim_m3_1 of width by length (nm) with its lower-left corner at (x, y): the bottom
    plate on met3 (0.14 um beyond the plate), the top plate on met4 through via3s. Keep other
    met3 1.34 um away from the bottom plate's edge."""
    sheet.rect("capm", x, y, x + width, y + length)
    sheet.rect("met3", x - 140, y - 140, x + width + 140, y + length + 140)
    sheet.cuts("via3", x + 400, y + 400, x + width - 400, y + length - 400, 200, 1800)
    sheet.rect("met4", x, y, x + width, y + length)


def write(layout, name):
    """Write build/layout/NAME.gds without timestamps, so that a rerun is byte-identical."""
    OUT.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    target = OUT / f"{name}.gds"
    layout.write(str(target), options)
    return target


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
