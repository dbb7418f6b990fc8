import os
from pathlib import Path

import cavlo_measure as cm

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
VECTORS = ["v(xdut.tp)", "v(xdut.tn)", "v(b2)", "v(b1)", "v(b0)"]

# Code 011 settles in two windows, then each code is held for 100 ns before 011 returns.
# The off slice's terminals relax from the start-up overshoot for about 300 ns at ss_cold.
REFERENCE = ((300e-9, 340e-9), (400e-9, 440e-9))
SWITCHES = {"111": (450e-9, 550e-9), "100": (1170e-9, 1270e-9)}
TRACE_AFTER = (100e-9, 200e-9, 300e-9)
# The error can change sign while a slice's terminals settle (the pull-ups to VDD that the
# bank had before crossed zero 300 to 400 ns after the switch at ss_cold), so the worst of
# the windows up to 600 ns is taken.
HOLD_AFTER = (500e-9, 520e-9, 540e-9, 560e-9, 580e-9, 600e-9)

# 20 ns holds about 48 cycles, and steady windows of that length agree within 0.01 MHz
WINDOW = 20e-9
MIN_CYCLES = 40
# The settled frequency must hold within a tenth of the 0.5 MHz row
SETTLED_TOLERANCE = 0.05e6
# A held code must move the frequency well beyond the row, or the switch did not act
MIN_CODE_STEP = 5e6


def frequency_at(table, centre):
    t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
    return cm.settled_frequency(t, tp, tn, centre - WINDOW / 2, centre + WINDOW / 2, min_cycles=MIN_CYCLES)


def check_code(table, code, start, stop):
    # Edges and the bits' RC are kept out of the interval that is read
    t = table["time"]
    for bit, wanted in zip(("v(b2)", "v(b1)", "v(b0)"), code):
        level = cm.window_mean(t, table[bit], start + 10e-9, stop - 2e-9) / VDD
        if abs(level - int(wanted)) > 0.05:
            raise cm.MeasureError(f"{bit} at {level:.2f} VDD from {1e9 * start:.0f} to {1e9 * stop:.0f} ns, "
                                  f"code {code} wanted")


def main():
    table = cm.read_table(RUN / "band_switch.txt", VECTORS)
    t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
    cm.check_antiphase(t, tp, tn, *REFERENCE[1])

    # DRIVEN CODES
    check_code(table, "011", REFERENCE[0][0], REFERENCE[1][1])
    for code, (on, off) in SWITCHES.items():
        check_code(table, code, on, off)
        check_code(table, "011", off, off + HOLD_AFTER[-1] + WINDOW / 2)

    # SETTLED FREQUENCY AT CODE 011
    early = cm.settled_frequency(t, tp, tn, *REFERENCE[0], min_cycles=MIN_CYCLES)
    reference = cm.steady_frequency(t, tp, tn, *REFERENCE, tolerance=SETTLED_TOLERANCE, min_cycles=MIN_CYCLES)
    print(f"f_011_ghz = {1e-9 * reference:.6f}")
    print(f"f_011_drift_mhz = {1e-6 * (reference - early):.4f}")

    # ERROR AFTER EACH RETURN TO 011
    errors = []
    for code, (_, off) in SWITCHES.items():
        during = frequency_at(table, off - WINDOW / 2 - 5e-9)
        print(f"f_{code}_ghz = {1e-9 * during:.6f}")
        if during > reference - MIN_CODE_STEP:
            raise cm.MeasureError(f"code {code} reads {1e-6 * (during - reference):+.1f} MHz from code 011, "
                                  "so the bank did not switch")
        for after in TRACE_AFTER:
            error = frequency_at(table, off + after) - reference
            print(f"err_{code}_011_{1e9 * after:.0f}ns_mhz = {1e-6 * error:.4f}")
        held = [frequency_at(table, off + after) - reference for after in HOLD_AFTER]
        worst = max(abs(error) for error in held)
        print(f"err_{code}_011_mhz = {1e-6 * held[0]:.4f}")
        print(f"err_{code}_011_worst_500_600ns_mhz = {1e-6 * worst:.4f}")
        errors.append(worst)
    print(f"error_mhz = {1e-6 * max(errors):.4f}")


if __name__ == "__main__":
    cm.run("band_switch", main)
