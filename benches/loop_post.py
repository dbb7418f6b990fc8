import os
from pathlib import Path

import numpy as np

import cavlo_measure as cm
from cavlo_measure.startup import oxide_voltages

RUN = Path(os.environ["SIGNOFF_DIR"])
SETTINGS = ["011_0.9", "111_0.3", "000_0.3", "000_1.5"]
VECTORS = ["v(en)", "v(xdut.tp)", "v(xdut.tn)", "v(vtune)", "v(xdut.xcore.gp)", "v(xdut.xcore.sp2)", "v(xdut.xcore.tg)",
           "v(xdut.xcore.target)", "v(xdut.xcore.repl)", "v(xdut.xcore.xlevel.fast)", "i(vdd)"]
FAST = (200e-9, 279e-9)
HOLD = (750e-9, 999e-9)


def measure(table):
    t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
    supply = -table["i(vdd)"]
    cm.check_antiphase(t, tp, tn, *HOLD)
    # Where the loop runs out of tail the error stays outside the dead band, and TG is never held
    fast = table["v(xdut.xcore.xlevel.fast)"]
    held = np.flatnonzero(fast < fast.max() / 2)
    if held.size and not FAST[1] < t[held[0]] < HOLD[0]:
        raise cm.MeasureError(f"the loop holds TG at {1e9 * t[held[0]]:.0f} ns, not between its two windows")

    # The envelope must stay within 2% of its held level from this time on
    times, envelope = cm.envelope(t, tp, tn)
    final = cm.amplitude(t, tp, tn, *HOLD)
    outside = np.flatnonzero(np.abs(envelope[times < HOLD[0]] / final - 1) > 0.02)
    settle = times[outside[-1]] - cm.rising_edge(t, table["v(en)"]) if outside.size else 0.0

    tg_start = cm.window_mean(t, table["v(xdut.xcore.tg)"], HOLD[0], HOLD[0] + 50e-9)
    tg_end = cm.window_mean(t, table["v(xdut.xcore.tg)"], HOLD[1] - 50e-9, HOLD[1])
    figures = {
        "fast_amplitude_v": cm.amplitude(t, tp, tn, *FAST),
        "held_amplitude_v": final,
        "fast_drift_pct": cm.drift_pct(t, supply, *FAST),
        "supply_ma": 1e3 * cm.window_mean(t, supply, *HOLD),
        "settle_2pct_ns": 1e9 * settle,
        "holds": float(held.size > 0),
        "tg_drift_mv_us": 1e3 * (tg_end - tg_start) / (1e6 * (HOLD[1] - HOLD[0] - 50e-9)),
        "error_mv": 1e3 * cm.window_mean(t, table["v(xdut.xcore.target)"] - table["v(xdut.xcore.repl)"], *HOLD),
    }
    if held.size:
        figures["handover_ns"] = 1e9 * t[held[0]]
    window = (t >= HOLD[0]) & (t <= HOLD[1])
    for label, wave in oxide_voltages(table).items():
        figures[f"settled_{label}"] = float(wave[window].max())
        figures[f"record_{label}"] = float(wave.max())
    return figures


def band_change(table):
    # The swing at code 111 before the change, and at code 000 regulated again after it
    t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
    before, after = (600e-9, 699e-9), (1450e-9, 1599e-9)
    window = (t >= after[0]) & (t <= after[1])
    fast = table["v(xdut.xcore.xlevel.fast)"]
    return {
        "change_before_v": cm.amplitude(t, tp, tn, *before),
        "change_after_v": cm.amplitude(t, tp, tn, *after),
        "change_held_after": float(fast[window].max() < fast.max() / 2),
        "change_settled_varactor_vgs_v": float(oxide_voltages(table)["varactor_vgs_v"][window].max()),
    }


def main():
    runs = {setting: measure(cm.read_table(RUN / f"loop_{setting}.txt", VECTORS)) for setting in SETTINGS}
    runs["111_0.3_to_000"] = band_change(cm.read_table(RUN / "loop_change.txt", VECTORS))
    cm.print_runs(runs)
    for key in ("settled_varactor_vgs_v", "settled_pair_vdg_v"):
        print(f"{key} = {max(runs[setting][key] for setting in SETTINGS):.4f}")


if __name__ == "__main__":
    cm.run("loop", main)
