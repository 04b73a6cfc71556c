"""Areas read from a drawn gds: a cell's bounding box, and that of one cell placed inside another."""

from pathlib import Path

from brovtmeas import MeasureError


def placed_area_um2(gds, top, inner):
    """The area in um2 of the bounding box of the one instance of inner in top, and of top itself."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise MeasureError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MeasureError(f"{gds} is no readable gds: {error}") from None
    holder, child = layout.cell(top), layout.cell(inner)
    if holder is None or child is None:
        raise MeasureError(f"{gds} holds no cell {top if holder is None else inner}")
    instances = [instance for instance in holder.each_inst() if instance.cell_index == child.cell_index()]
    if len(instances) != 1:
        raise MeasureError(f"{top} places {inner} {len(instances)} times, not once")
    unit = layout.dbu
    placed = instances[0].bbox()
    return placed.width() * placed.height() * unit * unit, holder.bbox().width() * holder.bbox().height() * unit * unit
