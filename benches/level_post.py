import os
from pathlib import Path

import numpy as np

import cavlo_measure as cm

RUN = Path(os.environ["SIGNOFF_DIR"])
SWINGS = ["0.35", "0.45", "0.55", "0.65"]
EARLY = (120e-9, 139e-9)
WINDOW = (160e-9, 199e-9)


def detector_error(swing):
    # The error that the amplifiers see, the shifted hold node against the replica, early and late
    table = cm.read_table(RUN / f"level_{swing}.txt", ["v(target)", "v(repl)", "v(hold)"])
    error = table["v(target)"] - table["v(repl)"]
    return cm.window_mean(table["time"], error, *EARLY), cm.window_mean(table["time"], error, *WINDOW)


def main():
    early, errors = np.array([detector_error(swing) for swing in SWINGS]).T
    for swing, error in zip(SWINGS, errors):
        print(f"error_{swing.replace('.', 'p')}_mv = {1e3 * error:.3f}")
    balance = cm.balance_swing([float(s) for s in SWINGS], errors)

    # The two runs around zero set the figure, so their errors must have settled
    upper = int(np.searchsorted(errors, 0.0))
    for index in (upper - 1, upper):
        moved = errors[index] - early[index]
        if abs(moved) > 1e-3:
            raise cm.MeasureError(f"swing {SWINGS[index]} V: the error moves {1e3 * moved:.2f} mV after 120 ns, "
                                  "so the detector has not settled")
    print(f"target_swing_v = {balance:.4f}")


if __name__ == "__main__":
    cm.run("level", main)
