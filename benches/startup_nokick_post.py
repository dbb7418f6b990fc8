import os
import sys
from pathlib import Path

import numpy as np

import cavlo_measure as cm

RUN = Path(os.environ["SIGNOFF_DIR"])

table = cm.read_table(RUN / "startup_nokick.txt", ["v(en)", "v(xdut.tp)", "v(xdut.tn)"])
t, tp, tn, en = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"], table["v(en)"]
peak = float(np.max(np.abs(tp - tn)[t > 200e-9]))
print(f"peak_differential_v = {peak:.4g}")
try:
    print(f"t90_ns = {1e9 * cm.t90(t, tp, tn, en, final_window=99e-9):.5g}")
except cm.MeasureError as error:
    print(f"startup_nokick: no start-up within 300 ns: {error}", file=sys.stderr)
