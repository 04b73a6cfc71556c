# the start-up: the replica and hysteresis pair on nb, the copy of the core current and its sc
# mirror, the two pull-up stacks, the injection limit, the release inverter and the power-down
# switches, beside the 16 by 16 um kick capacitor.
# the replica (xmr) and hysteresis (xmh1) fingers share their sx drains and alternate their
# sources in the order abba abba, so the two sit side by side about one centre.
# the sc mirror's diode sits between its two halves, and the 24 injection-limit units form one
# row with their diode at its end.
# the pull-up stacks are folded, one device to a row, under one poly column, because a row of
# eight devices of l 20 is four times the cell's width; xkp lies next to the xpu it copies.
# the capacitor is beside the devices and over none of them.

import klayout.db as db

from parts import Sheet, contacts, fingers, mim, new_layout, poly_contact, ring, ring_straps, write

W, H = 39700, 33640
RAIL = 1500


def drop(sheet, x, y1, y2, width=260):
    """A met1 strap extended from y1 to y2."""
    sheet.rect("met1", x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))


layout = new_layout()
top = Sheet(layout, "startup")

# row a: xoffvr, then xmv1, the diode xnsc and xmv2, tops at 5360
A_PADS = 5745
fingers(top, 1130, 4360, ["vref", (500, "pd"), "vss"], 1000, "n")
fingers(top, 2490, 1360, ["sv", (8000, "sc"), "vss"], 4000, "n")
fingers(top, 11350, 4360, ["vss", (8000, "sc"), "sc"], 1000, "n")
fingers(top, 20210, 1360, ["vss", (8000, "sc"), "sv"], 4000, "n")

# row b: replica (sv) and hysteresis (sh) sources in the order abba abba, drains on sx
B_PADS = 11785
order = "abbaabba"
parts = ["sx"]
for letter in order:
    parts += [(1000, "nb"), {"a": "sv", "b": "sh"}[letter], (1000, "nb"), "sx"]
fingers(top, 1130, 6400, parts, 5000, "n", lvt=True)
replica = [1280] + [2560 + 1280 * i for i in range(15)] + [21760]

# row b, right: the small switches, tops at 11400
fingers(top, 22190, 10980, ["nb", (1000, "pd"), "vss", (1000, "pd"), "sx"], 420, "n")
fingers(top, 25550, 10980, ["pdb", (500, "pd"), "vss", (1000, "sx"), "sy"], 420, "n")
fingers(top, 28410, 10980, ["pg", (1000, "sx"), "si"], 420, "n")
fingers(top, 30270, 10980, ["sh", (500, "sy"), "sv"], 420, "n")
top.rect("npc", 22190, 11600, 31350, 11970)

# row c: the injection limit, 24 units in one row, then its diode
C_PADS = 13985
limit = ["vsi"]
for n in range(24):
    limit += [(1000, "kb"), "si" if n % 2 == 0 else "vsi"]
fingers(top, 1130, 12600, limit, 1000, "n")
fingers(top, 32430, 12600, ["kb", (1000, "kb"), "vss"], 1000, "n")
units = [1280] + [2560 + 1280 * i for i in range(23)] + [32010]

top.rect("nsdm", 1005, 1235, 34135, 13725)
low = db.Box(300, 400, W - 300, 14980)
ring(top, low, "p")
ring_straps(top, low)

# n-well row: xpdp and xoffpg, xip, tops at 17410
P_PADS = 17795
top.rect("psdm", 16975, 16285, 21615, 17535)
fingers(top, 17100, 16410, ["pg", (500, "pdb"), "vdd"], 1000, "p")
fingers(top, 18460, 16410, ["pdb", (500, "pd"), "vdd"], 1000, "p")
fingers(top, 19910, 16990, ["sy", (1000, "sx"), "vdd"], 420, "p")

# the core current copy, xpsc1 and xpsc2
S_PADS = 20685
fingers(top, 1130, 18300, ["sc", (10000, "pg"), "vdd", (10000, "pg"), "sc"], 2000, "p", lvt=True)

# pull-up stacks: one poly column of l 20 over 16 rows of w 0.42, joined at alternate ends;
# rows 0 to 7 are xpu (sx at row 0), rows 8 to 15 are xkp (kb at row 15), vdd between them
PX, BOTTOM, STEP = 1610, 21190, 690
stack_rows = [BOTTOM + STEP * (15 - k) for k in range(16)]
for y in stack_rows:
    top.rect("diff", PX - 480, y, PX + 20480, y + 420)
for k in range(0, 16, 2):
    top.rect("diff", PX - 480, stack_rows[k + 1], PX - 280, stack_rows[k] + 420)
for k in (1, 3, 5, 9, 11, 13):
    top.rect("diff", PX + 20280, stack_rows[k + 1], PX + 20480, stack_rows[k] + 420)
top.rect("diff", PX + 20190, stack_rows[8], PX + 20480, stack_rows[7] + 420)
for k in (0, 7, 8, 15):
    contacts(top, PX + 20330, stack_rows[k], stack_rows[k] + 420)
STACK_TOP = stack_rows[0] + 420
U_PADS = STACK_TOP + 385
top.rect("poly", PX, BOTTOM - 130, PX + 20000, STACK_TOP + 550)
for x in range(PX + 2000, PX + 20000, 4000):
    poly_contact(top, x, U_PADS)
top.rect("npc", PX, STACK_TOP + 200, PX + 20000, STACK_TOP + 570)
top.rect("psdm", PX - 605, BOTTOM - 125, PX + 20605, STACK_TOP + 125)

high = db.Box(300, 15580, 22920, 33340)
ring(top, high, "n")
ring_straps(top, high)

# kick capacitor, beside the devices at the top right
CAP = db.Box(23260, 14740, 39260, 30740)
mim(top, CAP.left, CAP.bottom, CAP.width(), CAP.height())

# vertical met3 lines, one x each
X_PD, X_SY, X_SC, X_KB, X_SX, X_PG = 1700, 16500, 19400, 20050, 20700, 21350
X_SI, X_TAB = 29840, 32300

# vss: sources down to the ring
for x, y in ((2060, 4320), (10930, 1320), (11500, 4320), (20360, 1320), (33870, 12560), (32000, 10600)):
    drop(top, x, 405, y)
for x in (23620, 26480):
    drop(top, x, 10940, 10600)
    top.via1(x, 10600)
top.via1(32000, 10600)
top.wire("met2", 23620, 10600, 32000, 10600, 280)

# row a wiring: sc bar over the mirror gates, sv joins row b, vref out on the left
drop(top, 19790, 5400, A_PADS)
top.wire("met1", 6780, A_PADS, 24500, A_PADS, 320)
for x in (2640, 28650):
    top.via1(x, 2360)
top.wire("met2", 2640, 2360, 28650, 2360, 280)
top.rect("met1", 2510, 5360, 2690, 6400)

# row b wiring: sx, sv and sh tracks, extended to the switches
for x, letter in zip(replica[1:-1:2], order):
    top.via1(x, 8200 if letter == "a" else 9400)
for x in replica[::2]:
    top.via1(x, 7000)
top.wire("met2", 1280, 7000, X_TAB, 7000, 280)
top.wire("met2", 2560, 8200, 31200, 8200, 280)
top.wire("met2", 5120, 9400, 30420, 9400, 280)
top.wire("met1", 1050, B_PADS, 22340, B_PADS, 320)
drop(top, 22340, 11440, B_PADS)

# switches: pd and sx bars on the pads, strips down to their tracks
top.wire("met1", 22980, B_PADS, 26090, B_PADS, 320)
top.wire("met1", 27120, B_PADS, 29200, B_PADS, 320)
drop(top, 28160, B_PADS, 7000, 140)
top.via1(28160, 7000)
for x, y in ((24900, 7000), (30420, 9400), (31200, 8200), (28560, 7600), (27760, 10000)):
    drop(top, x, 10940, y)
    top.via1(x, y)
top.wire("met1", 30810, B_PADS, 31600, B_PADS, 320)
drop(top, 31600, B_PADS, 10000, 200)
top.via1(31600, 10000)

# sy: both switch ends to the inverter's drain in the well
top.wire("met2", X_SY, 10000, 31600, 10000, 280)
top.via2(X_SY, 10000)
top.wire("met3", X_SY, 10000, X_SY, 17200, 300)
top.via2(X_SY, 17200)
top.wire("met2", X_SY, 17200, 20060, 17200, 280)
top.via1(20060, 17200)

# pg: xmi's drain and xoffpg's drain to the xpsc gates and the port
top.wire("met2", X_PG, 7600, 28560, 7600, 280)
top.via2(X_PG, 7600)
top.wire("met3", X_PG, 7600, X_PG, S_PADS, 300)
top.stack(X_PG, S_PADS, 1, 3)
top.wire("met1", 1050, S_PADS, X_PG, S_PADS, 320)
drop(top, 17250, 17450, S_PADS, 200)

# si: xmi's source up to the injection limit's drains
top.stack(X_SI, 11190, 1, 3)
top.wire("met3", X_SI, 11190, X_SI, 12850, 300)
top.via2(X_SI, 12850)

# row c wiring: si and vsi tracks, kb bar over every gate
for i, x in enumerate(units):
    top.via1(x, 12850 if i % 2 else 13350)
top.wire("met2", units[1], 12850, units[-2], 12850, 280)
top.wire("met2", units[0], 13350, 37000, 13350, 280)
top.wire("met1", 1920, C_PADS, 33070, C_PADS, 320)
drop(top, 32580, 13640, C_PADS)

# sc: xpsc drains to the mirror
top.via1(1280, 19300)
top.via1(21840, 19300)
top.wire("met2", 1280, 19300, 21840, 19300, 280)
top.via2(X_SC, 19300)
top.wire("met3", X_SC, A_PADS, X_SC, 19300, 300)
top.stack(X_SC, A_PADS, 1, 3)

# kb: the xkp end to the limit's gates
top.wire("met1", X_KB, stack_rows[15] + 210, PX + 20330, stack_rows[15] + 210, 320)
top.stack(X_KB, stack_rows[15] + 210, 1, 3)
top.wire("met3", X_KB, C_PADS, X_KB, stack_rows[15] + 210, 300)
top.stack(X_KB, C_PADS, 1, 3)

# sx: replica drains, switches, the xpu end, xip's gate, and the capacitor's bottom plate on a
# tab below it; the schematic names xck's top plate first (pdb), so sx takes the bottom plate
top.via2(X_SX, 7000)
top.wire("met3", X_SX, 7000, X_SX, stack_rows[0] + 60, 300)
top.stack(X_SX, P_PADS, 1, 3)
top.wire("met1", X_SX, stack_rows[0] + 60, PX + 20330, stack_rows[0] + 60, 320)
top.stack(X_SX, stack_rows[0] + 60, 1, 3)
top.via2(X_TAB, 7000)
top.rect("met3", X_TAB - 200, 6800, X_TAB + 200, CAP.bottom)

# pdb: the capacitor's top plate on met4, down to xpdn and to xpdp and xoffpg
top.stack(25700, 11190, 1, 4)
top.rect("met3", 25450, 10940, 25950, 11440)
top.wire("met4", 25700, 11190, 35000, 11190, 400)
top.wire("met4", 35000, 11190, 35000, CAP.bottom + 400, 400)
top.rect("met1", 17510, P_PADS - 160, 18680, P_PADS + 160)
drop(top, 18610, 17450, P_PADS, 140)
top.stack(18610, 16700, 1, 4)
top.rect("met3", 18360, 16450, 18860, 16950)
top.wire("met4", 18610, 16700, CAP.left + 400, 16700, 400)

# pd: xoffvr, the switches, xpdp and the pull-up gates on one met3 line at the left
top.stack(X_PD, A_PADS, 1, 3)
top.wire("met1", 1670, A_PADS, X_PD, A_PADS, 320)
top.wire("met3", X_PD, A_PADS, X_PD, 31500, 300)
top.via2(X_PD, B_PADS)
for x in (22980, 26090):
    top.via1(x, B_PADS)
top.wire("met2", X_PD, B_PADS, 37500, B_PADS, 280)
top.wire("met2", 37500, B_PADS, 37500, 11000, 280)
top.via2(X_PD, P_PADS)
top.via1(19000, P_PADS)
top.wire("met2", X_PD, P_PADS, 19000, P_PADS, 280)
top.wire("met1", X_PD, U_PADS, PX + 18000, U_PADS, 320)
drop(top, X_PD, U_PADS, 31500)
top.stack(X_PD, 31500, 1, 3)

# vdd: sources down to the ring, the pull-up's middle contact to its right side
for x, y in ((11560, 18260), (18030, 16370), (19390, 16370), (21350, 16950)):
    drop(top, x, 15745, y)
top.rect("met1", PX + 20200, stack_rows[8], PX + 20460, stack_rows[7] + 420)
top.wire("met1", PX + 20330, stack_rows[7], 22755, stack_rows[7], 320)

# limit starve: xks1 (vref) and xks2 (nb, lvt) at the bottom right, tied by ks on met2
fingers(top, 30000, 2000, ["kb", (500, "vref"), "ks"], 2000, "n")
fingers(top, 32500, 2000, ["ks", (500, "nb"), "vss"], 2000, "n", lvt=True)
drop(top, 33430, 405, 1960)
top.via1(30930, 3000)
top.via1(32650, 3000)
top.wire("met2", 30930, 3000, 32650, 3000, 280)

# kb: the bar over the limit's gates extended to a met3 line down to xks1, which stops
# short of the capacitor's spacing
X_KS = 34500
top.wire("met1", 33070, C_PADS, X_KS, C_PADS, 320)
top.wire("met1", X_KS, 12400, X_KS, C_PADS, 320)
top.stack(X_KS, 12400, 1, 3)
top.wire("met3", X_KS, 2400, X_KS, 12400, 300)
top.via2(X_KS, 2400)
top.via1(30150, 2400)
top.wire("met2", 30150, 2400, X_KS, 2400, 280)

# vref: from the port along row a to xks1's gate
top.via1(30540, 4385)
top.wire("met2", 1280, 4385, 30540, 4385, 280)

# nb: from xoffnb's strip down a met3 line to xks2's gate
X_NB = 22340
top.stack(X_NB, 11190, 1, 3)
top.wire("met3", X_NB, 3700, X_NB, 11190, 300)
top.via2(X_NB, 3700)
top.wire("met2", X_NB, 3700, 33040, 3700, 280)
top.wire("met2", 33040, 3700, 33040, 4385, 280)
top.via1(33040, 4385)

# rails
top.rect("met3", 0, 0, W, RAIL)
top.rect("met3", 0, H - RAIL, W, H)
for x in range(1300, W - 1000, 2000):
    top.stack(x, 565, 1, 3)
for x in range(1300, 22000, 2000):
    top.stack(x, 33175, 1, 3)
top.label("met3", "vss", W // 2, RAIL // 2)
top.label("met3", "vdd", W // 2, H - RAIL // 2)

# ports
for net, y, x in (("vref", 4500, 1280), ("nb", B_PADS, 1050), ("pg", S_PADS, 1050)):
    top.rect("met3", 0, y - 500, x + 170, y + 500)
    top.stack(x, y, 1, 3)
    top.label("met3", net, 500, y)
top.via2(37000, 12800)
top.wire("met2", 37000, 13350, 37000, 12800, 280)
top.via2(37500, 11000)
for net, y, x in (("vsi", 12800, 37000), ("pd", 11000, 37500)):
    top.rect("met3", W - 1000, y - 500, W, y + 500)
    top.wire("met3", x, y, W - 500, y, 300)
    top.label("met3", net, W - 500, y)

write(layout, "startup")
print(f"wrote build/layout/startup.gds: {W / 1000:g} by {H / 1000:g} um")
