import os
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["cells/core.spice", "cells/ptat_core.spice", "cells/out_pair.spice"]
PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP_CELL + ".gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met3": (70, 5), "met4": (71, 5)}

# geometry in nm
END, INNER, GAP = 290, 280, 280
TRACK, TRACK_PITCH = 280, 420
LINE, LINE_PITCH = 340, 680
RING = 330


def snap(value):
    return int(round(value / 5.0)) * 5


def nm(value):
    return snap(value * 1000)


# netlist

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0

    @property
    def kind(self):
        return self.model.split("__")[-1]

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def body(self):
        return self.nets[3]


def read_subcircuits(paths):
    found, inside = {}, None
    for path in paths:
        text = (ROOT / path).read_text().replace("\n+", " ")
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = found.setdefault(words[1], {"ports": words[2:], "elements": []})
            elif words[0].lower() == ".ends":
                inside = None
            elif inside is not None and words[0][0] in "xX":
                inside["elements"].append(words)
    return found


def flatten(subcircuits, name, nets=None, prefix=""):
    part = subcircuits[name]
    nets = nets or {port: port for port in part["ports"]}
    devices = []
    for words in part["elements"]:
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model, pins = plain[-1], [nets.get(pin, prefix + pin) for pin in plain[:-1]]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], pins))
            devices += flatten(subcircuits, model, inner, prefix + words[0] + ".")
        else:
            devices.append(Device(prefix + words[0], model, pins, float(values.get("w", 0)), float(values.get("l", 0))))
    return devices


# drawing

class Sheet:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        count_x = max(1, (x2 - x1 + space) // (size + space))
        count_y = max(1, (y2 - y1 + space) // (size + space))
        left = x1 + snap(((x2 - x1) - (count_x * size + (count_x - 1) * space)) / 2 - 2.4)
        bottom = y1 + snap(((y2 - y1) - (count_y * size + (count_y - 1) * space)) / 2 - 2.4)
        for i in range(count_x):
            for j in range(count_y):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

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

    def mcon(self, x, y):
        self.rect("mcon", x - 85, y - 85, x + 85, y + 85)
        self.rect("li", x - 85, y - 85, x + 85, y + 85)
        self.rect("met1", x - 130, y - 160, x + 130, y + 160)


@dataclass
class Pin:
    net: str
    x: int
    low: int   # strip: bottom of its strap; gate: centre of its pad
    high: int  # strip: top of its strap
    gate: bool


@dataclass
class Island:
    parts: list  # strip nets alternating with (length nm, gate net)
    width: int
    lvt: bool = False
    after: int = 0  # extra room to its right, for the stubs of small cells


def head_half(length):
    return max(length, 270) // 2


def draw_island(sheet, x0, y0, island, pins):
    """Diffusion, gates with poly heads above, strips with licons, li and met1 straps."""
    x, top, strips, parts = x0, y0 + island.width, [], island.parts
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
    for centre, net in strips:
        sheet.cuts("licon", centre - 85, y0 + 60, centre + 85, top - 60, 170, 170)
        sheet.rect("li", centre - 85, y0 - 20, centre + 85, top + 20)
        sheet.cuts("mcon", centre - 85, y0 + 40, centre + 85, top - 40, 170, 190)
        sheet.rect("met1", centre - 130, y0 - 40, centre + 130, top + 40)
        pins.append(Pin(net, centre, y0 - 40, top + 40, False))
    return x


def implants(sheet, box, kind):
    sheet.rect("psdm" if kind == "p" else "nsdm", box.left - 125, box.bottom - 125, box.right + 125, box.top + 125)


@dataclass
class Row:
    islands: list
    kind: str  # "n" or "p"
    reach: dict = field(default_factory=dict)  # net: x that its diffusion-side track must also reach


def pack(spans, slots):
    """Left-edge packing: spans {net: (x1, x2, allowed slots)} onto slots; returns {net: slot}."""
    ends, chosen = {}, {}
    for net, (x1, x2, allowed) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for slot in allowed:
            if ends.get(slot, -10 ** 9) + 300 <= x1:
                chosen[net], ends[slot] = slot, x2
                break
        else:
            raise SystemExit(f"no track left for {net}")
    return chosen


def draw_row(sheet, x0, y0, row, tracks):
    """Draw a row whose diffusions start at y0; its tracks go into tracks[net] as (y, x1, x2).
    Diffusion-side tracks lie over the diffusion where it is tall enough, else below it."""
    pins, x, spans = [], x0, []
    for n, island in enumerate(row.islands):
        if n and island.lvt != row.islands[n - 1].lvt:
            x += 1000
        left = x
        x = draw_island(sheet, x, y0, island, pins)
        spans.append((db.Box(left, y0, x, y0 + island.width), island.lvt))
        x += GAP + island.after
    right = x - GAP - row.islands[-1].after
    implants(sheet, sum((box for box, _ in spans), db.Box()), row.kind)
    for box, lvt in spans:
        if lvt:
            sheet.rect("lvtn", box.left - 180, box.bottom - 180, box.right + 180, box.top + 180)
    top = max(box.top for box, _ in spans)

    inside = [y0 + 160 + k * TRACK_PITCH for k in range((top - y0 - 320) // TRACK_PITCH + 1)]
    below = [y0 - 400 - k * TRACK_PITCH for k in range(40)]
    above = [top + 385 + k * TRACK_PITCH for k in range(40)]
    strips, gates = defaultdict(list), defaultdict(list)
    for pin in pins:
        (gates if pin.gate else strips)[pin.net].append(pin)
    wanted = {}
    for net, group in strips.items():
        xs = [pin.x for pin in group] + ([row.reach[net]] if net in row.reach else [])
        ceiling = min(pin.high for pin in group) - 200
        allowed = [y for y in inside if y <= ceiling] + below
        wanted[net] = (min(xs) - 300, max(xs) + 300, allowed)
    heights = {("s", net): y for net, y in pack(wanted, inside + below).items()}
    wanted = {net: (min(p.x for p in group) - 300, max(p.x for p in group) + 300, above) for net, group in gates.items()}
    heights.update({("g", net): y for net, y in pack(wanted, above).items()})
    for pin in pins:
        y = heights[("g" if pin.gate else "s", pin.net)]
        if pin.gate:
            sheet.rect("met1", pin.x - 130, pin.low - 160, pin.x + 130, y + 160)
        elif y < pin.low + 160:
            sheet.rect("met1", pin.x - 130, y - 160, pin.x + 130, pin.high)
        sheet.via1(pin.x, y)
    spans = {}
    for (side, net), y in heights.items():
        group = gates[net] if side == "g" else strips[net]
        xs = [pin.x for pin in group] + ([row.reach[net]] if side == "s" and net in row.reach else [])
        spans[(side, net)] = [min(xs) - 300, max(xs) + 300]
    # each track takes the free length of its slot, so that stubs can spread
    slots = defaultdict(list)
    for key, y in heights.items():
        slots[y].append(key)
    for y, keys in slots.items():
        keys.sort(key=lambda key: spans[key][0])
        spans[keys[0]][0] = min(spans[keys[0]][0], x0 - 300)
        spans[keys[-1]][1] = max(spans[keys[-1]][1], right + 300)
        for a, b in zip(keys, keys[1:]):
            middle = snap((spans[a][1] + spans[b][0]) / 2)
            spans[a][1], spans[b][0] = middle - 150, middle + 150
    for key, (x1, x2) in spans.items():
        y = heights[key]
        sheet.rect("met2", x1, y - TRACK // 2, x2, y + TRACK // 2)
        tracks[key[1]].append((y, x1, x2))
    low = min(min(heights.values()) - TRACK // 2, y0 - 130)
    high = max(max(heights.values()) + TRACK // 2, top + 550)
    return db.Box(x0, low, right, high)


def ring(sheet, box, kind):
    """A tap ring whose outer edge is box; kind "n" for an n-well tie, "p" for a substrate tie."""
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


# pg mirror array

def spread(counts):
    """Each name's items spread evenly along one sequence."""
    marks = [((k + 0.5) / count, n, name) for n, (name, count) in enumerate(counts.items()) for k in range(count)]
    return [name for _, _, name in sorted(marks)]


def centroid_plan(groups, finger, columns):
    """Rows of islands (left slot, right slot), each slot (net, units) or None. Pairs of fingers
    sit at point-symmetric places; odd fingers and short ones go to the centre."""
    tokens, singles, shorts = [], [], []
    for counts in groups:
        pairs = {}
        for net, units in counts.items():
            full, short = divmod(units, finger)
            pairs[net] = full // 2
            singles += [(net, finger)] * (full % 2)
            shorts += [(net, short)] * bool(short)
        tokens += spread({net: count for net, count in pairs.items() if count})
    extra = [(singles[k], singles[k + 1] if k + 1 < len(singles) else None) for k in range(0, len(singles), 2)]
    extra += [(one, None) for one in shorts]
    orbits_needed = (len(tokens) + 1) // 2
    islands = 2 * orbits_needed + len(extra)
    rows = -(-islands // columns)
    plan = [[None] * columns for _ in range(rows)]
    orbits = [((r, k), (rows - 1 - r, columns - 1 - k)) for r in range(rows // 2) for k in range(columns)]
    if rows % 2:
        m = rows // 2
        orbits += [((m, k), (m, columns - 1 - k)) for k in range(columns // 2)]
        if columns % 2:
            orbits.append(((m, columns // 2), (m, columns // 2)))
    empty = 2 * len(orbits) - islands - sum(a == b for a, b in orbits)
    orbits = orbits[empty // 2:]
    for n, (a, b) in enumerate(orbits[:orbits_needed]):
        first = (tokens[2 * n], finger)
        second = (tokens[2 * n + 1], finger) if 2 * n + 1 < len(tokens) else None
        plan[a[0]][a[1]] = (first, second)
        plan[b[0]][b[1]] = (second, first) if a != b else (first, second)
    places = [place for orbit in orbits[orbits_needed:] for place in dict.fromkeys(orbit)]
    for place, island in zip(places, extra):
        plan[place[0]][place[1]] = island
    if len(extra) > len(places):
        raise SystemExit("pg array: no room for the odd fingers")
    return plan


@dataclass
class Block:
    cell: db.Cell
    tracks: dict  # net: [(y, x1, x2)], met2 where a stub may land
    box: db.Box = None


def draw_pg_array(layout, name, plan, unit, length, dummy_length):
    """Rows of fingers sharing poly bars on pg; sources on vertical vdd columns, drains on met2
    tracks over each row. Well-tap strips below, above and between rows keep every finger within
    the latch-up distance of a tap."""
    sheet, tracks = Sheet(layout, name), defaultdict(list)
    island = 2 * END + INNER + 2 * length
    dummy = 2 * END + dummy_length
    left = 485 + dummy + GAP
    right = left + len(plan[0]) * (island + GAP) - GAP
    width = right + GAP + dummy + 485
    tall = max(slot[1] for row in plan for isl in row if isl for slot in isl if slot) * unit
    order = plan[::-1]
    nets = [list(dict.fromkeys(slot[0] for isl in row if isl for slot in isl if slot)) for row in order]
    reach = [90 + TRACK_PITCH * (len(row) - 1) + 85 for row in nets]

    # rows bottom up
    strips, bars, bottoms, li_tops, bands = [0], [], [], [], [0]
    bar_low = RING + 1000
    y = bar_low + 375
    bars.append((bar_low, y - 75))
    for r in range(len(order)):
        bottoms.append(y)
        top = y + tall
        if r == len(order) - 1:
            li_tops.append(y + max(tall + 20, reach[r]))
            bars.append((top + 75, top + 375))
            strips.append(max(top + 775, li_tops[-1] + 170))
            break
        pitch = max(tall + 300, 460 + TRACK_PITCH * (len(nets[r]) - 1))
        if y + pitch + tall - strips[-1] - RING > 26000:
            tap = max(top + 675, y + reach[r] + 170)
            li_tops.append(tap - 170)
            bars += [(top + 75, top + 375), (tap + 630, tap + 930)]
            strips.append(tap)
            bands.append(r + 1)
            y = tap + 1005
        else:
            li_tops.append(y + pitch - 235)
            bars.append((top + 75, y + pitch - 75))
            y += pitch
    bar_high = bars[-1][1]
    for y1, y2 in bars:
        sheet.rect("poly", 0, y1, width, y2)
    for first, last in zip(bands, bands[1:] + [len(bottoms)]):
        sheet.rect("psdm", 0, bottoms[first] - 200, width, bottoms[last - 1] + tall + 200)
        sheet.rect("lvtn", 0, bottoms[first] - 180, width, bottoms[last - 1] + tall + 180)

    # spines and dummies
    for edge, sign in ((485, 1), (width - 485, -1)):
        spine = sorted((edge - sign * 485, edge - sign * 75))
        sheet.rect("poly", spine[0], bar_low, spine[1], bar_high)
        contact = sorted((edge - sign * 405, edge - sign * 235))
        sheet.cuts("licon", contact[0], bar_low + 160, contact[1], bar_high - 160, 170, 170)
        sheet.rect("li", contact[0], bar_low + 80, contact[1], bar_high - 80)
        sheet.cuts("mcon", contact[0], bar_low + 80, contact[1], bar_high - 80, 170, 190)
        sheet.rect("npc", edge - sign * 505, bar_low, edge - sign * 135, bar_high)
        strap = sorted((edge - sign * 450, edge + sign * 280))
        sheet.rect("met1", strap[0], bar_low, strap[1], bar_high)
        sheet.via1((strap[0] + strap[1]) // 2, bar_low - 150)
        for bottom in bottoms:
            outer = edge + sign * 150
            inner = edge + sign * (dummy - 140)
            gate = sorted((edge + sign * END, edge + sign * (END + dummy_length)))
            span = sorted((edge, edge + sign * dummy))
            sheet.rect("diff", span[0], bottom, span[1], bottom + tall)
            sheet.rect("poly", gate[0], bottom - 75, gate[1], bottom + tall + 75)
            for x in (outer, inner):
                sheet.cuts("licon", x - 85, bottom + 60, x + 85, bottom + tall - 60, 170, 170)
                sheet.rect("li", x - 85, bottom - 20, x + 85, bottom + tall + 20)
            sheet.cuts("mcon", outer - 85, bottom, outer + 85, bottom + tall, 170, 190)
            sheet.rect("li", min(outer, inner), bottom + tall // 2 - 85, max(outer, inner), bottom + tall // 2 + 85)

    # fingers
    columns = [left + k * (island + GAP) + END + length + INNER // 2 for k in range(len(plan[0]))]
    for row, bottom, li_top, row_nets in zip(order, bottoms, li_tops, nets):
        heights = {net: bottom + 90 + k * TRACK_PITCH for k, net in enumerate(row_nets)}
        for k, isl in enumerate(row):
            x, column = left + k * (island + GAP), columns[k]
            if not isl or not any(isl):
                continue
            a, b = isl
            x1 = x if a else column - 150
            x2 = x + island if b else column + 150
            w = max(slot[1] for slot in isl if slot) * unit
            sheet.rect("diff", x1, bottom, x2, bottom + w)
            for slot, gate in ((a, x + END), (b, column + INNER // 2)):
                if slot:
                    sheet.rect("poly", gate, bottom - 75, gate + length, bottom + tall + 75)
            sheet.cuts("licon", column - 85, bottom + 60, column + 85, bottom + w - 60, 170, 170)
            sheet.rect("li", column - 85, bottom - 20, column + 85, bottom + w + 20)
            sheet.cuts("mcon", column - 85, bottom, column + 85, bottom + w, 170, 190)
            for slot, strip in ((a, x + 150), (b, x + island - 150)):
                if slot:
                    sheet.cuts("licon", strip - 85, bottom + 60, strip + 85, bottom + w - 60, 170, 170)
                    sheet.rect("li", strip - 85, bottom - 65, strip + 85, li_top)
                    y = heights[slot[0]]
                    sheet.rect("mcon", strip - 85, y - 85, strip + 85, y + 85)
                    sheet.via1(strip, y)
        for net, y in heights.items():
            sheet.rect("met2", left - 200, y - TRACK // 2, right + 200, y + TRACK // 2)
            tracks[net].append((y, left - 200, right + 200))

    # well-tap strips on the vdd columns
    for n, strip in enumerate(strips):
        outer = n in (0, len(strips) - 1)
        x1, x2 = (-600, width + 600) if outer else (710, width - 710)
        sheet.rect("tap", x1, strip, x2, strip + RING)
        sheet.rect("li", x1, strip, x2, strip + RING)
        sheet.cuts("licon", x1 + 300, strip + 80, x2 - 300, strip + RING - 80, 170, 170)
        sheet.rect("nsdm", x1 - 125, strip - 125, x2 + 125, strip + RING + 125)
    for column in columns:
        sheet.rect("met1", column - 130, RING // 2 - 160, column + 130, strips[-1] + RING // 2 + 160)
        for strip in strips:
            sheet.mcon(column, strip + RING // 2)
        sheet.via1(column, bar_low - 700)
    sheet.rect("met2", 0, bar_low - 290, width, bar_low - 10)
    tracks["pg"].append((bar_low - 150, 0, width))
    sheet.rect("met2", left, bar_low - 840, right, bar_low - 560)
    tracks["vdd"].append((bar_low - 700, left, right))
    return Block(sheet.cell, dict(tracks), db.Box(0, 0, width, strips[-1] + RING))


# blocks from the netlist

DUMMY = 2000
PG_FINGER = 2
CASCODE_FINGER, WELL_FINGER, INJECTOR_FINGER = 4000, 8000, 8000


def fingers(device, widest):
    width = nm(device.w)
    count = -(-width // widest)
    return [snap(width / count)] * count


def centred(counts):
    """The order of the names that puts every name's centroid nearest the middle, with the fewest
    equal neighbours after that. Every distinct order is tried, so the counts must be small."""
    middle = (sum(counts.values()) - 1) / 2

    def orders(left):
        if not any(left.values()):
            yield ()
        for name in sorted(left):
            if left[name]:
                left[name] -= 1
                for rest in orders(left):
                    yield (name,) + rest
                left[name] += 1

    def cost(order):
        places = defaultdict(list)
        for n, name in enumerate(order):
            places[name].append(n)
        offset = sum(abs(sum(spots) / len(spots) - middle) for spots in places.values())
        return round(offset, 6), sum(a == b for a, b in zip(order, order[1:]))

    return list(min(orders(dict(counts)), key=cost))


def dummy_island(width, length, net, lvt):
    return Island([net, (min(length, DUMMY), net), net], width, lvt)


def device_islands(device, widths, lvt):
    """One island of fingers that share strips, source at both ends where the count is even."""
    parts, ends = [device.source], (device.source, device.drain)
    for n, _ in enumerate(widths):
        parts += [(nm(device.l), device.gate), ends[(n + 1) % 2]]
    return [Island(parts, widths[0], lvt)]


def paired(fingers_in_order, lvt, source):
    """Neighbouring fingers of one width share their source strip: (device, width) in order."""
    islands, k = [], 0
    while k < len(fingers_in_order):
        a, wa = fingers_in_order[k]
        if k + 1 < len(fingers_in_order) and fingers_in_order[k + 1][1] == wa:
            b, _ = fingers_in_order[k + 1]
            islands.append(Island([a.drain, (nm(a.l), a.gate), source, (nm(b.l), b.gate), b.drain], wa, lvt))
            k += 2
        else:
            islands.append(Island([a.drain, (nm(a.l), a.gate), source], wa, lvt))
            k += 1
    return islands


def spaced(island):
    island.after = 500
    return island


def with_dummies(islands, net):
    first, last = islands[0], islands[-1]
    return [dummy_island(first.width, first.parts[1][0], net, first.lvt), *islands,
            dummy_island(last.width, last.parts[-2][0], net, last.lvt)]


@dataclass
class Roles:
    legs: dict
    unit: tuple
    cascodes: list
    switches: list
    wells: dict
    chains: dict
    injector: list
    sinks: dict  # net between the halves: [(lower, upper)]
    logic: list
    pnps: list
    capacitors: list


def roles(devices):
    lvt_p = "pfet_01v8_lvt"
    on_pg = [d for d in devices if d.kind == lvt_p and d.gate == "pg" and d.source == "vdd" and d.body == "vdd"]
    # the schematic types the legs in fingers of whole units, as drawn; the narrowest finger is the unit
    length = Counter(d.l for d in on_pg).most_common(1)[0][0]
    legs = [d for d in on_pg if d.l == length]
    unit = (min(d.w for d in legs), length)
    leg_counts = Counter()
    for d in legs:
        count = round(d.w / unit[0])
        if abs(count * unit[0] - d.w) > 1e-9:
            raise SystemExit(f"{d.name}: a pg finger of {d.w:g} um is not a whole number of {unit[0]:g} um units")
        leg_counts[d.drain] += count
    drains = {d.drain for d in legs}
    pfets = [d for d in devices if "pfet" in d.kind and d not in legs]
    nfets = [d for d in devices if "nfet" in d.kind]
    cascodes = [d for d in pfets if d.source in drains and d.body == "vdd"]
    wells = defaultdict(list)
    for d in pfets:
        if d.body != "vdd":
            wells[d.body].append(d)
    switches = [d for d in pfets if d.body == "vdd" and d not in cascodes]
    resistors = [d for d in nfets if d.kind == "nfet_01v8" and d.gate == "vref"]
    chains = {}
    for top in sorted({d.drain for d in resistors} - {d.source for d in resistors}):
        chain, net = [], top
        while net != "vss":
            step = next(d for d in resistors if d.drain == net)
            chain.append(step)
            net = step.source
        chains[top] = chain
    injector = [d for d in nfets if d.kind == "nfet_01v8_lvt"]
    rest = [d for d in nfets if d not in resistors and d not in injector]
    sinks = {}
    for net in sorted({d.source for d in rest} - {"vss"}):
        lower = sorted((d for d in rest if d.drain == net and d.source == "vss"), key=lambda d: d.name)
        upper = sorted((d for d in rest if d.source == net), key=lambda d: d.name)
        if len(lower) != len(upper):
            raise SystemExit(f"the sinks on {net} are not self-cascode units")
        sinks[net] = list(zip(lower, upper))
    stacked = {d.name for units in sinks.values() for unit in units for d in unit}
    logic = [d for d in rest if d.name not in stacked]
    pnps = [d for d in devices if "pnp" in d.kind]
    capacitors = [d for d in devices if "cap_mim" in d.kind]
    return Roles(leg_counts, unit, cascodes, switches, dict(wells), chains, injector, sinks, logic, pnps, capacitors)


def leg_groups(found):
    """Emitter legs, then the cascoded legs, then the rest, for the array's fill order."""
    emitters = {d.nets[2] for d in found.pnps}
    cascoded = {d.source for d in found.cascodes}
    order = sorted(found.legs, key=lambda net: (-found.legs[net], net))
    groups = [{n: found.legs[n] for n in order if n in emitters},
              {n: found.legs[n] for n in order if n in cascoded and n not in emitters},
              {n: found.legs[n] for n in order if n not in emitters and n not in cascoded}]
    return [group for group in groups if group]


def cascode_row(found):
    lvt = {d.name: d.kind.endswith("lvt") for d in found.cascodes}
    left, middle, right = [], [], []
    for device in sorted(found.cascodes, key=lambda d: (-d.w * d.l, d.name)):
        widths = fingers(device, CASCODE_FINGER)
        half = len(widths) // 2
        if half:
            left += device_islands(device, widths[:half], lvt[device.name])
            right.insert(0, device_islands(device, widths[:half], lvt[device.name])[0])
        if len(widths) % 2:
            middle += device_islands(device, widths[:1], lvt[device.name])
    return Row(with_dummies(left + middle + right, "vdd"), "p")


def switch_row(found):
    bysource = defaultdict(list)
    for device in sorted(found.switches, key=lambda d: (not d.kind.endswith("lvt"), d.source, d.name)):
        bysource[(device.source, device.kind, nm(device.w))].append(device)
    islands = []
    for (source, kind, width), group in bysource.items():
        group.sort(key=lambda d: (re.findall(r"\d+", d.name), d.name))
        islands += [spaced(island) for island in paired([(d, width) for d in group], kind.endswith("lvt"), source)]
    return Row(islands, "p")


def chain_row(found):
    counts = {top: len(chain) for top, chain in found.chains.items()}
    seen, islands = Counter(), []
    for top in centred(counts):
        unit = found.chains[top][seen[top]]
        seen[top] += 1
        islands.append(Island([unit.drain, (nm(unit.l), unit.gate), unit.source], nm(unit.w)))
    return Row(with_dummies(islands, "vss"), "n")


def injector_row(found):
    islands = []
    for device in found.injector:
        islands += device_islands(device, fingers(device, INJECTOR_FINGER), True)
    return Row(islands, "n")


def stack_island(lower, upper):
    """vss, the lower finger, the net between, then as many upper fingers as the width ratio."""
    parts, ends = [lower.source, (nm(lower.l), lower.gate), lower.drain], (upper.drain, upper.source)
    for n in range(round(upper.w / lower.w)):
        parts += [(nm(upper.l), upper.gate), ends[n % 2]]
    return Island(parts, nm(lower.w))


def sink_row(found):
    seen, islands = Counter(), []
    for net in centred({net: len(units) for net, units in found.sinks.items()}):
        islands.append(stack_island(*found.sinks[net][seen[net]]))
        seen[net] += 1
    return Row(with_dummies(islands, "vss"), "n")


def logic_row(found):
    logic = sorted(found.logic, key=lambda d: (d.name[-2:], d.name))
    return Row([spaced(island) for island in paired([(d, nm(d.w)) for d in logic], False, "vss")], "n")


def shelves(rows, limit):
    """Rows in the order given, on as few shelves of at most limit width as first fit allows."""
    widths = [row_cell(db.Layout(), "probe", row)[2].width() for row in rows]
    found = []
    for row, width in zip(rows, widths):
        for shelf in found:
            if shelf[0] + 2000 + width <= limit:
                shelf[0] += 2000 + width
                shelf[1].append(row)
                break
        else:
            found.append([width, [row]])
    return [shelf for _, shelf in found]


def well_row(devices, body):
    islands = []
    for device in sorted(devices, key=lambda d: d.name):
        islands += device_islands(device, fingers(device, WELL_FINGER), device.kind.endswith("lvt"))
    return Row(with_dummies(islands, body), "p")


def row_cell(layout, name, row):
    sheet, tracks = Sheet(layout, name), defaultdict(list)
    box = draw_row(sheet, 0, 0, row, tracks)
    return sheet.cell, tracks, box


def moved(tracks, dx, dy):
    return {net: [(y + dy, x1 + dx, x2 + dx) for y, x1, x2 in spans] for net, spans in tracks.items()}


def draw_well(layout, name, shelves, kind, net):
    """Shelves of rows, bottom up and left to right, inside a tap ring tied to net."""
    sheet, tracks, boxes = Sheet(layout, name), defaultdict(list), []
    y = 0
    for m, shelf in enumerate(shelves):
        x, top = 0, y
        for n, row in enumerate(shelf):
            if n == 0:
                row.reach.setdefault(net, -465)
            cell, row_tracks, box = row_cell(layout, f"{name}_{m}_{n}", row)
            dx, dy = x - box.left, y - box.bottom
            sheet.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
            for key, spans in moved(row_tracks, dx, dy).items():
                tracks[key] += spans
            boxes.append(box.moved(dx, dy))
            x, top = box.right + dx + 2000, max(top, box.top + dy)
        y = top + 600
    inner = sum(boxes, db.Box())
    outer = db.Box(-600 - RING, inner.bottom - 600 - RING, inner.right + 600 + RING, inner.top + 600 + RING)
    ring(sheet, outer, kind)
    for y_track, x1, x2 in tracks[net]:
        if x1 <= outer.left + RING // 2:
            sheet.mcon(outer.left + RING // 2, y_track)
            sheet.via1(outer.left + RING // 2, y_track)
    return Block(sheet.cell, dict(tracks), box=outer)


def array_well(layout, name, array):
    """The pg array in a tap ring whose top and bottom sides are the array's own outer strips."""
    sheet = Sheet(layout, name)
    sheet.cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    box = array.box
    outer = db.Box(box.left - 600 - RING, box.bottom, box.right + 600 + RING, box.top)
    ring(sheet, outer, "n")
    return Block(sheet.cell, array.tracks, box=outer)


# the pnp array

PNP_PITCH = 6440


def draw_pnps(layout, name, found):
    """3 by 3 units, the single one in the centre; emitters on met2, bases on met1, collectors on the rings."""
    sheet, tracks = Sheet(layout, name), defaultdict(list)
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], PNP_GDS))
    unit = layout.create_cell(PNP_CELL)
    unit.copy_tree(kit.cell(PNP_CELL))
    single = [d for d in found.pnps if Counter(q.nets[1] for q in found.pnps)[d.nets[1]] == 1]
    if len(found.pnps) != 9 or len(single) != 1:
        raise SystemExit("the pnp array needs one single unit and eight others")
    centre_base, centre_emitter = single[0].nets[1], single[0].nets[2]
    outer = next(d for d in found.pnps if d is not single[0])
    base, emitter = outer.nets[1], outer.nets[2]
    middle = [k * PNP_PITCH + 3350 for k in range(3)]
    for i in range(3):
        for j in range(3):
            sheet.cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(i * PNP_PITCH, j * PNP_PITCH)))
            x, y = middle[i], middle[j]
            sheet.cuts("via1", x - 300, y - 300, x + 300, y + 300, 150, 170)
            sheet.rect("met2", x - 400, y - 400, x + 400, y + 400)
    # outer emitters on a met2 loop; the centre emitter is left for a stub
    low, high = middle[0], middle[2]
    for y in (low, high):
        sheet.rect("met2", low - 400, y - 400, high + 400, y + 400)
    for x in (low, high):
        sheet.rect("met2", x - 400, low - 400, x + 400, high + 400)
    tracks[emitter] += [(low, low + 1000, high - 1000), (high, low + 1000, high - 1000)]
    tracks[centre_emitter].append((middle[1], middle[1], middle[1]))
    # outer bases on a met1 loop over their rings
    side, far = 1125, 2 * PNP_PITCH + 6700 - 1125
    for a, b, c, d in ((side, side, far, side), (side, far, far, far), (side, side, side, far), (far, side, far, far)):
        sheet.rect("met1", a - 150, b - 150, c + 150, d + 150)
    for k in range(3):
        for x, y in ((side, middle[k]), (far, middle[k]), (middle[k], side), (middle[k], far)):
            sheet.rect("mcon", x - 85, y - 85, x + 85, y + 85)
    for x in range(side, side + 4000, 1000):
        sheet.via1(x, side)
    sheet.rect("met2", side - 160, side - 140, side + 3160, side + 140)
    tracks[base].append((side, side, side + 3000))
    # centre base
    x = PNP_PITCH + 1125
    sheet.mcon(x, middle[1])
    sheet.via1(x, middle[1])
    tracks[centre_base].append((middle[1], x, x))
    # collectors
    for x in range(380, far, 1000):
        sheet.mcon(x, 380)
        sheet.via1(x, 380)
    sheet.rect("met1", 250, 220, far - 1000 + 130, 540)
    sheet.rect("met2", 220, 240, far - 1000 + 160, 520)
    tracks["vss"].append((380, 380, far - 1000))
    return Block(sheet.cell, dict(tracks), box=sheet.cell.bbox())


def draw_capacitor(sheet, device, x, y):
    """MIM with its bottom plate on met3 and its top plate on met4. Returns the met3 points of
    its two nets and the region that other met3 must keep clear of."""
    width, length = nm(device.w), nm(device.l)
    top, bottom = device.nets[0], device.nets[1]
    sheet.rect("capm", x, y, x + width, y + length)
    sheet.rect("met3", x - 140, y - 140, x + width + 140, y + length + 140)
    sheet.rect("met3", x - 140, y - 1200, x + width + 140, y)
    sheet.cuts("via3", x + 400, y + 400, x + width - 400, y + length - 400, 200, 1800)
    sheet.rect("met4", x, y, x + width, y + length)
    sheet.rect("met4", x - 2170, y + length - 340, x, y + length)
    sheet.via3(x - 2000, y + length - 170)
    points = {bottom: (y - 700, x, x + width), top: (y + length - 170, x - 2000, x - 2000)}
    clear = db.Box(x - 140 - 1340, y - 140 - 1340, x + width + 140 + 1340, y + length + 140 + 1340)
    return points, clear, bottom


# wiring between blocks: a met3 stub from each piece of a net, joined on a met4 line

@dataclass
class Stub:
    net: str
    x: int
    low: int
    high: int


class Router:
    def __init__(self, sheet, band, keepouts, plates):
        self.sheet, self.stubs, self.band, self.keepouts, self.plates = sheet, [], band, keepouts, plates
        self.lines = {}

    def free(self, net, x, low, high):
        for stub in self.stubs:
            if 0 < abs(stub.x - x) < 640 or stub.x == x and stub.net != net:
                if stub.low - 500 < high and low < stub.high + 500:
                    return False
        for box, owner in self.keepouts:
            if owner != net and box.left - 170 < x < box.right + 170 and box.bottom < high + 200 and low - 200 < box.top:
                return False
        return True

    def place(self, net, piece, low, high):
        y, a, b = piece[:3]
        middle = snap((a + b) / 2)
        candidates = sorted(range(a, b + 1, 50), key=lambda x: abs(x - middle))
        for x in candidates:
            if self.free(net, x, low, high):
                return x
        return None

    def land(self, piece, x):
        if piece[4] == "met2":
            self.sheet.via2(x, piece[0])

    def connect(self, nets, ports):
        """A net whose pieces share a span takes one stub; any other gets a met4 line and a stub
        for each group of pieces. Fixed points go first, then spans from the narrowest."""
        groups = {net: clusters(pieces) for net, pieces in nets.items() if len(pieces) > 1 or net in ports}
        heights, xs = {}, defaultdict(list)
        for net in sorted(groups):
            if len(groups[net]) > 1 or net in ports and len(nets[net]) == 1:
                x1, x2 = min(p[1] for p in nets[net]) - 1000, max(p[2] for p in nets[net]) + 1000
                middle = sum(p[0] for p in nets[net]) / len(nets[net])
                y = min((y for y in self.band if not any(box.left < x2 and x1 < box.right and box.bottom < y + 500
                                                          and y - 500 < box.top for box in self.plates)),
                        key=lambda y: abs(y - middle))
                self.band.remove(y)
                heights[net] = y
        jobs = [(net, cluster) for net in groups for cluster in groups[net]]
        jobs.sort(key=lambda job: (job[1][2] - job[1][1], job[0], job[1][0][0][0]))
        for net, (members, a, b) in jobs:
            y = heights.get(net)
            ys = [p[0] for p in members] + ([y] if y is not None else [])
            low, high = min(ys), max(ys)
            x = self.place(net, (low, a, b) if a != b else (low, a, a), low - 200, high + 200)
            if x is None:
                raise SystemExit(f"no room for a stub of {net} at {members[0][:3]}")
            for piece in members:
                self.land(piece, x)
            self.sheet.rect("met3", x - 170, low - 170, x + 170, max(high + 190, low + 700))
            self.stubs.append(Stub(net, x, low, max(high, low + 500)))
            if y is None:
                self.lines[net] = ("met3", x, (low + high) // 2)
            else:
                self.sheet.via3(x, y)
                xs[net].append(x)
        for net, y in heights.items():
            self.sheet.rect("met4", min(xs[net]) - 170, y - LINE // 2, max(xs[net]) + 170, y + LINE // 2)
            self.lines[net] = ("met4", min(xs[net]), y)


def clusters(pieces):
    """Pieces near each other whose spans overlap share one stub: [(pieces, x1, x2)]."""
    found = []
    for piece in sorted(pieces, key=lambda p: (p[1] == p[2], p[0])):
        a, b = (piece[1] + 185, piece[2] - 185) if piece[1] != piece[2] else (piece[1], piece[1])
        for cluster in found:
            members, c, d = cluster
            if max(a, c) <= min(b, d) and all(p[3] == piece[3] for p in members):
                cluster[1], cluster[2] = max(a, c), min(b, d)
                members.append(piece)
                break
        else:
            found.append([[piece], a, b])
    return [(members, a, b) for members, a, b in found]


# the core

def label_of(net):
    return net.split(".")[-1]


def build(devices, ports, columns):
    found = roles(devices)
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "core")

    unit_w, unit_l = (nm(value) for value in found.unit)
    plan = centroid_plan(leg_groups(found), PG_FINGER, columns)
    array = draw_pg_array(layout, "pg_array", plan, unit_w, unit_l, DUMMY)
    upper = array_well(layout, "pg", array)
    pfets = draw_well(layout, "pfets", [[cascode_row(found)], [switch_row(found)]], "n", "vdd")
    wells = [draw_well(layout, f"well_{label_of(body)}", [[well_row(group, body)]], "n", body)
             for body, group in sorted(found.wells.items())]
    pnps = draw_pnps(layout, "pnps", found)
    rows = [sink_row(found), injector_row(found), chain_row(found)] + ([logic_row(found)] if found.logic else [])
    limit = upper.box.width() - pnps.box.width() - 1000 - 2 * (600 + RING)
    lower = draw_well(layout, "nfets", shelves(rows, limit), "p", "vss")

    # placement: the nfets under the sensing wells and the small pfets, all under the pg array,
    # and the pnp array at the right
    places, pieces = [], defaultdict(list)

    def put(block, x, y):
        dx, dy = x - block.box.left, y - block.box.bottom
        top.cell.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(dx, dy)))
        places.append(block.box.moved(dx, dy))
        for net, spans in moved(block.tracks, dx, dy).items():
            pieces[net] += [(*span, block.cell.name, "met2") for span in spans]
        return block.box.moved(dx, dy)

    lower_box = put(lower, 0, 0)
    x, middle = 0, lower_box.top
    for block in wells + [pfets]:
        box = put(block, x, lower_box.top + 1000)
        x, middle = box.right + 1700, max(middle, box.top)
    put(pnps, max(box.right, lower_box.right) + 1000, 0)
    upper_box = put(upper, 0, middle + 1700)

    # the capacitor over the right end of the pg array
    keepouts, right = [], upper_box.right - 600 - RING - 2500
    for device in found.capacitors:
        left, right = right - nm(device.w), right - nm(device.w) - 5000
        bottom = upper_box.top - 600 - RING - (array.box.height() + nm(device.l)) // 2
        points, clear, owner = draw_capacitor(top, device, left, bottom)
        keepouts.append((clear, owner))
        for net, point in points.items():
            pieces[net].append((*point, "capacitor", "met3"))

    # wiring
    whole = sum(places, db.Box())
    band = list(range(whole.bottom + 800, whole.top - 800, LINE_PITCH))
    router = Router(top, band, keepouts, [box.enlarged(1500, 0) for box, _ in keepouts])
    router.connect(pieces, ports)
    named = sorted(set(ports) | {net for net in pieces if label_of(net) in ("bq", "bc", "ea", "ed")})
    for net in named:
        if net not in router.lines:
            raise SystemExit(f"{net} is not wired")
        layer, x, y = router.lines[net]
        top.cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(label_of(net), db.Trans(x, y)))
    return layout, top.cell


def main():
    subcircuits = read_subcircuits(NETLISTS)
    devices = flatten(subcircuits, "core")
    # the pg array's width is the one free choice of the floorplan: take the smallest core
    best = None
    for columns in range(4, 9):
        try:
            layout, cell = build(devices, subcircuits["core"]["ports"], columns)
        except SystemExit as error:
            print(f"{columns} columns: {error}")
            continue
        area = cell.bbox().area()
        if best is None or area < best[0]:
            best = (area, columns, layout, cell)
    if best is None:
        raise SystemExit("no floorplan could be wired")
    area, columns, layout, cell = best
    target = ROOT / "build" / "layout" / "core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(target), options)
    box = cell.bbox()
    print(f"wrote {target.relative_to(ROOT)}: pg array of {columns} columns, "
          f"{box.width() / 1000:.2f} by {box.height() / 1000:.2f} um, {area / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
