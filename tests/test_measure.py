import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import cavlo_measure as measure
from cavlo_measure import MeasureError
from cavlo_measure.startup import off_bank_switch

FREQUENCY = 2.44e9
AMPLITUDE = 0.64
VDD = 1.8


def time_axis(stop, step=10e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(1.2 * stop / step) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def tank_pair(t, frequency=FREQUENCY, envelope=AMPLITUDE):
    swing = envelope / 2 * np.sin(2 * np.pi * frequency * t)
    return VDD + swing, VDD - swing


def enable(t, edge, rise=100e-12):
    return VDD * np.clip((t - edge) / rise, 0, 1)


# FREQUENCY AND AMPLITUDE

def test_frequency_and_amplitude():
    t = time_axis(50e-9)
    vp, vn = tank_pair(t)
    assert measure.settled_frequency(t, vp, vn, 10e-9) == pytest.approx(FREQUENCY, rel=1e-4)
    assert measure.amplitude(t, vp, vn, 10e-9) == pytest.approx(AMPLITUDE, rel=5e-3)
    assert measure.ripple_pct(t, vp, vn, 10e-9) < 0.05


def test_doubled_frequency_reads_double():
    t = time_axis(50e-9, step=5e-12)
    vp, vn = tank_pair(t, frequency=2 * FREQUENCY)
    assert measure.settled_frequency(t, vp, vn, 10e-9) == pytest.approx(2 * FREQUENCY, rel=1e-4)
    assert measure.amplitude(t, vp, vn, 10e-9) == pytest.approx(AMPLITUDE, rel=5e-3)


def test_coarse_step_amplitude():
    t = time_axis(50e-9, step=25e-12, seed=2)
    vp, vn = tank_pair(t)
    assert measure.amplitude(t, vp, vn, 10e-9) == pytest.approx(AMPLITUDE, rel=5e-3)


def test_envelope_per_cycle():
    t = time_axis(20e-9)
    vp, vn = tank_pair(t)
    starts, values = measure.envelope(t, vp, vn, 5e-9, 15e-9)
    assert np.diff(starts) == pytest.approx(np.full(starts.size - 1, 1 / FREQUENCY), rel=1e-4)
    assert values == pytest.approx(np.full(values.size, AMPLITUDE), rel=5e-3)


def chirp_pair(t, slope):
    swing = AMPLITUDE / 2 * np.sin(2 * np.pi * (FREQUENCY * t + slope * t**2 / 2))
    return VDD + swing, VDD - swing


def test_steady_frequency_of_constant_tone():
    t = time_axis(100e-9)
    vp, vn = tank_pair(t)
    frequency = measure.steady_frequency(t, vp, vn, (20e-9, 40e-9), (70e-9, 90e-9), tolerance=0.05e6, min_cycles=40)
    assert frequency == pytest.approx(FREQUENCY, abs=0.01e6)


def test_steady_frequency_refuses_drift():
    # 1 MHz in 100 ns, as a slice whose terminals still settle would give
    t = time_axis(100e-9)
    vp, vn = chirp_pair(t, 1e6 / 100e-9)
    with pytest.raises(MeasureError):
        measure.steady_frequency(t, vp, vn, (20e-9, 40e-9), (70e-9, 90e-9), tolerance=0.05e6)
    vp, vn = chirp_pair(t, 0.02e6 / 100e-9)
    frequency = measure.steady_frequency(t, vp, vn, (20e-9, 40e-9), (70e-9, 90e-9), tolerance=0.05e6)
    assert frequency == pytest.approx(FREQUENCY + 0.016e6, abs=0.01e6)


def test_steady_frequency_refuses_overlapping_windows():
    t = time_axis(100e-9)
    vp, vn = tank_pair(t)
    with pytest.raises(MeasureError):
        measure.steady_frequency(t, vp, vn, (20e-9, 60e-9), (50e-9, 90e-9), tolerance=0.05e6)


# SIGN AND PHASE

def test_swapped_sign_caught():
    t = time_axis(30e-9)
    vp, vn = tank_pair(t)
    reference = np.sin(2 * np.pi * FREQUENCY * t)
    assert measure.check_phase(t, vp, vn, reference, 5e-9) > 0.99
    with pytest.raises(MeasureError):
        measure.check_phase(t, vn, vp, reference, 5e-9)
    assert measure.settled_frequency(t, vn, vp, 5e-9) == pytest.approx(FREQUENCY, rel=1e-4)
    assert measure.amplitude(t, vn, vp, 5e-9) == pytest.approx(AMPLITUDE, rel=5e-3)


def test_antiphase():
    t = time_axis(30e-9)
    vp, vn = tank_pair(t)
    assert measure.check_antiphase(t, vp, vn) < 1e-9
    with pytest.raises(MeasureError):
        measure.check_antiphase(t, vp, np.full(t.size, VDD))
    with pytest.raises(MeasureError):
        measure.check_antiphase(t, vp, 0.99 * vp)
    with pytest.raises(MeasureError):
        measure.check_antiphase(t, vp, vp)


# TRUNCATED RECORDS

def test_truncated_record_raises():
    t = time_axis(50e-9)
    vp, vn = tank_pair(t)
    short = t <= 8e-9
    with pytest.raises(MeasureError):
        measure.settled_frequency(t[short], vp[short], vn[short], 10e-9)
    with pytest.raises(MeasureError):
        measure.amplitude(t, vp, vn, 10e-9, 60e-9)
    few = t <= 15e-9
    with pytest.raises(MeasureError):
        measure.settled_frequency(t[few], vp[few], vn[few], 10e-9)
    with pytest.raises(MeasureError):
        measure.ripple_pct(t[few], vp[few], vn[few], 10e-9)
    assert measure.settled_frequency(t[few], vp[few], vn[few], 10e-9, min_cycles=10) == pytest.approx(FREQUENCY, rel=1e-4)


def test_bad_waveform_raises():
    t = time_axis(30e-9)
    vp, vn = tank_pair(t)
    broken = vp.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.amplitude(t, broken, vn, 5e-9)
    with pytest.raises(MeasureError):
        measure.amplitude(t[::-1], vp, vn, 5e-9)
    with pytest.raises(MeasureError):
        measure.amplitude(t, vp[:-1], vn, 5e-9)
    with pytest.raises(MeasureError):
        measure.settled_frequency(t, np.full(t.size, VDD), np.full(t.size, VDD), 5e-9)


# RIPPLE

def test_ripple_of_known_depth():
    depth = 0.02
    modulation = 50e6
    t = time_axis(50e-9)
    swing = AMPLITUDE / 2 * (1 + depth * np.sin(2 * np.pi * modulation * t)) * np.sin(2 * np.pi * FREQUENCY * t)
    vp, vn = VDD + swing, VDD - swing
    assert measure.ripple_pct(t, vp, vn, 10e-9) == pytest.approx(200 * depth, abs=0.05)
    assert measure.amplitude(t, vp, vn, 10e-9) == pytest.approx(AMPLITUDE, rel=5e-3)


# START-UP

def test_t90_growth_from_seed():
    seed, tau, edge = 0.01, 5e-9, 5e-9
    t = time_axis(300e-9)
    en = enable(t, edge)
    growth = AMPLITUDE / (1 + (AMPLITUDE / seed - 1) * np.exp(-(t - edge - 50e-12) / tau))
    vp, vn = tank_pair(t, envelope=growth)
    expected = tau * math.log(9 * (AMPLITUDE / seed - 1))
    assert measure.t90(t, vp, vn, en, 50e-9) == pytest.approx(expected, abs=1 / FREQUENCY)


def test_t90_settling_from_charged_tank():
    tau, edge = 20e-9, 10e-9
    t = time_axis(300e-9)
    en = enable(t, edge)
    growth = AMPLITUDE * np.clip(1 - np.exp(-(t - edge - 50e-12) / tau), 0, None)
    vp, vn = tank_pair(t, envelope=growth)
    assert measure.t90(t, vp, vn, en, 50e-9) == pytest.approx(tau * math.log(10), abs=1 / FREQUENCY)


def test_t90_raises_without_settled_end():
    seed, tau, edge = 0.01, 5e-9, 5e-9
    t = time_axis(40e-9)
    en = enable(t, edge)
    growth = AMPLITUDE / (1 + (AMPLITUDE / seed - 1) * np.exp(-(t - edge) / tau))
    vp, vn = tank_pair(t, envelope=growth)
    with pytest.raises(MeasureError):
        measure.t90(t, vp, vn, en, 20e-9)
    with pytest.raises(MeasureError):
        measure.t90(t, vp, vn, en, 5e-9)
    with pytest.raises(MeasureError):
        measure.t90(t, vp, vn, np.zeros(t.size), 20e-9)


def test_t90_raises_when_envelope_ends_low():
    t = time_axis(100e-9)
    en = enable(t, 5e-9)
    sag = AMPLITUDE * np.interp(t, [0, 50e-9, 100e-9], [1.2, 1.2, 0.8])
    vp, vn = tank_pair(t, envelope=sag)
    with pytest.raises(MeasureError):
        measure.t90(t, vp, vn, en, 50e-9, ripple_limit_pct=50)
    with pytest.raises(MeasureError):
        measure.t90(t, vp, vn, en, 50e-9)


# TANK

def parallel_tank(frequency, inductance, capacitance, series, parallel):
    omega = 2 * np.pi * frequency
    admittance = 1 / parallel + 1j * omega * capacitance + 1 / (series + 1j * omega * inductance)
    return 1 / admittance


def analytic_tank(inductance, capacitance, series, parallel):
    omega = math.sqrt(1 / (inductance * capacitance) - (series / inductance) ** 2)
    rp = 1 / (1 / parallel + series * capacitance / inductance)
    q = omega * capacitance * rp * (1 - capacitance * series**2 / inductance)
    return omega / (2 * np.pi), rp, q


def test_tank_resonance():
    values = 6.25e-9, 0.68e-12, 8.0, 80e3
    frequency = np.linspace(2.0e9, 3.0e9, 201)
    f0, rp, q = analytic_tank(*values)
    tank = measure.tank_resonance(frequency, parallel_tank(frequency, *values))
    assert tank.f0 == pytest.approx(f0, rel=5e-3)
    assert tank.rp == pytest.approx(rp, rel=5e-3)
    assert tank.q_loaded == pytest.approx(q, rel=5e-3)


def test_tank_without_crossing_raises():
    frequency = np.linspace(1.0e9, 2.0e9, 101)
    with pytest.raises(MeasureError):
        measure.tank_resonance(frequency, parallel_tank(frequency, 6.25e-9, 0.68e-12, 8.0, 80e3))


def test_susceptance_zero():
    values = 6.25e-9, 0.68e-12, 8.0, 80e3
    frequency = np.linspace(2.0e9, 3.0e9, 1001)
    susceptance = (1 / parallel_tank(frequency, *values)).imag
    assert measure.susceptance_zero(frequency, susceptance) == pytest.approx(analytic_tank(*values)[0], rel=1e-4)


def test_susceptance_zero_refuses_falling_or_missing_zero():
    frequency = np.linspace(2.0e9, 3.0e9, 101)
    with pytest.raises(MeasureError):
        measure.susceptance_zero(frequency, 2.7e9 - frequency)
    with pytest.raises(MeasureError):
        measure.susceptance_zero(frequency, frequency)


def test_write_deck_runs_one_thread(tmp_path):
    deck = measure.write_deck(tmp_path / "deck.sp", "Cavlo test deck", ["a.lib"], ["r1 a 0 1k"], "op")
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["* Cavlo test deck", ".include a.lib", "r1 a 0 1k"]
    assert "set num_threads=1" in lines
    assert lines[-2:] == [".endc", ".end"]


# NOISE AND FIGURES

def test_noise_factor():
    f0, rp, q = analytic_tank(6.25e-9, 0.68e-12, 8.0, 80e3)
    frequency = np.linspace(2.0e9, 3.0e9, 101)
    tank = 4 * 1.380649e-23 * 300 * rp / (1 + (2 * q * (frequency - f0) / f0) ** 2)
    total = tank * (1 + 2.2 * frequency / f0)
    assert measure.noise_factor(frequency, total, tank, f0, unit="V2/Hz") == pytest.approx(3.2, rel=5e-3)
    assert measure.noise_factor(frequency, np.sqrt(total), np.sqrt(tank), f0, unit="V/rtHz") == pytest.approx(3.2, rel=5e-3)
    with pytest.raises(MeasureError):
        measure.noise_factor(frequency, tank, total, f0, unit="V2/Hz")
    with pytest.raises(MeasureError):
        measure.noise_factor(frequency, total, tank, 3.5e9, unit="V2/Hz")
    with pytest.raises(MeasureError):
        measure.noise_factor(frequency, total, tank, f0, unit="V")


def test_leeson_by_hand():
    # P_sig = 0.45^2 / 1600 = 1.265625e-4 W, 2 F k T = 5.43927e-20 J, floor -153.668 dB
    # f0 / (2 Q df) = 146.108, 1 + 146.108^2 = 21348.5, +43.294 dB
    phase_noise = measure.leeson(1e6, 2.44e9, 8.35, 800, 0.45, 5.5, 358.15)
    assert phase_noise == pytest.approx(-110.374, abs=0.01)


def test_leeson_raises_on_bad_input():
    with pytest.raises(MeasureError):
        measure.leeson(1e6, 2.44e9, 8.35, 800, 0.45, 0.5, 358.15)
    with pytest.raises(MeasureError):
        measure.leeson(1e6, 2.44e9, 8.35, 800, 0.0, 5.5, 358.15)


# Low-Power LC-VCO using integrated MEMS passives (Saraf, Ramachandran, Oz, Fedder, Mukherjee,
# Carnegie Mellon University), Table 2. The first column prints 187 dB, which is 186.7 dB rounded.
@pytest.mark.parametrize("f0, phase_noise, power, expected", [
    (2.84e9, -122, 2.75e-3, 186.7),
    (2.4e9, -122, 13.5e-3, 178),
    (2.6e9, -127, 15e-3, 184),
])
def test_figure_of_merit_published(f0, phase_noise, power, expected):
    assert measure.figure_of_merit(f0, 1e6, phase_noise, power) == pytest.approx(expected, abs=0.5)


# WORST OF RUNS

def test_worst_both_orders():
    values = [0.41, 0.36, 0.52]
    assert measure.worst(values, "min") == 0.36
    assert measure.worst(values[::-1], "min") == 0.36
    assert measure.worst(values, "max") == 0.52
    assert measure.worst(values[::-1], "max") == 0.52


def test_worst_raises():
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([0.4, float("nan")], "max")
    with pytest.raises(MeasureError):
        measure.worst([0.4, 0.5], "typical")


# NGSPICE TABLES

CASES = Path(__file__).resolve().parent / "cases"
TABLES = CASES / "tables"


def test_read_transient():
    table = measure.read_table(TABLES / "transient.txt", ["v(xdut.tp)", "v(xdut.tn)"])
    assert table["time"] == pytest.approx(np.arange(20) * 1e-12)
    assert table["v(xdut.tn)"] == pytest.approx(2 + np.arange(20) * 1e-12)


@pytest.mark.parametrize("name", ["complex.txt", "complex_one_name.txt"])
def test_read_complex(name):
    path = TABLES / name
    table = measure.read_table(path, ["v(z)"], scale="frequency", complex_values=True)
    assert table["v(z)"] == pytest.approx(1 + 2j + np.arange(20) * 1e-12 * (1 + 1j))
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(z)"], scale="frequency")


GARBLED = sorted(TABLES.glob("garbled_*.txt"))


def test_garbled_cases_present():
    assert len(GARBLED) == 14


@pytest.mark.parametrize("path", GARBLED, ids=[path.stem for path in GARBLED])
def test_garbled_table_raises(path):
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(xdut.tp)", "v(xdut.tn)"])


def test_missing_table_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["v(xdut.tp)"])


def test_ngspice_tables(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to write real tables"
    deck = tmp_path / "rlc_tank.cir"
    shutil.copy(CASES / "rlc_tank.cir", deck)
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)

    ac = measure.read_table(tmp_path / "ac.txt", ["z"], scale="frequency", complex_values=True)
    f0, rp, q = analytic_tank(6.25e-9, 0.68e-12, 8.0, 80e3)
    tank = measure.tank_resonance(ac["frequency"], ac["z"])
    assert tank.f0 == pytest.approx(f0, rel=5e-3)
    assert tank.rp == pytest.approx(rp, rel=5e-3)
    assert tank.q_loaded == pytest.approx(q, rel=5e-3)

    tran = measure.read_table(tmp_path / "tran.txt", ["v(tp)", "v(tn)"])
    t, vp, vn = tran["time"], tran["v(tp)"], tran["v(tn)"]
    driven = abs(parallel_tank(np.array([FREQUENCY]), 6.25e-9, 0.68e-12, 8.0, 80e3))[0] * 1e-3
    assert measure.settled_frequency(t, vp, vn, 20e-9) == pytest.approx(FREQUENCY, rel=1e-4)
    assert measure.amplitude(t, vp, vn, 20e-9) == pytest.approx(driven, rel=5e-3)
    assert measure.check_phase(t, vp, vn, np.sin(2 * np.pi * FREQUENCY * t), 20e-9) > 0.5


# BIAS SETTLING

def test_rising_edge():
    t = time_axis(20e-9)
    assert measure.rising_edge(t, enable(t, 5e-9)) == pytest.approx(5.05e-9, abs=20e-12)
    with pytest.raises(MeasureError):
        measure.rising_edge(t, np.full_like(t, 0.7))


def test_moving_average_removes_carrier():
    t = time_axis(40e-9)
    wave = 1.1 + 0.2 * np.sin(2 * np.pi * FREQUENCY * t)
    smooth_t, smooth = measure.moving_average(t, wave, window=1 / FREQUENCY * 5, step=1e-12)
    assert smooth_t[0] >= t[0] and smooth_t[-1] <= t[-1]
    assert np.max(np.abs(smooth - 1.1)) < 0.005
    with pytest.raises(MeasureError):
        measure.moving_average(t, wave, window=30e-9, step=10e-12)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settle_time_of_exponential_step(direction):
    tau, edge = 8e-9, 5e-9
    t = time_axis(150e-9)
    wave = 0.3 + direction * 0.8 * (1 - np.exp(-np.clip(t - edge, 0, None) / tau))
    settle = measure.settle_time(t, wave, edge, (120e-9, 149e-9))
    assert settle == pytest.approx(tau * math.log(10), rel=0.01)


def test_settle_time_refuses_unsettled_or_flat():
    t = time_axis(150e-9)
    ramp = t / t[-1]
    with pytest.raises(MeasureError):
        measure.settle_time(t, ramp, 5e-9, (120e-9, 149e-9))
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full_like(t, 0.4), 5e-9, (120e-9, 149e-9))
    with pytest.raises(MeasureError):
        measure.settle_time(t, ramp, 130e-9, (120e-9, 149e-9))


# BENCH EXIT

def test_run_fails_a_bench_whose_measure_fails(capsys):
    def broken():
        raise MeasureError("no crossing")

    with pytest.raises(SystemExit) as stop:
        measure.run("coverage", broken)
    assert stop.value.code == 1
    assert "coverage: measure failed: no crossing" in capsys.readouterr().err

    measure.run("coverage", lambda: print("f_low_ghz = 2.3"))
    assert capsys.readouterr().out == "f_low_ghz = 2.3\n"


# WINDOWED MEAN

def test_window_mean_of_offset_sine():
    t = time_axis(40e-9)
    wave = 2.75e-3 + 1e-3 * np.sin(2 * np.pi * FREQUENCY * t)
    periods = 61 / FREQUENCY
    assert measure.window_mean(t, wave, 10e-9, 10e-9 + periods) == pytest.approx(2.75e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.window_mean(t, wave, 30e-9, 50e-9)


def test_antiphase_allows_second_harmonic_common_mode():
    t = time_axis(20e-9)
    vp, vn = tank_pair(t)
    common = 0.3 * AMPLITUDE / 2 * np.cos(4 * np.pi * FREQUENCY * t)
    assert measure.check_antiphase(t, vp + common, vn + common) == pytest.approx(0.3, rel=0.02)


def test_drift_of_settling_supply():
    t = time_axis(180e-9)
    carrier = 1e-3 * np.sin(4 * np.pi * FREQUENCY * t)
    steady = 1.4e-3 + carrier
    assert abs(measure.drift_pct(t, steady, 120e-9, 179e-9)) < 0.3
    settling = 1.4e-3 * (1 - 0.5 * np.exp(-t / 40e-9)) + carrier
    assert measure.drift_pct(t, settling, 120e-9, 179e-9) == pytest.approx(0.931, rel=0.03)


# OFF BANK SWITCH

def off_slice_table(gate_level):
    # Terminal pulled from -0.15 V up to VDD while the swing grows, gate with a small 2f ripple
    t = time_axis(300e-9)
    swing = 0.4 * (1 - np.exp(-t / 20e-9)) * np.sin(2 * np.pi * FREQUENCY * t)
    terminal = VDD - (VDD + 0.15) * np.exp(-t / 5e-9) + swing
    gate = gate_level + 5e-3 * np.cos(4 * np.pi * FREQUENCY * t)
    return {"time": t, "v(en)": enable(t, 2e-9), "v(xdut.xcore.sp2)": terminal, "v(b2)": gate}


def test_off_bank_switch():
    figures = off_bank_switch(off_slice_table(0.0))
    assert figures["bank_switch_settled_v"] == pytest.approx(VDD + 0.4, abs=6e-3)
    assert figures["bank_terminal_min_v"] == pytest.approx(-0.15, abs=2e-3)


def test_off_bank_switch_refuses_an_on_slice_or_short_record():
    with pytest.raises(MeasureError):
        off_bank_switch(off_slice_table(VDD))
    table = off_slice_table(0.0)
    short = table["time"] < 250e-9
    with pytest.raises(MeasureError):
        off_bank_switch({name: wave[short] for name, wave in table.items()})
