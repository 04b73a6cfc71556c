import os
from pathlib import Path

from brovtmeas import MeasureError
from brovtmeas.area import placed_area_um2
from brovtmeas.netlist import Netlist, core_of

from .session import ROOT

# the core's own box inside the drawn whole, since the drawn leaf's area is the whole's
# the figure is the gds's, so it stands only for a circuit that is the extraction of that gds
_, path = core_of(Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
if path:
    raise MeasureError("the netlist holds the core as a subcircuit, so it is no extraction of the drawn whole")
core_area, whole_area = placed_area_um2(ROOT / "build/layout/brovt.gds", "brovt", "core")
print(f"core_area_um2 = {core_area:.1f}")
print(f"brovt_area_um2 = {whole_area:.1f}")
