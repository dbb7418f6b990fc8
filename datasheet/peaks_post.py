import os
from pathlib import Path

import cavlo_measure as cm
from cavlo_measure.startup import SETTLED, VECTORS, off_bank_switch, oxide_voltages

RUN = Path(os.environ["SIGNOFF_DIR"])


def measure(setting, table):
    t = table["time"]
    tp, tn, en = table["v(xdut.tp)"], table["v(xdut.tn)"], table["v(en)"]
    cm.check_antiphase(t, tp, tn, *SETTLED)
    figures = {
        "t90_ns": 1e9 * cm.t90(t, tp, tn, en, final_window=SETTLED[1] - SETTLED[0]),
        "amplitude_v": cm.amplitude(t, tp, tn, *SETTLED),
        "f_ghz": 1e-9 * cm.settled_frequency(t, tp, tn, *SETTLED),
    }

    # PEAK OXIDE VOLTAGES
    # Over the whole record, as the start-up bench takes them, and over its settled window alone
    window = (t >= SETTLED[0]) & (t <= SETTLED[1])
    peaks = oxide_voltages(table)
    for label, wave in peaks.items():
        figures[f"peak_{label}"] = float(wave.max())
        figures[f"settled_peak_{label}"] = float(wave[window].max())
    return figures


def main():
    tables = {setting: cm.read_table(RUN / f"peaks_{setting}.txt", VECTORS) for setting in ("000_0v3", "111_1v5")}
    cm.print_runs({f"bank{setting}": measure(setting, table) for setting, table in tables.items()})

    # OFF BANK SWITCH
    # The MSB switch is off only at code 000
    for key, value in off_bank_switch(tables["000_0v3"]).items():
        print(f"{key} = {value:.5g}")


if __name__ == "__main__":
    cm.run("peaks", main)
