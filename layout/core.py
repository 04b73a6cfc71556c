# the core (ptat_core and out_pair) with every device placed and every wire drawn by hand
# the pg legs share one array that is point symmetric about its centre, and ea and ed swap places across it
# the sensing pair's two wells are mirror images under the same metal, and both sides' sinks share a centroid
# the pnps are 3 by 3 with Q2 in the middle inside a guard ring, and the chains interleave about their middle
import klayout.db as db

from parts import Sheet, fingers, mim, new_layout, pnp_unit, ring, ring_straps, write

# pg legs by row, bottom first, with the w 1 fingers in the centre row
# the top half is the bottom half turned by 180 degrees but for the odd fingers of A, F, D and 1 at the centre
LEGS = {"F": "pg", "A": "ea", "D": "ed", "M": "obx", "B": "nbias", "C": "ub",
        "0": "tx0", "1": "tx1", "2": "tx2", "3": "tx3", "4": "tx4"}
LOWER = ["MADFM4FDAM", "DMABAFAMDM", "FDAMD3MADF", "AFMD44DMFA",
         "MDA2FAMADM", "DFAMDBMAFD", "MFDA4MADFM", "DMA3AFMADM"]
CENTRE = "..0MADBC.."
UPPER = ["MDAM1D3AMD", "MFDAM4ADFM", "DFAMBDMAFD", "MDAMAF2ADM",
         "AFMD44DMFA", "FDAM3DMADF", "MDMAFABAMD", "MADF4MFDAM"]

UNIT_L, ROW = 10000, 2300
ISLAND, GAP, DUMMY = 20860, 280, 10580


def pg_array(s, x0, y0):
    """Islands of two fingers around a vdd strip with the drains at the ends. Returns the met2
    tracks by net and the heights of the pg head bars."""
    islands = [x0 + DUMMY + GAP + k * (ISLAND + GAP) for k in range(5)]
    ends = [x0, islands[-1] + ISLAND + GAP]
    active = (islands[0] + 290, islands[-1] + ISLAND - 290)
    lower = y0 + 1100
    top7 = lower + 7 * ROW + 2000
    centre = top7 + 1480
    upper = centre + 3180
    top15 = upper + 7 * ROW + 2000
    rows = [(lower + r * ROW, 2000, plan, 1) for r, plan in enumerate(LOWER)] + [(centre, 1000, CENTRE, 0)]
    rows += [(upper + r * ROW, 2000, plan, -1) for r, plan in enumerate(UPPER)]
    vdd_strips = [x + 150 for x in ends] + [x + DUMMY - 140 for x in ends] + [x + 10430 for x in islands]
    tracks = {}

    # fingers, strips and drain tracks
    for bottom, width, plan, side in rows:
        top = bottom + width
        nets = sorted({LEGS[c] for c in plan if c != "."})
        heights = {net: (bottom + 90 + k * 420 if side >= 0 else top - 90 - k * 420) for k, net in enumerate(nets)}
        s.rect("diff", ends[0], bottom, ends[0] + DUMMY, top)
        s.rect("diff", ends[1], bottom, ends[1] + DUMMY, top)
        for k, x in enumerate(islands):
            s.rect("diff", x, bottom, x + ISLAND, top)
            for gate in (x + 290, x + 10570):
                head = 550 if plan[2 * k] == "." else 130
                s.rect("poly", gate, bottom - 130, gate + UNIT_L, top + head)
            for site, strip in ((2 * k, x + 150), (2 * k + 1, x + ISLAND - 150)):
                net = LEGS.get(plan[site])
                strip_contacts(s, strip, bottom, top, heights[net] + 85 if net else 0)
                if net:
                    s.mcon(strip, heights[net])
                    s.via1(strip, heights[net])
        for strip in vdd_strips:
            strip_contacts(s, strip, bottom, top)
            s.cuts("mcon", strip - 85, bottom + 40, strip + 85, top - 40, 170, 190)
        for net, y in heights.items():
            s.wire("met2", ends[0], y, ends[1] + DUMMY, y, 280)
            tracks.setdefault(net, []).append(y)

    # centre row dummies tied to vdd in li
    for x in (islands[0], islands[-1]):
        for gate in (x + 290, x + 10570):
            contact(s, gate + 500, gate + UNIT_L - 500, centre + 1300)
        s.rect("li", x + 65, centre + 1220, x + ISLAND - 65, centre + 1550)
        for strip in (x + 150, x + 10430, x + ISLAND - 150):
            s.rect("li", strip - 85, centre + 1000, strip + 85, centre + 1550)

    # bars between rows, head bars with contacts on pg
    for first, last in ((lower, top7), (upper, top15)):
        for y in range(first + 2000, last - 2000, ROW):
            s.rect("poly", active[0], y + 75, active[1], y + 225)
    s.rect("poly", active[0], lower - 550, active[1], lower - 75)
    s.rect("poly", active[0], top15 + 75, active[1], top15 + 550)
    s.rect("poly", islands[1] + 290, centre - 550, islands[3] + ISLAND - 290, centre - 75)
    heads = [lower - 385, centre - 385, top15 + 385]
    for y in heads:
        x1, x2 = (islands[1] + 290, islands[3] + ISLAND - 290) if y == heads[1] else active
        contact(s, x1 + 200, x2 - 200, y - 85)

    # end dummy columns on vdd
    for x in ends:
        s.rect("poly", x + 290, lower - 550, x + 290 + UNIT_L, top15 + 550)
        for y in (lower - 385, top15 + 385):
            contact(s, x + 790, x + UNIT_L - 210, y - 85)
            s.rect("li", x + 65, y - 165, x + 800, y + 165)
            s.mcon(x + 150, y)

    # implants and well taps
    for bottom, top in ((lower, top7), (centre, centre + 1000), (upper, top15)):
        s.rect("psdm", ends[0] - 125, bottom - 125, ends[1] + DUMMY + 125, top + 125)
        s.rect("lvtn", ends[0] - 180, bottom - 180, ends[1] + DUMMY + 180, top + 180)
    taps = [y0, top7 + 400, centre + 2450, top15 + 770]
    for n, y in enumerate(taps):
        x1, x2 = (ends[0] - 200, ends[1] + DUMMY + 200) if n in (0, 3) else (ends[0] + DUMMY + 300, ends[1] - 300)
        tap(s, "nsdm", x1, y, x2, y + 330)
    for x in vdd_strips:
        s.rect("met1", x - 130, taps[0] + 5, x + 130, taps[3] + 325)
        for n, y in enumerate(taps):
            if n in (0, 3) or islands[0] < x < islands[-1] + ISLAND:
                s.cuts("mcon", x - 85, y + 80, x + 85, y + 250, 170, 190)
        s.stack(x, taps[3] + 165, 1, 3)
    s.rect("nwell", ends[0] - 600, y0 - 400, ends[1] + DUMMY + 600, taps[3] + 730)
    return tracks, heads


def strip_contacts(s, x, bottom, top, reach=0):
    s.cuts("licon", x - 85, bottom + 60, x + 85, top - 60, 170, 170)
    s.rect("li", x - 85, bottom - 20, x + 85, max(top + 20, reach))


def contact(s, x1, x2, y):
    s.cuts("licon", x1, y, x2, y + 170, 170, 830)
    s.rect("li", x1 - 80, y - 80, x2 + 80, y + 250)
    s.rect("npc", x1 - 100, y - 100, x2 + 100, y + 270)


# sensing pair, each side a self-cascode in its own well
# the sinks sit in one row of one orientation, where both sides share a centroid on the pair's axis
HALF = ["ea", "na", "ea", "na", "ea", "na", "nb", "na", "nb", "na", "nb", "na"]
SINKS = "BADDBAADx"
SINK_NETS = {"B": ("yb", "nbias", "nbias"), "A": ("ysa", "nb", "nbias"), "D": ("ysd", "sg", "nbias"), "x": ("vss",) * 3}
SINK_PITCH = 9420


def pair_half(layout):
    """One side in its well ring. Its nets leave on the left only, so the mirrored copy carries the same metal."""
    s = Sheet(layout, "core_pair_half")
    parts = [HALF[0]] + [part for net in HALF[1:] for part in ((2000, "sg"), net)]
    # the dummies sit on the well's own net, since p+ on vdd would be forward biased into a well at ea
    dummy = ["ea", (2000, "ea"), "ea"]
    pins = fingers(s, 0, 0, dummy, 8000, "p", lvt=True)[1] + fingers(s, 28520, 0, dummy, 8000, "p", lvt=True)[1]
    main = fingers(s, 2860, 0, parts, 8000, "p", lvt=True)[1]
    for strip, gate in ((150, 1290), (30960, 29810)):
        s.rect("met1", strip - 130, 8040, strip + 130, 8545)
        s.rect("met1", min(strip, gate) - 130, 8225, max(strip, gate) + 130, 8545)
    s.rect("psdm", -125, -125, 31225, 8125)
    gates = [p.x for p in main if p.gate]
    s.wire("met1", gates[0], 8385, gates[-1], 8385, 320)
    s.via1(gates[0], 8385)
    s.wire("met2", -2000, 8385, gates[0], 8385, 280)
    track(s, pins + main, "ea", 1500, x1=-2000)
    track(s, main, "na", 4000)
    track(s, main, "nb", 6500, x1=-2000)
    box = db.Box(-730, -730, 31830, 9180)
    ring(s, box, "n")
    ring_straps(s, box)
    s.via1(-565, 1500)
    return s.cell


def pair(s, layout, x0, y0):
    """The pair's wells over its sinks' row, all inside a substrate ring."""
    width = 86160
    axis = x0 + width // 2
    half = pair_half(layout)
    s.place(half, axis - 32645, y0 + 10890)
    s.place(half, axis + 32645, y0 + 10890, mirror=True)
    pins = []
    for n, kind in enumerate(SINKS):
        ys, drain, gate = SINK_NETS[kind]
        parts = ["vss", (4000, gate), ys, (2000, gate), drain, (2000, gate), ys]
        pins += fingers(s, x0 + 830 + n * SINK_PITCH, y0 + 830, parts, 8000, "n")[1]
    top = y0 + 830 + 8000
    s.rect("nsdm", x0 + 705, y0 + 705, x0 + 830 + 9 * SINK_PITCH - 155, top + 125)

    # bias diodes' drains and the dummy's strips up to their gates
    for p in pins:
        if not p.gate and (p.net == "nbias" or p.x > x0 + 830 + 8 * SINK_PITCH):
            s.rect("met1", p.x - 130, top + 40, p.x + 130, top + 545)
    gates = [p.x for p in pins if p.gate]
    s.wire("met1", gates[0], top + 385, gates[-4], top + 385, 320)
    s.wire("met1", gates[-3], top + 385, gates[-1], top + 385, 320)
    ends = {"vss": (x0 + 165, x0 + width - 165), "nb": (x0 + 6800, None), "sg": (x0 + 6000, x0 + width - 6000)}
    for k, net in enumerate(["vss", "ysa", "ysd", "yb", "nb", "sg"]):
        track(s, pins, net, y0 + 1630 + k * 1250, *ends.get(net, (None, None)))
    s.via1(x0 + 165, y0 + 1630)
    s.via1(x0 + width - 165, y0 + 1630)
    box = db.Box(x0, y0, x0 + width, y0 + 21080)
    ring(s, box, "p")
    ring_straps(s, box)


# pnps, Q2 in the middle of 3 by 3 units
# a 0.5 um p-tap ring abutting the outer units gives them the 1.01 um collector strip that the inner ones share
PNP_PITCH = 6440


def pnps(s, layout, x0, y0):
    """Every unit gets a met1 base ring and the same four met2 lines over its row. Returns their heights."""
    unit = pnp_unit(layout)
    lines = {}
    for j in range(3):
        cy = y0 + j * PNP_PITCH + 3350
        for net, dy in (("ea", -700), ("ed", 700), ("bc", -2225), ("bq", 2225)):
            s.wire("met2", x0 - 3600, cy + dy, x0 + 2 * PNP_PITCH + 5500, cy + dy, 280)
            lines.setdefault(net, []).append(cy + dy)
        for i in range(3):
            x, y = x0 + i * PNP_PITCH, y0 + j * PNP_PITCH
            s.place(unit, x, y)
            for a, b, c, d in ((945, 945, 5755, 1305), (945, 5395, 5755, 5755),
                               (945, 1305, 1305, 5395), (5395, 1305, 5755, 5395)):
                s.rect("met1", x + a, y + b, x + c, y + d)
                s.cuts("mcon", x + a + 95, y + b + 95, x + c - 95, y + d - 95, 170, 330)
            side = -1 if i == j == 1 else 1
            for dx in (-600, 600):
                s.via1(x + 3350 + dx, y + 3350 + side * 700)
                s.via1(x + 3350 + dx, y + 3350 + side * 2225)
    outer = db.Box(x0 - 375, y0 - 375, x0 + 2 * PNP_PITCH + 7075, y0 + 2 * PNP_PITCH + 7075)
    inner = outer.enlarged(-505, -505)
    for a, b, c, d in ((outer.left, outer.bottom, outer.right, inner.bottom), (outer.left, inner.top, outer.right, outer.top),
                       (outer.left, inner.bottom, inner.left, inner.top), (inner.right, inner.bottom, outer.right, inner.top)):
        tap(s, "psdm", a, b, c, d)
        s.rect("met1", a, b, c, d)
        s.cuts("mcon", a + 120, b + 120, c - 120, d - 120, 170, 330)
    return lines


# one trim bit, an inverter pair (trim to tb to tt) under its steering switches
def trim_bit(layout):
    """Gates at x 290 and 1070 over an n row, a p row and the switches son and soff, strips at x 150, 930 and 1710."""
    s = Sheet(layout, "core_trim_bit")
    for kind, y1, y2 in (("nsdm", 0, 500), ("psdm", 1700, 2700), ("psdm", 3600, 4600)):
        s.rect("diff", 0, y1, 1860, y2)
        s.rect(kind, -125, y1 - 125, 1985, y2 + 125)
        for x in (150, 930, 1710):
            strip_contacts(s, x, y1, y2)
    s.rect("lvtn", -180, 3420, 2040, 4780)
    for x, y1, y2 in ((290, -130, 2830), (1070, -130, 2830), (290, 3085, 4730), (1070, 3085, 4730)):
        s.rect("poly", x, y1, x + 500, y2)
    for x, y in ((540, 830), (1320, 1250), (540, 3250), (1320, 3250)):
        s.rect("licon", x - 85, y - 85, x + 85, y + 85)
        s.rect("li", x - 85, y - 165, x + 85, y + 165)
        s.rect("npc", x - 185, y - 185, x + 185, y + 185)

    # tb and tt to the switch gates, the n source down to the p-tap
    for box in ((65, -20, 235, 3335), (1625, -20, 1795, 3335), (65, 3165, 625, 3335), (1235, 3165, 1795, 3335),
                (65, 1165, 1405, 1335), (845, -700, 1015, 0)):
        s.rect("li", *box)
    s.mcon(930, 2200)
    s.mcon(540, 830)
    for x in (150, 930, 1710):
        s.cuts("mcon", x - 85, 3640, x + 85, 4560, 170, 190)
        s.rect("met1", x - 130, 3560, x + 130, 4640)
    return s.cell


# resistor chains in one orientation, N6 N4c N4 N4c N4 N6 N4 N6 N4c between dummies of the same unit,
# so every chain's centroid is in the middle
CHAIN = [("vref", "n6__1"), ("bc", "n4c__1"), ("bq", "n4__1"), ("n4c__1", "n4c__2"), ("n4__1", "n4__2"),
         ("n6__1", "n6__2"), ("n4__2", "vss"), ("n6__2", "vss"), ("n4c__2", "vss")]
CHAIN_TRACKS = ["vss", "bq", "bc", "n4__1", "n4__2", "n4c__1", "n4c__2", "n6__1", "n6__2"]


def chain(s, x0, y0, ends):
    pins = []
    for n, (drain, source) in enumerate([("vss", "vss")] + CHAIN + [("vss", "vss")]):
        gate = "vss" if drain == source else "vref"
        pins += fingers(s, x0 + n * 3860, y0, [drain, (3000, gate), source], 5000, "n")[1]
    s.rect("nsdm", x0 - 125, y0 - 125, x0 + 11 * 3860 - 155, y0 + 5125)
    for x in (x0, x0 + 10 * 3860):
        s.rect("met1", x + 20, y0 + 5040, x + 3560, y0 + 5545)
    s.wire("met1", x0 + 3860 + 150, y0 + 5385, x0 + 9 * 3860 + 1790, y0 + 5385, 320)
    s.rect("met1", x0 + 3860 + 20, y0 + 5040, x0 + 3860 + 280, y0 + 5545)
    for k, net in enumerate(CHAIN_TRACKS):
        track(s, pins, net, y0 + 300 + k * 500, *ends.get(net, (None, None)))


def track(s, pins, net, y, x1=None, x2=None):
    xs = [p.x for p in pins if p.net == net and not p.gate]
    s.wire("met2", min(xs) if x1 is None else x1, y, max(xs) if x2 is None else x2, y, 280)
    for x in xs:
        s.via1(x, y)


def tap(s, implant, x1, y1, x2, y2):
    s.rect("tap", x1, y1, x2, y2)
    s.rect("li", x1, y1, x2, y2)
    s.rect(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    s.cuts("licon", x1 + 150, y1 + 80, x2 - 150, y2 - 80, 170, 830)


def riser(s, tracks, net, x, y):
    """A met3 line from met2 at y up through the pg array onto every track of net."""
    jog(s, x, y, max(tracks[net]))
    for track_y in tracks[net]:
        s.via2(x, track_y)


def jog(s, x, y1, y2):
    s.wire("met3", x, y1, x, y2, 340)
    s.via2(x, y1)
    s.via2(x, y2)


def main():
    layout = new_layout()
    s = Sheet(layout, "core")
    width, height = 129140, 83840

    # blocks
    tracks, heads = pg_array(s, 1000, 40000)
    pair(s, layout, 16000, 300)
    lines = pnps(s, layout, 108785, 875)
    mim(s, 1300, 1640, 8000, 8000)
    chain(s, 39400, 34200, {"vss": (None, 103700), "bq": (None, 106100), "bc": (None, 105400)})
    tap(s, "psdm", 39400, 33460, 81580, 33790)
    parts = ["pg"] + [part for n in range(50) for part in ((1000, "nb"), "pg" if n % 2 else "bq")]
    injector = fingers(s, 39300, 22000, parts, 8000, "n", lvt=True)[1]

    # trim bits under their cascodes, then the output cascode, its bias and the diode unit
    bit = trim_bit(layout)
    bits = [1500 + b * 2600 for b in range(5)]
    cascodes, widths = [], [420, 800, 1600, 3200, 3200]
    for b, x in enumerate(bits):
        s.place(bit, x, 26000)
        length = 1050 if b == 0 else 1000
        parts = [f"tx{b}", (length, "vcas"), f"ts{b}"] + [(length, "vcas"), f"tx{b}"] * (b == 4)
        cascodes += fingers(s, x, 36500 - widths[b], parts, widths[b], "p", lvt=True)[1]
    parts = ["obx"] + [part for n in range(8) for part in ((1000, "vcas"), "obx" if n % 2 else "vref")]
    cascodes += fingers(s, 15400, 32250, parts, 4250, "p", lvt=True)[1]
    fingers(s, 26220, 36080, ["vcas", (1050, "vcas"), "xb"], 420, "p", lvt=True)
    fingers(s, 28130, 35500, ["xb", (10000, "xb"), "vdd"], 1000, "p", lvt=True)
    fingers(s, 15750, 26000, ["vcas", (8000, "ub"), "vss", (8000, "ub"), "ub"], 1000, "n")
    s.rect("nwell", 800, 27400, 38900, 39600)
    s.rect("psdm", 1375, 32125, 38835, 36625)
    s.rect("lvtn", 1320, 32070, 38890, 36680)
    tap(s, "psdm", 1200, 25300, 32700, 25630)

    # rails and ports
    for net, y in (("vss", 0), ("vdd", height - 1500)):
        s.rect("met3", 0, y, width, y + 1500)
        s.label("met3", net, width // 2, y + 750)
    for net, y in (("nb", 29900), ("pg", 31200), ("vref", 32500)):
        s.rect("met3", width - 1000, y - 500, width, y + 500)
        s.label("met3", net, width - 500, y)
        s.via2(width - 500, y)

    # vss from the rings, the logic's tap, the switches and the chains
    for x, y in [(x, 465) for x in range(17000, 101000, 4000)] + [(x, 750) for x in range(109000, 128000, 3000)]:
        s.stack(x, y, 1, 3)
    s.via1(17000, 21215)
    jog(s, 17000, 21215, 29850)
    s.stack(17000, 25465, 0, 3)
    s.rect("li", 24095, 25300, 24265, 26000)
    s.rect("li", 39465, 33460, 39635, 34180)
    s.wire("met3", 103700, 170, 103700, 34500, 340)
    s.via2(103700, 34500)

    # vdd from the array's bottom tap to the logic and the diode unit
    s.wire("met2", 1000, 28200, bits[-1] + 930, 28200, 280)
    jog(s, 1000, 28200, 40165)
    s.via1(1000, 40165)
    s.rect("met1", 38430, 36540, 38690, 40330)
    s.mcon(38560, 40165)

    # trim legs from their ports through the cascodes to the switches
    for b, x in enumerate(bits):
        y = 24700 - 1300 * b
        s.rect("met3", 0, y - 500, 1000, y + 500)
        s.label("met3", f"trim{b}", 500, y)
        s.via2(500, y)
        s.wire("met2", 500, y, x + 540, y, 280)
        jog(s, x + 540, y, 26830)
        s.via1(x + 540, 26830)
        s.via1(x + 930, 28200)
        ts = 1480 if b == 0 else 1430
        s.rect("met1", x + 800, 30640, x + 1060, 31130)
        s.rect("met1", x + 800, 30870, x + ts + 130, 31130)
        s.rect("met1", x + ts - 130, 30870, x + ts + 130, 36500 - widths[b] - 40)
        s.via1(x + 1710, 29850)
        s.via1(x + 150, 30350)
        s.via1(x + 150, 36500 - widths[b] // 2)
        riser(s, tracks, f"tx{b}", x + 150, 36500 - widths[b] // 2)
    s.via1(bits[4] + 2710, 34900)
    s.wire("met2", bits[4] + 150, 34900, bits[4] + 2710, 34900, 280)
    s.wire("met2", bits[0] + 1710, 29850, 17000, 29850, 280)
    s.wire("met2", bits[0] + 150, 30350, 14500, 30350, 280)
    jog(s, 14500, 30350, 32500)

    # cascode bias lines, with the diodes' straps and the xb bridge
    s.wire("met1", 2315, 36885, 27035, 36885, 320)
    s.wire("met1", 28280, 36885, 33420, 36885, 320)
    s.wire("met1", 20040, 27385, 32460, 27385, 320)
    for box in ((26240, 36540, 26500, 37045), (27570, 36170, 28410, 36430),
                (28150, 36540, 28410, 37045), (32330, 27040, 32590, 27545)):
        s.rect("met1", *box)
    s.via1(15900, 26500)
    jog(s, 15900, 26500, 36885)
    s.via1(15900, 36885)
    s.via1(32460, 26500)
    riser(s, tracks, "ub", 32460, 26500)

    # obx from the array, vref along the core to its port
    track(s, cascodes, "obx", 35500)
    riser(s, tracks, "obx", 16700, 35500)
    track(s, cascodes, "vref", 32500, x1=14500, x2=width - 500)
    s.rect("met1", 43280, 32500, 43540, 34160)
    s.via1(43410, 32500)

    # pg from the array's drains and head bars to the injector and the port
    track(s, injector, "pg", 24000)
    riser(s, tracks, "pg", 93000, 24000)
    for y in heads[:2]:
        s.stack(93000, y, 0, 3)
    s.mcon(93000, heads[2])
    s.wire("met1", 93000, heads[2], 93000, max(tracks["pg"]), 260)
    s.via1(93000, max(tracks["pg"]))
    s.wire("met2", 93000, 31200, width - 500, 31200, 280)
    s.via2(93000, 31200)

    # nb from the pair's sinks to the capacitor, the injector's gates and the port
    s.wire("met2", 11000, 6930, 22800, 6930, 280)
    s.stack(11000, 6930, 2, 4)
    s.rect("met3", 10800, 6580, 11200, 7280)
    s.rect("met4", 9300, 6760, 11170, 7100)
    s.wire("met2", 80000, 6930, 102900, 6930, 280)
    gates = [p.x for p in injector if p.gate]
    s.wire("met1", gates[0], 30385, 102900, 30385, 320)
    s.via1(102900, 30385)
    jog(s, 102900, 6930, 30385)
    s.wire("met2", 102900, 29900, width - 500, 29900, 280)
    s.via2(102900, 29900)

    # bq and bc from the pnps to the injector and the chains
    track(s, injector, "bq", 28000, x2=106100)
    for net, x, top in (("bq", 106100, 35000), ("bc", 105400, 35500)):
        jog(s, x, min(lines[net]), top)
        for y in lines[net][1:] + [28000] * (net == "bq"):
            s.via2(x, y)

    # ea and ed from the pg array to the pnps and the pair's wells
    for net, x in (("ea", 106800), ("ed", 107500)):
        for y in lines[net][1:]:
            s.via2(x, y)
        riser(s, tracks, net, x, min(lines[net]))
    for net, x, exit_x in (("ea", 23600, 24435), ("ed", 94560, 93725)):
        s.wire("met2", exit_x, 12690, x, 12690, 280)
        riser(s, tracks, net, x, 12690)

    # the pair's nb and sg down to its sinks, nbias from the array to the sinks' gates
    for x, exit_x, y, sink in ((22800, 24435, 17690, 6930), (22000, 24435, 19575, 8180),
                               (95360, 93725, 17690, 8180), (96160, 93725, 19575, 8180)):
        s.wire("met2", exit_x, y, x, y, 280)
        jog(s, x, y, sink)
    s.via1(20000, 9515)
    riser(s, tracks, "nbias", 20000, 9515)
    write(layout, "core")


if __name__ == "__main__":
    main()
