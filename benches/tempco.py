import os
from pathlib import Path

from brovtmeas import box_tc_ppm, read_table

table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "tempco.txt", ["vref"])
print(f"tc_ppm = {box_tc_ppm(table['x'], table['vref']):.6g}")
print(f"vref_min_v = {table['vref'].min():.6g}")
print(f"vref_max_v = {table['vref'].max():.6g}")
