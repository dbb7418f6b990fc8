import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

import cavlo_measure as cm
from cavlo_measure.startup import SETTLED, VECTORS, oxide_voltages

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODES = [f"{code:03b}" for code in range(8)]
TUNES = np.round(np.arange(0.3, 1.5001, 0.1), 2)
BAND_GHZ = (2.400, 2.4835)
OFFSET_HZ = 1e6
DPI = 100
MODEL_HEADER = "corner code vtune_v f_ghz amp_v idd_ma kvco_mhz_v".split()


# INPUTS

def figures(path):
    path = Path(path)
    if not path.is_file():
        raise cm.MeasureError(f"{path}: no such file")
    found = re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE)
    if not found:
        raise cm.MeasureError(f"{path}: no figures")
    return {name: float(value) for name, value in found}


def values(path):
    with open(path, newline="") as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def temperatures(limits):
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def tuning_curves(folder, corner):
    printed = figures(Path(folder) / f"tuning_{corner}.txt")
    curves = {}
    for code in CODES:
        names = [f"f_{code}_{tune:.1f}_ghz".replace(".", "v") for tune in TUNES]
        missing = [name for name in names if name not in printed]
        if missing:
            raise cm.MeasureError(f"tuning_{corner}.txt lacks {missing[0]}")
        curves[code] = np.array([printed[name] for name in names])
    return curves


def model_curves(path):
    path = Path(path)
    if not path.is_file():
        raise cm.MeasureError(f"{path}: no such file, run datasheet/model_tuning.py first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != MODEL_HEADER:
        raise cm.MeasureError(f"{path}: header does not match {' '.join(MODEL_HEADER)}")
    rows = {}
    for line in lines[1:]:
        parts = line.split()
        try:
            if len(parts) != len(MODEL_HEADER):
                raise ValueError
            corner, code, tune, frequency, _, _, slope = parts
            rows.setdefault((corner, code), []).append(
                (float(tune), float(frequency), np.nan if slope == "-" else float(slope)))
        except ValueError:
            raise cm.MeasureError(f"{path}: unread line '{line}'") from None

    curves = {}
    for corner in CORNERS:
        for code in CODES:
            if (corner, code) not in rows:
                raise cm.MeasureError(f"{path}: no curve of {code} at {corner}")
            tune, frequency, slope = np.array(rows[(corner, code)]).T
            step = np.diff(tune)
            spans = np.isclose(tune[0], TUNES[0]) and np.isclose(tune[-1], TUNES[-1])
            if not spans or step[0] <= 0 or not np.allclose(step, step[0]) or not np.all(np.isfinite(frequency)) \
                    or not np.all(np.isfinite(slope[1:-1])):
                raise cm.MeasureError(f"{path}: curve of {code} at {corner} is not an even sweep from 0.3 to 1.5 V")
            curves[corner, code] = tune, frequency, slope
    return curves


# TUNING CURVES
# The tank .ac takes the varactor and the pair at the DC bias point, the model
# takes their capacitance over the swing, so each corner gets both sets.

def plot_tuning(tuning, run, model, out):
    table = values(Path(run) / "values.csv")
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.5), sharex=True, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for ax, corner in zip(axes.flat, CORNERS):
        ax.axhspan(*BAND_GHZ, color="0.88", lw=0)
        curves = tuning_curves(tuning, corner)
        gaps = []
        for code, colour in zip(CODES, colours):
            tune, frequency, _ = model[corner, code]
            ax.plot(tune, frequency, color=colour, lw=1.2)
            ax.plot(TUNES, curves[code], color=colour, lw=0.7, ls="--")
            gaps.append(np.interp(TUNES, tune, frequency) - curves[code])
        gaps = 1e3 * np.concatenate(gaps)
        print(f"{corner} model_minus_tank_min_mhz = {gaps.min():.1f}")
        print(f"{corner} model_minus_tank_max_mhz = {gaps.max():.1f}")
        low, high = table[("coverage_low", corner)], table[("coverage_high", corner)]
        ax.plot([0.3, 1.5], [low, high], "kx", ms=6)
        if corner == "tt":
            ax.plot([0.9], [table[("function_typical", "tt")]], "k+", ms=8)
        ax.set_title(corner, fontsize=10)
        ax.grid(True, lw=0.3)
    for ax in axes[1]:
        ax.set_xlabel("VTUNE (V)")
    for ax in axes[:, 0]:
        ax.set_ylabel("Frequency (GHz)")
    handles = [Line2D([], [], color=colour, lw=1.2, label=code) for code, colour in zip(CODES, colours)]
    handles += [Line2D([], [], color="k", lw=1.2, label="model,\nlarge signal"),
                Line2D([], [], color="k", lw=0.7, ls="--", label="tank .ac,\nDC bias"),
                Line2D([], [], color="k", marker="x", ms=6, ls="", label="coverage,\ntransient"),
                Line2D([], [], color="k", marker="+", ms=8, ls="", label="whole,\n011 at 0.9 V")]
    fig.legend(handles=handles, loc="center right", fontsize=7, title="Code", title_fontsize=8)
    fig.tight_layout(rect=(0, 0, 0.84, 1))
    fig.savefig(Path(out) / "cavlo_tuning.png", dpi=DPI)
    plt.close(fig)


def plot_kvco(model, out):
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.5), sharex=True, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for ax, corner in zip(axes.flat, CORNERS):
        for code, colour in zip(CODES, colours):
            tune, _, slope = model[corner, code]
            ax.plot(tune[1:-1], slope[1:-1], color=colour, lw=1.2, label=code)
        ax.set_xlim(TUNES[0], TUNES[-1])
        ax.set_title(corner, fontsize=10)
        ax.grid(True, lw=0.3)
    for ax in axes[1]:
        ax.set_xlabel("VTUNE (V)")
    for ax in axes[:, 0]:
        ax.set_ylabel("Kvco, model (MHz/V)")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="center right", fontsize=8, title="Code", title_fontsize=8)
    fig.tight_layout(rect=(0, 0, 0.87, 1))
    fig.savefig(Path(out) / "cavlo_kvco.png", dpi=DPI)
    plt.close(fig)


# START-UP

def plot_startup(run, out):
    folder = Path(run) / "startup" / "tt"
    printed = figures(folder / "post.log")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for name, title, style in [("low", "111, 0.3 V", "C0"), ("high", "000, 1.5 V", "C3")]:
        table = cm.read_table(folder / f"startup_{name}.txt", VECTORS)
        t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
        edge = cm.rising_edge(t, table["v(en)"])
        crossings, swing = cm.envelope(t, tp, tn)
        t90 = printed[f"{name}_t90_ns"]
        final = printed[f"{name}_amplitude_v"]
        top.plot(1e9 * (crossings - edge), swing, color=style, lw=1.2, label=f"{title}, t90 {t90:g} ns")
        top.axvline(t90, color=style, ls="--", lw=0.8)
        top.axhline(0.9 * final, color=style, ls=":", lw=0.8)
        if name == "low":
            # Ten whole carrier cycles take out the swing that rides on the pair gate
            window = 10 / (1e9 * printed["low_f_ghz"])
            for vector, label in [("v(xdut.xcore.refgate)", "mirror gate"), ("v(xdut.nb)", "NB"),
                                  ("v(xdut.xcore.vgb)", "VGB"), ("v(xdut.xcore.gp)", "pair gate")]:
                smooth_t, smooth = cm.moving_average(t, table[vector], window=window, step=10e-12)
                bottom.plot(1e9 * (smooth_t - edge), smooth, lw=1.2, label=label)
    top.set_ylabel("Differential amplitude, peak (V)")
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, lw=0.3)
    bottom.set_ylabel("Bias, 10-cycle average (V)")
    bottom.set_xlabel("Time after EN (ns)")
    bottom.set_title("Bias nodes, code 111 at 0.3 V", fontsize=9)
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(True, lw=0.3)
    bottom.set_xlim(0, 1e9 * (t[-1] - edge))
    fig.tight_layout()
    fig.savefig(Path(out) / "cavlo_startup.png", dpi=DPI)
    plt.close(fig)


# PHASE NOISE

def leeson_curve(printed, temperature_c, offsets):
    return np.array([cm.leeson(offset, 1e9 * printed["f_noise_ghz"], printed["q_loaded"], printed["rp_ohm"],
                               printed["amplitude_v"], printed["noise_factor"], temperature_c + 273.15)
                     for offset in offsets])


def plot_phase_noise(run, limits, out):
    table = values(Path(run) / "values.csv")
    temperature = temperatures(limits)
    offsets = np.logspace(4, 7, 61)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        printed = figures(Path(run) / "phase_noise" / corner / "command.log")

        # The curve must pass through the estimate that the bench printed
        at_offset = leeson_curve(printed, temperature[corner], [OFFSET_HZ])[0]
        for reference in (printed["pn_1mhz_dbc"], table[("phase_noise", corner)]):
            if abs(at_offset - reference) > 0.05:
                raise cm.MeasureError(f"{corner}: Leeson gives {at_offset:.2f} dBc/Hz at 1 MHz, "
                                      f"the run printed {reference:.2f}")

        width = 1.8 if corner == "tt" else 0.9
        ax.semilogx(offsets, leeson_curve(printed, temperature[corner], offsets), lw=width,
                    label=f"{corner}, {at_offset:.2f} dBc/Hz")
    ax.plot([OFFSET_HZ], [-108], "kv", ms=7, label="limit, -108 dBc/Hz")
    ax.plot([OFFSET_HZ], [-114], "k1", ms=9, label="stretch, -114 dBc/Hz")
    ax.set_xlabel("Offset from 2.44 GHz (Hz)")
    ax.set_ylabel("Phase noise, Leeson estimate (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "cavlo_phase_noise.png", dpi=DPI)
    plt.close(fig)


# PEAK DEVICE VOLTAGES

def print_settled_peaks(run):
    # The start-up bench takes its peaks over the whole record, start-up overshoot included.
    # These are the same three voltages over its settled window only.
    for corner in CORNERS:
        for name in ("low", "high"):
            table = cm.read_table(Path(run) / "startup" / corner / f"startup_{name}.txt", VECTORS)
            t = table["time"]
            window = (t >= SETTLED[0]) & (t <= SETTLED[1])
            peaks = oxide_voltages(table)
            for label, wave in peaks.items():
                print(f"{corner} {name}_settled_peak_{label} = {wave[window].max():.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/cavlo/spec", help="spec folder of a signoff run")
    parser.add_argument("--tuning", default="build/datasheet", help="folder of the datasheet runs")
    parser.add_argument("--model", default="build/datasheet/model_tuning.txt", help="from datasheet/model_tuning.py")
    parser.add_argument("--limits", default="signoff/cavlo.limits.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    try:
        model = model_curves(args.model)
        plot_tuning(args.tuning, args.run, model, args.out)
        plot_kvco(model, args.out)
        plot_startup(args.run, args.out)
        plot_phase_noise(args.run, args.limits, args.out)
        print_settled_peaks(args.run)
    except (cm.MeasureError, KeyError, OSError) as error:
        print(f"plots: {error!r}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
