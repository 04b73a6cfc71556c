class MeasureError(ValueError):
    """A waveform or table that cannot be measured."""


from brovtmeas.boxtc import box_tc_ppm
from brovtmeas.headroom import least_margin
from brovtmeas.loops import describe, loop_figures, loop_summary, peaking_db, read_run, return_ratio, worst_peaking
from brovtmeas.records import read_table, read_values
from brovtmeas.seeds import largest_distance, op_route, settled_level
from brovtmeas.settle import last_fall, overshoot_pct, settle_time
from brovtmeas.threshold import cc_threshold
from brovtmeas.trim import best_code, neighbours, predict_code

__all__ = [
    "MeasureError",
    "best_code",
    "box_tc_ppm",
    "cc_threshold",
    "describe",
    "largest_distance",
    "last_fall",
    "least_margin",
    "loop_figures",
    "loop_summary",
    "neighbours",
    "op_route",
    "peaking_db",
    "predict_code",
    "read_run",
    "read_table",
    "read_values",
    "return_ratio",
    "overshoot_pct",
    "settle_time",
    "settled_level",
    "worst_peaking",
]
