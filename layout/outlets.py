# the outlets: a reference leg of 25 pg fingers (w 2, l 10) with its cascode, the diode it feeds,
# and two sinks that copy the diode 4.5 times, with the bias of the cascode.
# the pg fingers fill a 3 by 9 grid whose two spare sites, at opposite corners, hold dummies that
# copy the unit with gate and both ends on vdd, so the leg is point-symmetric about the grid's centre.
# the diode and sink units (w 2, l 4) share four poly columns on od across five rows, the diode in
# the centre row and the two sinks interleaved so that each centroid lies within 0.21 um of the
# diode's, with a dummy unit on vss at both ends of every row.

import klayout.db as db

from parts import Sheet, contacts, fingers, new_layout, poly_contact, ring, ring_straps, write

W, H = 35600, 42200
RAIL = 1500


layout = new_layout()
top = Sheet(layout, "outlets")

BX, BY_LOW = 29800, 4400   # the cascode bias sinks, right of the sink rows

# sinks: five rows of one dummy, two islands of two units and one dummy
SX, SY, ROW = 1130, 1800, 2400
UNIT = 4000
dummies = [SX + 290, SX + 23430]
columns = [SX + 5150, SX + 9430, SX + 14290, SX + 18570]
drains = [SX + 5010, SX + 13570, SX + 14150, SX + 22710]
grounds = [SX + 150, SX + 4440, SX + 9290, SX + 18430, SX + 23290, SX + 27580]
islands = [(SX, SX + 4580), (SX + 4860, SX + 13720), (SX + 14000, SX + 22860), (SX + 23140, SX + 27720)]
plan = ["BABA", "BAAB", "ADDB", "ABBA", "BABA"]
net_of = {"A": "isink1", "B": "isink2", "D": "od"}
track = {"isink1": 400, "isink2": 1000, "od": 1600}
spine = {"isink1": SX + 24300, "isink2": SX + 26500, "od": SX + 13860}

rows = [SY + ROW * r for r in range(5)]
sink_top = rows[-1] + 2000
for r, y in enumerate(rows):
    for left, right in islands:
        top.rect("diff", left, y, right, y + 2000)
    for x in grounds:
        contacts(top, x, y, y + 2000)
    for x, letter in zip(drains, plan[r]):
        net = net_of[letter]
        contacts(top, x, y, y + 2000)
        top.via1(x, y + track[net])
    for net in sorted({net_of[letter] for letter in plan[r]}):
        ys = y + track[net]
        xs = [x for x, letter in zip(drains, plan[r]) if net_of[letter] == net] + [spine[net]]
        top.wire("met2", min(xs), ys, max(xs), ys, 280)
        top.via2(spine[net], ys)
top.rect("nsdm", SX - 125, SY - 125, 33805, sink_top + 125)

# poly columns: units contacted on top, dummies below
for x in columns:
    top.rect("poly", x, SY - 130, x + UNIT, sink_top + 550)
    poly_contact(top, x + UNIT // 2, sink_top + 385)
top.rect("npc", columns[0], sink_top + 200, columns[-1] + UNIT, sink_top + 570)
for x in dummies:
    top.rect("poly", x, SY - 550, x + UNIT, sink_top + 130)
    poly_contact(top, x + UNIT // 2, SY - 385)
    top.rect("npc", x, SY - 570, x + UNIT, SY - 200)

# sink wiring: vss columns, dummy gates, od bar over the unit gates
for x in grounds:
    top.rect("met1", x - 130, 405, x + 130, sink_top + 40)
for left, right in ((grounds[0], grounds[1]), (grounds[4], grounds[5])):
    top.wire("met1", left, SY - 385, right, SY - 385, 320)
OD_BAR = sink_top + 385
top.wire("met1", columns[0] + UNIT // 2, OD_BAR, 33970, OD_BAR, 320)
top.via2(spine["od"], rows[2] + track["od"])
top.wire("met3", spine["od"], rows[2] + track["od"], spine["od"], OD_BAR, 300)
top.stack(spine["od"], OD_BAR, 1, 3)
for net in ("isink1", "isink2"):
    top.wire("met3", spine[net], rows[0] + track[net], spine[net], rows[-1] + track[net], 300)

# cascode bias sinks, turned so that their l of 8 runs up: xncbds (ub) on the left, xncbss (vcas)
# on the right, sources at the bottom, gate pad at the left
for x in (BX, BX + 1400):
    top.rect("diff", x, BY_LOW, x + 1000, BY_LOW + 8580)
    for y in (BY_LOW, BY_LOW + 8290):
        top.cuts("licon", x + 60, y + 60, x + 940, y + 230, 170, 170)
        top.rect("li", x - 10, y + 40, x + 1010, y + 250)
        top.cuts("mcon", x + 60, y + 60, x + 940, y + 230, 170, 190)
        top.rect("met1", x - 10, y, x + 1010, y + 290)
top.rect("poly", BX - 130, BY_LOW + 290, BX + 2530, BY_LOW + 8290)
UB_PAD = BY_LOW + 4290
top.rect("poly", BX - 600, UB_PAD - 200, BX - 130, UB_PAD + 200)
poly_contact(top, BX - 385, UB_PAD)
top.rect("npc", BX - 570, UB_PAD - 185, BX - 200, UB_PAD + 185)

# xnodoff
fingers(top, 32600, 7000, ["od", (500, "pd"), "vss"], 1000, "n")

# p-tap ring and its ties
low = db.Box(300, 400, W - 300, 14780)
ring(top, low, "p")
ring_straps(top, low)

# bias sink wiring: sources down to the ring, the ub diode from its pad to its drain
UB_TOP, VCAS_TOP = (BX + 500, BY_LOW + 8435), (BX + 1900, BY_LOW + 8435)
top.rect("met1", BX - 10, BY_LOW, BX + 2410, BY_LOW + 290)
top.rect("met1", BX + 370, 405, BX + 630, BY_LOW)
top.rect("met1", BX - 515, UB_PAD, BX - 255, UB_TOP[1] + 145)
top.rect("met1", BX - 515, UB_TOP[1] - 145, BX + 500, UB_TOP[1] + 145)

# xnodoff wiring: od up to the bar on met2, pd out on met3, vss down to the ring
top.via1(32750, 7500)
top.wire("met2", 32750, 7500, 32750, OD_BAR, 280)
top.via1(32750, OD_BAR)
top.rect("met1", 33400, 405, 33660, 8040)

# pg leg: three columns of l 10 over nine rows of w 2, dummies at the corners (0, 0) and (8, 2)
AX, AY, PITCH = 1330, 18520, 2500
gate_x = [AX + 290, AX + 10570, AX + 20850]
strip_x = [AX + 150, AX + 10430, AX + 20710, AX + 30990]
leg = [["vdd", "vdd", "ox", "vdd"]] + [["vdd", "ox", "vdd", "ox"]] * 7 + [["vdd", "ox", "vdd", "vdd"]]
leg_rows = [AY + PITCH * r for r in range(9)]
leg_top = leg_rows[-1] + 2000
XP = AX + 31540   # the cascode, right of the leg
for r, y in enumerate(leg_rows):
    top.rect("diff", AX, y, AX + 31140, y + 2000)
    for x, net in zip(strip_x, leg[r]):
        contacts(top, x, y, y + 2000)
    cascode = [XP + 150] if r < 8 else []
    for net, height in (("vdd", 500), ("ox", 1500)):
        xs = [x for x, name in zip(strip_x, leg[r]) if name == net] + cascode * (net == "ox")
        for x in xs:
            top.via1(x, y + height)
        top.wire("met2", xs[0], y + height, xs[-1], y + height, 280)

top.rect("poly", gate_x[0], leg_rows[1] - 130, gate_x[0] + 10000, leg_top + 550)
top.rect("poly", gate_x[0], AY - 550, gate_x[0] + 10000, AY + 2130)
top.rect("poly", gate_x[1], AY - 550, gate_x[1] + 10000, leg_top + 550)
top.rect("poly", gate_x[2], AY - 550, gate_x[2] + 10000, leg_rows[7] + 2130)
top.rect("poly", gate_x[2], leg_rows[8] - 130, gate_x[2] + 10000, leg_top + 550)
for x in gate_x:
    poly_contact(top, x + 5000, leg_top + 385)
    poly_contact(top, x + 5000, AY - 385)
top.rect("npc", AX, leg_top + 200, AX + 31140, leg_top + 570)
top.rect("npc", AX, AY - 570, AX + 31140, AY - 200)

# leg columns: vdd on s0 and s2, ox on s1 and s3, where every row agrees
top.rect("met1", strip_x[0] - 130, AY - 545, strip_x[0] + 130, leg_top + 40)
top.rect("met1", strip_x[1] - 130, leg_rows[1] - 40, strip_x[1] + 130, leg_top + 40)
top.rect("met1", strip_x[2] - 130, leg_rows[1] - 40, strip_x[2] + 130, 41735)
top.rect("met1", strip_x[3] - 130, leg_rows[1] - 40, strip_x[3] + 130, leg_rows[7] + 2040)

# cascode bias sources: xpcbs1 under the middle column, the pf stand-in under the right one
BY = 16200
fingers(top, AX + 10280, BY, ["ub", (10000, "pg"), "vdd", (10000, "xb"), "xb"], 1000, "p", lvt=True)
fingers(top, XP, BY, ["xb", (1050, "vcas"), "vcas"], 420, "p", lvt=True)
top.rect("npc", AX + 10280, BY + 1200, AX + 31140, AY - 200)

# cascode
fingers(top, XP, AY, ["ox", (1000, "vcas"), "od"], 20000, "p", lvt=True)

# n-well with its tap ring
top.rect("psdm", AX - 125, BY - 125, XP + 1630 + 125, leg_top + 125)
top.rect("lvtn", AX - 180, BY - 180, XP + 1630 + 180, leg_top + 180)
high = db.Box(300, 15360, W - 300, 41900)
ring(top, high, "n")
ring_straps(top, high)

# pg: both gate bars, joined down the left edge on met2
PG_LOW, PG_HIGH = BY + 1385, leg_top + 385
top.wire("met1", 950, PG_HIGH, gate_x[1] + 5000, PG_HIGH, 320)
top.wire("met1", gate_x[1] + 5000, AY - 385, gate_x[2] + 5000, AY - 385, 320)
top.wire("met1", gate_x[1] + 5000, PG_LOW, gate_x[1] + 5000, AY - 385, 260)
top.wire("met1", 950, PG_LOW, gate_x[1] + 5000, PG_LOW, 320)
top.via1(950, PG_HIGH)
top.via1(950, PG_LOW)
top.wire("met2", 950, PG_LOW, 950, PG_HIGH, 280)

# dummy gates to vdd
top.wire("met1", strip_x[0], AY - 385, gate_x[0] + 5000, AY - 385, 320)
top.wire("met1", gate_x[2] + 5000, PG_HIGH, gate_x[2] + 5000, 41735, 260)

# vdd of the bias row to the ring
top.rect("met1", strip_x[2] - 130, 15525, strip_x[2] + 130, BY)

# xb: the stand-in's gate and both xb strips
top.wire("met1", gate_x[2] + 5000, PG_LOW, strip_x[3], PG_LOW, 320)
top.rect("met1", strip_x[3] - 130, BY + 1000, strip_x[3] + 130, PG_LOW)
top.wire("met1", strip_x[3], BY + 200, XP + 150, BY + 200, 320)

# vcas: the bias diode, the cascode gates and the sink drain, on met3 right of the cascode
X_VCAS = XP + 1830
top.wire("met1", XP + 815, BY + 805, X_VCAS - 30, BY + 805, 320)
top.rect("met1", XP + 1350, BY + 420, XP + 1610, BY + 805)
top.wire("met1", XP + 790, AY + 20385, X_VCAS - 30, AY + 20385, 320)
top.stack(X_VCAS, BY + 805, 1, 3)
top.stack(X_VCAS, AY + 20385, 1, 3)
top.stack(*VCAS_TOP, 1, 3)
top.wire("met3", VCAS_TOP[0], VCAS_TOP[1], X_VCAS, VCAS_TOP[1], 300)
top.wire("met3", X_VCAS, VCAS_TOP[1], X_VCAS, AY + 20385, 300)

# od: the cascode drain down to the sink bar
X_OD = XP + 1100
top.via1(XP + 1430, AY + 3000)
top.wire("met2", X_OD, AY + 3000, XP + 1430, AY + 3000, 280)
top.via2(X_OD, AY + 3000)
top.wire("met3", X_OD, OD_BAR, X_OD, AY + 3000, 300)
top.stack(X_OD, OD_BAR, 1, 3)

# ub: the bias sink diode up to xpcbs1
top.stack(BX - 385, UB_PAD + 1700, 1, 3)
top.wire("met3", BX - 385, UB_PAD + 1700, BX - 385, 15500, 300)
top.wire("met3", BX - 385, 15500, strip_x[1], 15500, 300)
top.wire("met3", strip_x[1], 15500, strip_x[1], BY + 500, 300)
top.stack(strip_x[1], BY + 500, 1, 3)

# rails
top.rect("met3", 0, 0, W, RAIL)
top.rect("met3", 0, H - RAIL, W, H)
for x in range(1300, W - 1000, 2000):
    top.stack(x, 565, 1, 3)
    top.stack(x, 41735, 1, 3)
top.label("met3", "vss", W // 2, RAIL // 2)
top.label("met3", "vdd", W // 2, H - RAIL // 2)

# ports
pads = {"pg": (0, PG_LOW), "isink1": (W, 2300), "isink2": (W, 3900), "pd": (W, 8385)}
for net, (x, y) in pads.items():
    inner = 1000 if x == 0 else W - 1000
    top.rect("met3", min(x, inner), y - 500, max(x, inner), y + 500)
    top.label("met3", net, (x + inner) // 2, y)
top.stack(950, PG_LOW, 2, 3)
top.wire("met3", 950, PG_LOW, 1000, PG_LOW, 300)
top.wire("met3", spine["isink1"], 2150, W - 1000, 2150, 300)
top.wire("met3", spine["isink2"], 3900, W - 1000, 3900, 300)
top.wire("met1", 33140, 8385, 34000, 8385, 320)
top.stack(34000, 8385, 1, 3)
top.wire("met3", 34000, 8385, W - 1000, 8385, 300)

write(layout, "outlets")
print(f"wrote build/layout/outlets.gds: {W / 1000:g} by {H / 1000:g} um")
