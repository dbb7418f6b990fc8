import os
from pathlib import Path

import numpy as np

import cavlo_measure as cm

RUN = Path(os.environ["SIGNOFF_DIR"])
STEP = 200e-9


def main():
    table = cm.read_table(RUN / "vgb_step.txt", ["v(xdut.xcore.vgb)"])
    t, vgb = cm.moving_average(table["time"], table["v(xdut.xcore.vgb)"], window=2e-9, step=10e-12)
    before = vgb[(t > STEP - 30e-9) & (t < STEP)].mean()
    after_mask = t > STEP
    final = vgb[t > 290e-9].mean()
    dip = before - vgb[after_mask].min()
    if dip <= 0:
        raise cm.MeasureError("VGB does not move under the load step")

    # Overshoot is the recovery past the final level, as a share of the dip below it
    bottom = np.argmin(vgb[after_mask])
    recovery = vgb[after_mask][bottom:]
    overshoot = max(0.0, recovery.max() - final) / (final - vgb[after_mask].min())
    print(f"vgb_v = {before:.4f}")
    print(f"vgb_step_dip_mv = {1e3 * dip:.3f}")
    print(f"vgb_step_shift_mv = {1e3 * (before - final):.3f}")
    print(f"vgb_step_overshoot_pct = {100 * overshoot:.2f}")
    print(f"vgb_step_settle_ns = {1e9 * cm.settle_time(t, vgb, STEP, (290e-9, t[-1])):.2f}")


if __name__ == "__main__":
    cm.run("vgb_step", main)
