"""Sigma of the raw offset over the first 12, the first 30 and all samples of an offset run."""

import re
import statistics
import sys
from pathlib import Path


def offsets(out):
    values = {}
    for log in Path(out, "spec", "offset").glob("tt_sample_*/run.log"):
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found = re.search(r"^raw_offset_mv = (\S+)", log.read_text(), re.M)
        values[sample] = float(found.group(1)) if found else float("nan")
    return [values[sample] for sample in sorted(values)]


for out in sys.argv[1:]:
    values = offsets(out)
    counts = [n for n in (12, 30) if n < len(values)] + [len(values)]
    figures = ", ".join(f"{statistics.stdev(values[:n]):.3f} mV of {n}" for n in counts)
    print(f"{out}: sigma {figures}; mean {statistics.mean(values):.3f} mV")
