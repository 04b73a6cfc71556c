from brovtmeas.area import placed_area_um2

from .session import ROOT

# the core's own box inside the drawn whole, since the drawn leaf's area is the whole's
core, whole = placed_area_um2(ROOT / "build/layout/brovt.gds", "brovt", "core")
print(f"core_area_um2 = {core:.1f}")
print(f"brovt_area_um2 = {whole:.1f}")
