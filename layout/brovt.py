# the whole reference: core on the left, start-up above the outlets in a column on its right
# vdd and vss run as met3 rails along the top and bottom, tied down the right side by met4 rails
# pg, nb and vref cross the channel between core and column on met4, so nothing is drawn over a block
# every port ends on the cell's edge, labelled; the blocks' own port pads are read from their gds

import klayout.db as db

from parts import OUT, Sheet, new_layout, write

RAIL = 2000          # met3 rails, top and bottom
TIE = 500            # rails overlap the blocks' own vdd and vss strips by this much
TRUNK, PITCH = 800, 1600
STUB = 800           # met3 stubs from the blocks' pads
CHANNEL = 4 * PITCH  # pg, nb and vref trunks between core and column
COLUMN_GAP = 2400    # between the start-up's vss strip and the outlets' vdd strip
EDGE = 600           # pads on the cell's edge


def load(layout, name):
    """A block's cell from its own gds, with its port pads found under its met3 labels."""
    layout.read(str(OUT / f"{name}.gds"))
    cell = layout.cell(name)
    labels, metal = layout.layer(70, 5), layout.layer(70, 20)
    pads = {}
    for text in cell.shapes(labels).each():
        point = db.Point(text.text_pos.x, text.text_pos.y)
        under = [shape.box for shape in cell.shapes(metal).each() if shape.box.contains(point)]
        if not under:
            raise SystemExit(f"{name}: label {text.text_string} is on no met3 shape")
        pads[text.text_string] = min(under, key=lambda box: box.area())
    return cell, cell.bbox(), pads


RUNS = []   # met3 runs drawn here, each with its net, for the spacing check at the end


def run(sheet, net, x1, y1, x2, y2):
    sheet.rect("met3", x1, y1, x2, y2)
    RUNS.append((net, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def stub(sheet, net, pad, x, origin):
    """A met3 stub from a block's side pad, at its centre height, to x; returns the stub's end."""
    y = origin[1] + pad.center().y
    start = origin[0] + (pad.right if x > origin[0] + pad.center().x else pad.left)
    run(sheet, net, start, y - STUB // 2, x, y + STUB // 2)
    return x, y


def trunk(sheet, x, ends, top=None):
    """A met4 trunk at x joining the stub ends given, with a via3 pair at each, and on to y top if asked."""
    ys = [y for _, y in ends]
    high = top if top is not None else max(ys) + TRUNK // 2
    sheet.rect("met4", x - TRUNK // 2, min(ys) - TRUNK // 2, x + TRUNK // 2, high)
    for _, y in ends:
        sheet.rect("met3", x - TRUNK // 2, y - STUB // 2, x + TRUNK // 2, y + STUB // 2)
        for dx in (-250, 250):
            sheet.via3(x + dx, y)


layout = new_layout()
top = Sheet(layout, "brovt")
core, core_box, core_pads = load(layout, "core")
start, start_box, start_pads = load(layout, "startup")
outlets, outlets_box, outlets_pads = load(layout, "outlets")
for box in (core_box, start_box, outlets_box):
    assert box.left == 0 and box.bottom == 0, "each block's origin is its lower-left corner"

# floorplan
column_width = max(start_box.width(), outlets_box.width())
inner = max(core_box.height(), start_box.height() + COLUMN_GAP + outlets_box.height())
height = inner + 2 * (RAIL - TIE)
core_at = (0, RAIL - TIE + (inner - core_box.height()) // 2)
column_x = core_box.width() + CHANNEL
start_at = (column_x, RAIL - TIE + inner - start_box.height())
outlets_at = (column_x, RAIL - TIE)
right = column_x + column_width
vdd_x, vss_x, pd_x = right + PITCH, right + 2 * PITCH + 400, right + 3 * PITCH + 800
width = pd_x + PITCH + EDGE

top.place(core, *core_at)
top.place(start, *start_at)
top.place(outlets, *outlets_at)

# supply rails
run(top, "vss", 0, 0, width, RAIL)
run(top, "vdd", 0, height - RAIL, width, height)
top.label("met3", "vss", EDGE, RAIL // 2)
top.label("met3", "vdd", EDGE, height - RAIL // 2)
if core_at[1] > RAIL - TIE:
    top.rect("met3", 0, RAIL - TIE, core_box.width(), core_at[1] + TIE)
    top.rect("met3", 0, core_at[1] + core_box.height() - TIE, core_box.width(), height - RAIL + TIE)

# the column's inner strips (start-up vss, outlets vdd) reach the met4 rails on the right
start_vss = start_at[1] + 750
outlets_vdd = outlets_at[1] + outlets_box.height() - 750
for net, y, x, edge in (("vss", start_vss, vss_x, start_box.width()), ("vdd", outlets_vdd, vdd_x, outlets_box.width())):
    run(top, net, column_x + edge, y - 750, x + TRUNK // 2, y + 750)
for x, low, high in ((vdd_x, outlets_vdd, height - RAIL // 2), (vss_x, RAIL // 2, start_vss)):
    top.rect("met4", x - TRUNK // 2, low - 750, x + TRUNK // 2, high + 750)
    for y in (low, high):
        for dy in (-400, 0, 400):
            top.via3(x, y + dy)

# pg, nb and vref across the channel
channel = core_box.width()
xs = {"vref": channel + PITCH // 2 + 400, "nb": channel + 3 * PITCH // 2 + 400, "pg": channel + 5 * PITCH // 2 + 400}
for net in ("pg", "nb", "vref"):
    ends = [stub(top, net, core_pads[net], xs[net] + TRUNK // 2, core_at),
            stub(top, net, start_pads[net], xs[net] - TRUNK // 2, start_at)]
    if net == "pg":
        ends.append(stub(top, net, outlets_pads[net], xs[net] - TRUNK // 2, outlets_at))
    trunk(top, xs[net], ends, top=height if net == "vref" else None)
top.rect("met4", xs["vref"] - TRUNK // 2, height - EDGE, xs["vref"] + TRUNK // 2, height)
top.label("met4", "vref", xs["vref"], height - EDGE // 2)

# ports on the right edge
for net, pads, origin in (("vsi", start_pads, start_at), ("isink1", outlets_pads, outlets_at),
                          ("isink2", outlets_pads, outlets_at)):
    x, y = stub(top, net, pads[net], width, origin)
    top.label("met3", net, width - EDGE // 2, y)
pd_ends = [stub(top, "pd", start_pads["pd"], width, start_at),
           stub(top, "pd", outlets_pads["pd"], pd_x + TRUNK // 2, outlets_at)]
trunk(top, pd_x, pd_ends)
top.label("met3", "pd", width - EDGE // 2, pd_ends[0][1])

# trims sit on the core's left edge, which is the cell's
for bit in range(5):
    pad = core_pads[f"trim{bit}"]
    top.label("met3", f"trim{bit}", core_at[0] + pad.center().x, core_at[1] + pad.center().y)

# the stubs are placed by the blocks' pads, so a shift of a pad could bring two nets together
for index, (net, box) in enumerate(RUNS):
    for other, near in RUNS[index + 1:]:
        if net != other and box.enlarged(300, 300).overlaps(near):
            raise SystemExit(f"met3 of {net} and {other} closer than 0.3 um near {box}")

write(layout, "brovt")
print(f"brovt {width / 1000:.2f} x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")
