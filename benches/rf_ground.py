import numpy as np

import cavlo_measure as cm
import model
from model import CORE, KICK_START, KICK_WIDTH, MAX_STEP, RUN, label, settings, whole_circuit

POINTS = [("111", 0.3), ("000", 1.5)]
KICK_AMPLITUDE = 0.65  # V, differential peak, and the envelope finds its own within 10 ns
HARMONICS = 5
SAMPLES = 256  # per period, for the Fourier sums

# SETTLING
# VGB and the pair's gate bias come back with about 20 ns at ff_hot after the
# swing is applied, so the free run waits 60 ns and the driven runs 90 ns.
# The driven runs keep the free run's step, because the tank's integration error
# moves the net capacitance by 0.07 fF from a 2 ps step to 1 ps, and the balance
# only closes on the same step.
FREE_SETTLE = 60e-9
DRIVE_SETTLE = 90e-9
DRIVE_STEP = MAX_STEP
RAMP = 2e-9
PERIODS = 20
SETTLED_FF = 0.02
COMMON_V = 2e-3

# CONTROL SOURCES
# The fixture's resistors that are shorted in each setting
RESISTORS = ["rtune", "ren", "rb2", "rb1", "rb0"]
SOURCES = {"1k": [], "ideal": RESISTORS, "vtune_1k": RESISTORS[1:]}


# FOURIER SUMS

def fourier(t, x, frequency, periods):
    # Uniform samples over whole periods that end with the record
    grid = t[-1] - (periods - np.arange(periods * SAMPLES) / SAMPLES) / frequency
    values = np.interp(grid, t, x)
    return np.array([(1 if n == 0 else 2) * np.mean(values * np.exp(-2j * np.pi * n * frequency * grid))
                     for n in range(HARMONICS + 1)])


def common_mode(t, tp, tn, frequency, periods):
    coefficients = fourier(t, (tp + tn) / 2, frequency, periods)
    return coefficients[0].real, abs(coefficients[2])


# FREE-RUNNING OSCILLATOR

def kicks():
    l, rs = model.inductor()
    _, resonances = model.tank(POINTS)
    kicked = {}
    for point in POINTS:
        frequency = resonances[point][0]
        capacitance = l / (rs**2 + (2 * np.pi * frequency * l) ** 2)
        kicked[point] = (capacitance * KICK_AMPLITUDE, frequency)
    return kicked


def free_running(kicked):
    jobs = [(point, *model.transient(*point, *kicked[point], settle=FREE_SETTLE)) for point in POINTS]
    results = {}
    for point, job, stop in jobs:
        model.finish(job)
        frequency, amplitude, _, drift = model.measure_transient(*point, stop, settle=FREE_SETTLE)
        name = f"{point[0]}_{label(point[1])}"
        table = cm.read_table(RUN / f"transient_{name}.txt",
                              ["v(xdut.tp)", "v(xdut.tn)", "i(vdd)", f"v({CORE}.vgb)", f"v({CORE}.tail)"])
        t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
        periods = int((t[-1] - KICK_START - KICK_WIDTH - FREE_SETTLE) * frequency)
        results[point] = {
            "frequency": frequency,
            "amplitude": amplitude,
            "drift": drift,
            "waveform": fourier(t, tp - tn, frequency, periods),
            "common": common_mode(t, tp, tn, frequency, periods),
        }
    return results


# DRIVEN TANK

def drive(point, source, free):
    code, tune = point
    frequency, coefficients = free["frequency"], free["waveform"]
    name = f"drive_{code}_{label(tune)}_{source}"
    stop = RAMP + DRIVE_SETTLE + 2 * PERIODS / frequency
    harmonics = " + ".join(f"{abs(c):.9g}*cos({2 * np.pi * n * frequency:.12g}*time + {np.angle(c):.9g})"
                           for n, c in enumerate(coefficients) if n)
    circuit = [*whole_circuit(),
               f"* Floating source across the tank with the free-running waveform, raised over {RAMP * 1e9:g} ns",
               "vsense xdut.tp drive 0",
               f"bdrive drive xdut.tn v = {coefficients[0].real:.9g} + "
               f"0.5*(1 - cos(pi*min(time/{RAMP:g}, 1)))*({harmonics})"]
    shorted = SOURCES[source]
    vectors = f"v(xdut.tp) v(xdut.tn) i(vsense) v(vtune) v({CORE}.vgb)"
    control = "\n".join([
        settings(code, tune),
        *([f"* The fixture's {' '.join(shorted)} at 1 milliohm, so these controls are ideal sources"]
          if shorted else []),
        *[f"alter {resistor} = 1e-3" for resistor in shorted],
        f"save {vectors}",
        f"tran {DRIVE_STEP} {stop} 0 {DRIVE_STEP}",
        f"wrdata {name}.txt {vectors}",
    ])
    return model.start(name, circuit, control, title="Cavlo RF ground")


def measure_drive(point, source, free):
    code, tune = point
    name = f"drive_{code}_{label(tune)}_{source}"
    frequency = free["frequency"]
    table = cm.read_table(RUN / f"{name}.txt", ["v(xdut.tp)", "v(xdut.tn)", "i(vsense)", "v(vtune)", f"v({CORE}.vgb)"])
    t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
    if np.diff(t).max() > DRIVE_STEP * 1.001:
        raise cm.MeasureError(f"{name}: step of {np.diff(t).max():g} s over {DRIVE_STEP:g} s")

    amplitude = cm.amplitude(t, tp, tn, t[-1] - PERIODS / frequency, min_cycles=PERIODS - 2)
    if abs(amplitude - free["amplitude"]) > 0.01 * free["amplitude"]:
        raise cm.MeasureError(f"{name}: drive of {amplitude:.4f} V, {free['amplitude']:.4f} V asked")

    # Net capacitance over the last window and the one before it
    voltage, current = tp - tn, -table["i(vsense)"]
    capacitance = []
    for end in (t[-1] - PERIODS / frequency, t[-1]):
        window = t <= end
        admittance = (fourier(t[window], current[window], frequency, PERIODS)[1]
                      / fourier(t[window], voltage[window], frequency, PERIODS)[1])
        capacitance.append(1e15 * admittance.imag / (2 * np.pi * frequency))
    if abs(capacitance[1] - capacitance[0]) > SETTLED_FF:
        raise cm.MeasureError(f"{name}: net capacitance moved from {capacitance[0]:.4f} to {capacitance[1]:.4f} fF "
                              "over the last two windows, drive not settled")

    # The same circuit with the same sources must take the free run's common mode
    common = common_mode(t, tp, tn, frequency, PERIODS)
    if source == "1k" and max(abs(common[0] - free["common"][0]), abs(common[1] - free["common"][1])) > COMMON_V:
        raise cm.MeasureError(f"{name}: common mode {common[0]:.4f} V with {1e3 * common[1]:.2f} mV at 2f, "
                              f"the free run has {free['common'][0]:.4f} V with {1e3 * free['common'][1]:.2f} mV")
    return capacitance[1], common


# FIGURES

def main():
    free = free_running(kicks())

    # Driven runs, two ngspice runs at a time
    runs = [(point, source) for point in POINTS for source in SOURCES]
    net = {}
    for first in range(0, len(runs), 2):
        jobs = [(point, source, drive(point, source, free[point])) for point, source in runs[first:first + 2]]
        for point, source, job in jobs:
            model.finish(job)
            net[point, source] = measure_drive(point, source, free[point])

    for point in POINTS:
        name = f"{point[0]}_{label(point[1])}"
        print(f"f_free_{name}_ghz = {1e-9 * free[point]['frequency']:.6f}")
        print(f"amplitude_free_{name}_v = {free[point]['amplitude']:.4f}")
        print(f"f_drift_free_{name}_pct = {free[point]['drift']:.4f}")
        print(f"common_2f_free_{name}_mv = {1e3 * free[point]['common'][1]:.3f}")
        for source in SOURCES:
            capacitance, (_, second) = net[point, source]
            print(f"net_ff_{name}_{source} = {capacitance:.4f}")
            print(f"common_2f_{name}_{source}_mv = {1e3 * second:.3f}")
        print(f"ideal_minus_1k_ff_{name} = {net[point, 'ideal'][0] - net[point, '1k'][0]:.4f}")


if __name__ == "__main__":
    cm.run("rf_ground", main)
