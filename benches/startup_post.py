import os
import sys
from pathlib import Path

import numpy as np

import cavlo_measure as cm
from cavlo_measure.startup import SETTLED, VECTORS, off_bank_switch, oxide_voltages

RUN = Path(os.environ["SIGNOFF_DIR"])


def measure(name, table):
    t = table["time"]
    tp, tn, en = table["v(xdut.tp)"], table["v(xdut.tn)"], table["v(en)"]
    cm.check_antiphase(t, tp, tn, *SETTLED)
    edge = cm.rising_edge(t, en)

    # START-UP AND SETTLED ENVELOPE
    figures = {
        "t90_ns": 1e9 * cm.t90(t, tp, tn, en, final_window=SETTLED[1] - SETTLED[0]),
        "amplitude_v": cm.amplitude(t, tp, tn, *SETTLED),
        "ripple_pct": cm.ripple_pct(t, tp, tn, *SETTLED),
        "f_ghz": 1e-9 * cm.settled_frequency(t, tp, tn, *SETTLED),
    }

    # BIAS CHAIN AFTER ENABLE
    supply = -table["i(vdd)"]
    for label, wave in [("iref", table["v(iref)"]), ("vgb", table["v(xdut.xcore.vgb)"]),
                        ("gate", table["v(xdut.xcore.gp)"]),
                        ("mirror_gate", table["v(xdut.xcore.refgate)"]), ("nb", table["v(xdut.nb)"]),
                        ("supply_current", supply)]:
        # Averaging over 2 ns takes out the carrier that rides on the gate and supply.
        # A node that never moves after the edge has no settling time and is reported.
        smooth_t, smooth = cm.moving_average(t, wave, window=2e-9, step=10e-12)
        if np.ptp(smooth[smooth_t >= edge]) < 1e-3 * max(np.abs(smooth).max(), 1e-6):
            print(f"startup {name}: {label} does not move after enable", file=sys.stderr)
            continue
        figures[f"settle_{label}_ns"] = 1e9 * cm.settle_time(smooth_t, smooth, edge, SETTLED)

    # Every bias must have settled before the window that amplitude and ripple read
    slowest = max(value for key, value in figures.items() if key.startswith("settle_"))
    if edge + 1e-9 * slowest > SETTLED[0]:
        raise cm.MeasureError(f"{name}: a bias settles {slowest:.0f} ns after enable, inside the settled window")

    # PEAK OXIDE VOLTAGES
    for label, wave in oxide_voltages(table).items():
        figures[f"peak_{label}"] = float(wave.max())
    return figures


def main():
    tables = {name: cm.read_table(RUN / f"startup_{name}.txt", VECTORS) for name in ("low", "high")}
    runs = {name: measure(name, table) for name, table in tables.items()}
    cm.print_runs(runs)
    print(f"t90_ns = {cm.worst([r['t90_ns'] for r in runs.values()], 'max'):.5g}")
    print(f"amplitude_v = {cm.worst([r['amplitude_v'] for r in runs.values()], 'min'):.5g}")
    print(f"ripple_pct = {cm.worst([r['ripple_pct'] for r in runs.values()], 'max'):.5g}")

    # OFF BANK SWITCH
    # Every slice is on at code 111, so the off MSB switch is read in the code 000 run
    for key, value in off_bank_switch(tables["high"]).items():
        print(f"{key} = {value:.5g}")


if __name__ == "__main__":
    cm.run("startup", main)
