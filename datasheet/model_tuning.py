import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import cavlo_measure as cm

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODES = [f"{code:03b}" for code in range(8)]
STEP_V = 0.025
TUNES = np.round(np.arange(0.3, 1.5 + STEP_V / 2, STEP_V), 3)
TABLE_TUNES = (0.4, 0.9, 1.4)
GHZ = (1.0, 5.0)  # v(freq) is the frequency in GHz
VECTORS = ("freq", "amp", "idd")
HEADER = "corner code vtune_v f_ghz amp_v idd_ma kvco_mhz_v"


# INPUTS

def supplies(limits):
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def card(folder, corner, vdd):
    path = Path(folder) / f"{corner}.mod"
    if not path.is_file():
        raise cm.MeasureError(f"{path}: no such card, run make model_cards first")
    text = path.read_text()
    names = re.findall(r"^\.model\s+(\S+)\s+cavlo_vco\b", text, re.MULTILINE | re.IGNORECASE)
    if len(names) != 1:
        raise cm.MeasureError(f"{path}: {len(names)} cavlo_vco models, one expected")

    # The model thresholds the bits at half its own vdd, so a card fitted at another
    # supply would read the bits wrongly
    found = re.findall(r"^\+\s*vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1 or not math.isclose(float(found[0]), vdd, rel_tol=1e-9):
        raise cm.MeasureError(f"{path}: vdd {found} against {vdd} V in the limits")
    return path.resolve(), names[0]


def provenance(files):
    def git(*arguments):
        result = subprocess.run(["git", "--no-optional-locks", *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise cm.MeasureError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--short", "--", *[str(path) for path in files])
    return commit, " ".join(changed.split()) if changed else "none"


# MODEL

def compile_model(source, work):
    osdi = work / "cavlo_vco.osdi"
    osdi.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    (work / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise cm.MeasureError(f"OpenVAF failed, see {work / 'openvaf.log'}")
    return osdi


def label(tune):
    return f"{round(1000 * tune):04d}"


def point_name(code, tune):
    return f"{code}_{label(tune)}"


def simulate(corner, vdd, card_path, model, osdi, work):
    # One instance per code and VTUNE in a single operating point, so that every
    # point is a fresh solution and not a step from its neighbour
    circuit = [f"vhigh high 0 {vdd}", "vlow low 0 0"]
    circuit += [f"vtune_{label(tune)} tune_{label(tune)} 0 {tune}" for tune in TUNES]
    for code in CODES:
        bits = " ".join("high" if bit == "1" else "low" for bit in code)
        for tune in TUNES:
            name = point_name(code, tune)
            circuit.append(f"N{name} tune_{label(tune)} {bits} div_{name} freq_{name} amp_{name} idd_{name} 0 "
                           f"{model}")

    # echo keeps six digits and print takes milliseconds a vector, so the
    # operating point goes to one ASCII rawfile instead
    raw = work / f"model_tuning_{corner}.raw"
    raw.unlink(missing_ok=True)
    control = "\n".join([f"pre_osdi {osdi}", "op", "set filetype=ascii", f"write {raw.name}"])
    deck = cm.write_deck(work / f"model_tuning_{corner}.sp", f"Cavlo model tuning curves, {corner}",
                         [card_path], circuit, control)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = work / f"model_tuning_{corner}.log"
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|singular matrix|no convergence|iteration limit|aborted",
                                           output, re.MULTILINE | re.IGNORECASE):
        raise cm.MeasureError(f"ngspice failed at {corner}, see {log}")
    return read_curves(read_raw(raw), corner, raw)


def read_raw(path):
    if not path.is_file():
        raise cm.MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    fields = dict(line.split(":", 1) for line in lines if re.match(r"^(No\. Variables|No\. Points|Flags):", line))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        variables, start = lines.index("Variables:") + 1, lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise cm.MeasureError(f"{path}: not an ASCII rawfile") from None
    if points != 1 or fields["Flags"].strip() != "real" or start != variables + count + 1:
        raise cm.MeasureError(f"{path}: {points} points of {fields['Flags'].strip()} data, "
                              f"one real operating point expected")

    names = []
    for index, line in enumerate(lines[variables:variables + count]):
        parts = line.split()
        if len(parts) != 3 or parts[0] != str(index):
            raise cm.MeasureError(f"{path}: unread variable line '{line}'")
        names.append(parts[1].lower())
    rows = [line for line in lines[start:] if line.strip()]
    if len(rows) != count or not rows[0].split()[0] == "0":
        raise cm.MeasureError(f"{path}: {len(rows)} values for {count} variables")
    values = {}
    for name, row in zip(names, rows):
        try:
            value = float(row.split()[-1])
        except ValueError:
            raise cm.MeasureError(f"{path}: unread value '{row}' of {name}") from None
        if name in values or not math.isfinite(value):
            raise cm.MeasureError(f"{path}: repeated or non-finite {name}")
        values[name] = value
    return values


def read_curves(values, corner, raw):
    found = {}
    for code in CODES:
        columns = []
        for vector in VECTORS:
            names = [f"v({vector}_{point_name(code, tune)})" for tune in TUNES]
            missing = [name for name in names if name not in values]
            if missing:
                raise cm.MeasureError(f"{corner}: {raw} lacks {missing[0]}")
            columns.append(np.array([values[name] for name in names]))
        frequency, amplitude, current = columns
        if np.any((frequency < GHZ[0]) | (frequency > GHZ[1])):
            raise cm.MeasureError(f"{corner} {code}: v(freq) from {frequency.min():.4g} to {frequency.max():.4g}, "
                                  f"not a frequency in GHz")
        if np.any(amplitude <= 0):
            tune = TUNES[np.argmax(amplitude <= 0)]
            raise cm.MeasureError(f"{corner} {code}: the model does not oscillate at {tune:.3f} V")
        if np.any(np.diff(frequency) <= 0):
            raise cm.MeasureError(f"{corner} {code}: frequency does not rise with VTUNE")
        found[code] = (frequency, amplitude, current, kvco(TUNES, frequency))
    return found


def kvco(tune, frequency):
    # Central difference in MHz/V, undefined at the two ends of the sweep
    slope = np.full(tune.shape, np.nan)
    slope[1:-1] = 1e3 * (frequency[2:] - frequency[:-2]) / (tune[2:] - tune[:-2])
    return slope


# OUTPUT

def write_curves(path, results, commit, changed):
    lines = [f"# Verilog-A model, large signal, commit {commit}, local changes to the model: {changed}",
             f"# VTUNE step {STEP_V} V, Kvco by central difference", HEADER]
    for corner, (_, _, curves) in results.items():
        for code in CODES:
            frequency, amplitude, current, slope = curves[code]
            for i, tune in enumerate(TUNES):
                kvco_text = "-" if np.isnan(slope[i]) else f"{slope[i]:.3f}"
                lines.append(f"{corner} {code} {tune:.3f} {frequency[i]:.7f} {amplitude[i]:.5f} {current[i]:.5f} "
                             f"{kvco_text}")
    path.write_text("\n".join(lines) + "\n")


def print_table(corner, vdd, card_path, curves):
    print(f"corner {corner}, VDD {vdd} V, card {card_path.name}")
    print("code f_0v3_ghz f_1v5_ghz kvco_0v4 kvco_0v9 kvco_1v4 kvco_peak peak_at_v  (Kvco in MHz/V)")
    at = {tune: int(np.flatnonzero(np.isclose(TUNES, tune))[0]) for tune in TABLE_TUNES}
    for code in CODES:
        frequency, _, _, slope = curves[code]
        peak = int(np.nanargmax(slope))
        print(f"{code} {frequency[0]:.5f} {frequency[-1]:.5f} "
              + " ".join(f"{slope[at[tune]]:.1f}" for tune in TABLE_TUNES)
              + f" {slope[peak]:.1f} {TUNES[peak]:.3f}")
    print()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--model", default="model/cavlo_vco.va")
    parser.add_argument("--cards", default="model/fit")
    parser.add_argument("--limits", default="signoff/cavlo.limits.toml")
    parser.add_argument("--out", default="build/datasheet")
    args = parser.parse_args()

    out = Path(args.out)
    work = out / "model"
    work.mkdir(parents=True, exist_ok=True)
    (out / "model_tuning.txt").unlink(missing_ok=True)
    vdd = supplies(args.limits)
    unknown = [corner for corner in args.corners if corner not in vdd]
    if unknown:
        raise cm.MeasureError(f"no corner {unknown[0]} in {args.limits}")

    commit, changed = provenance([Path(args.model), Path(args.cards)])
    osdi = compile_model(Path(args.model).resolve(), work)
    results = {}
    for corner in args.corners:
        card_path, model = card(args.cards, corner, vdd[corner])
        results[corner] = (vdd[corner], card_path, simulate(corner, vdd[corner], card_path, model, osdi.resolve(),
                                                            work.resolve()))
    write_curves(out / "model_tuning.txt", results, commit, changed)

    print(f"Verilog-A model tuning from the cards of commit {commit}, local changes to the model: {changed}")
    print()
    for corner, result in results.items():
        print_table(corner, *result)


if __name__ == "__main__":
    try:
        cm.run("model_tuning", main)
    except (KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"model_tuning: {error!r}", file=sys.stderr)
        sys.exit(1)
