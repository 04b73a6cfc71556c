"""Prints the wall time of every bench run of a signoff run, from the files each run left."""

import sys
from pathlib import Path

folder = Path(sys.argv[1]) / "spec"
if not folder.is_dir():
    raise SystemExit(f"no bench runs under {folder}")

total = 0.0
print(f"{'bench':<10} {'runs':>5} {'mean s':>8} {'max s':>8} {'sum s':>9}")
for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
    times = []
    for run in sorted(path for path in bench.iterdir() if path.is_dir()):
        # signoff writes each tool's command line just before it starts the tool
        starts = [entry.stat().st_mtime for entry in run.glob("*.cmd")]
        if not starts:
            raise SystemExit(f"run {run} has no command line, so its start is unknown")
        times.append(max(entry.stat().st_mtime for entry in run.iterdir() if entry.is_file()) - min(starts))
    if not times:
        raise SystemExit(f"bench {bench.name} left no runs")
    total += sum(times)
    print(f"{bench.name:<10} {len(times):>5} {sum(times) / len(times):>8.1f} {max(times):>8.1f} {sum(times):>9.1f}")
print(f"{'all':<10} {'':>5} {'':>8} {'':>8} {total:>9.1f}")
