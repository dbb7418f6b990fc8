import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

import cavlo_measure as cm
from cavlo_measure.describing import band_overlap, describing_function

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])

CODES = [f"{code:03b}" for code in range(8)]
COMPARED = ["000", "011", "111"]
ENDS = (0.3, 1.5)
SEARCH_TUNES = (0.4, 1.4)  # the band search's VTUNE and the top of the lock range
TUNES = np.round(np.arange(0.3, 1.5001, 0.3), 3)
DRIVE_HZ = 2.44e9
PAIR_PERIODS = 24
PAIR_SWINGS = (0.6, 1.0, 1.4)  # V, differential peak
PAIR_FREQUENCIES = (2.14e9, 2.74e9)
CORE = "xdut.xcore"

# TRANSISTOR TRANSIENTS
# The oscillation itself moves VGB and the tail node away from their operating point,
# and the envelope follows them back with about 7 ns at ss_cold, so the window
# starts 16 ns after the kick.
MAX_STEP = 2e-12
SETTLE = 16e-9
BANK_SETTLE = 40e-9  # the off slices' terminals pump up to within 50 mV in about 30 ns
BANK_STEP = 2e-12  # with the 40 ns settle, within 2% of the swing term at 1 ps and 60 ns
CYCLES = 50
KICK_START, KICK_WIDTH = 0.1e-9, 40e-12

VARACTOR = ["c_var_min", "c_var_step1", "v_var1", "v_var_width1", "c_var_step2", "v_var2", "v_var_width2", "var_body"]
TERMS = {
    "rs": {"rs": 0.0},
    "averaging": {"swing_average": 0},
    "pair": {},
    "harmonic": {"harmonic_weight": 0.0},
    "bank": {"c_bank_swing": 0.0},
}


# NGSPICE

def core_schematic():
    # The core comes from the netlist once it is drawn, and from its schematic until then
    listed = re.search(r"^\.subckt\s+cavlo_core\s", Path(NETLIST).read_text(), re.MULTILINE | re.IGNORECASE)
    return [] if listed else [f".include {ROOT / 'ip/cavlo_core.spice'}"]


def whole_circuit():
    return [
        *core_schematic(),
        f".include {ROOT / 'ip/cavlo.spice'}",
        f".include {ROOT / 'benches/cavlo_divider_load.spice'}",
        f".include {ROOT / 'benches/fixture.spice'}",
    ]


def write_deck(name, circuit, control, models=True, title="Cavlo model fit"):
    return cm.write_deck(RUN / f"{name}.sp", f"{title}, {name}", [HEADER, NETLIST] if models else [], circuit, control)


def start(name, circuit, control, models=True, title="Cavlo model fit"):
    path = write_deck(name, circuit, control, models, title)
    return name, subprocess.Popen(["ngspice", "-b", str(path)], cwd=RUN, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)


def finish(job):
    name, process = job
    output, _ = process.communicate()
    (RUN / f"{name}.log").write_text(output)
    if process.returncode != 0 or re.search(r"^Error|singular matrix|timestep too small|aborted|iteration limit", output,
                                            re.MULTILINE | re.IGNORECASE):
        raise cm.MeasureError(f"ngspice failed on {name}, see {name}.log")
    return output


def spice(name, circuit, control, models=True):
    return finish(start(name, circuit, control, models))


def printed(output, tag, count):
    found = re.findall(rf"^{tag} (.+)$", output, re.MULTILINE)
    if len(found) != count:
        raise cm.MeasureError(f"{len(found)} '{tag}' lines printed, {count} expected")
    return [[float(value) for value in line.split()] for line in found]


def settings(code, tune):
    return "\n".join([f"alterparam en_low={VDD}", "alterparam kick=0", f"alterparam code2={code[0]}",
                      f"alterparam code1={code[1]}", f"alterparam code0={code[2]}", f"alterparam tune={tune}",
                      "reset"])


def label(tune):
    return f"{tune:.1f}".replace(".", "v")


def susceptance_zero(name):
    table = cm.read_table(RUN / f"{name}.txt", ["b", "g"], scale="frequency")
    frequency, b, g = table["frequency"], table["b"], table["g"]
    rising = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if rising.size != 1:
        raise cm.MeasureError(f"{name}: {rising.size} rising zeros of the tank susceptance, one expected")
    i = rising[0]
    share = -b[i] / (b[i + 1] - b[i])
    return float(frequency[i] + share * (frequency[i + 1] - frequency[i])), float(g[i] + share * (g[i + 1] - g[i]))


# INDUCTOR

def inductor():
    circuit = ["iac tn tp dc 0 ac 1", "vdd vdd 0 {vdd}", "xind tp tn vdd cavlo_inductor"]
    output = spice("inductor", circuit, "\n".join([
        f"ac lin 1 {DRIVE_HZ:g} {DRIVE_HZ:g}",
        "let resistance = real(v(tp) - v(tn))",
        "let reactance = imag(v(tp) - v(tn))",
        'echo "inductor $&resistance $&reactance"',
    ]))
    (real, imaginary), = printed(output, "inductor", 1)
    if not (real > 0 and imaginary > 0):
        raise cm.MeasureError(f"inductor impedance {real:g} + j{imaginary:g} ohm is not resistive and inductive")
    return imaginary / (2 * np.pi * DRIVE_HZ), real


# VARACTOR C-V

def varactor():
    # The gate is swept about VDD at each VTUNE, because the swing moves the gate
    # while VTUNE stays put, and the body effect makes the two directions differ.
    gates = np.round(VDD + np.arange(-0.7, 0.7001, 0.1), 3)
    tunes = np.round(np.arange(0.1, 1.7001, 0.1), 3)
    circuit = ["vtp tp 0 dc {vdd} ac 0.5", "vtn tn 0 dc {vdd} ac 0.5 180", "vtune vtune 0 dc 0.9",
               "xvar tp tn vtune 0 cavlo_varactor"]
    lines = []
    for tune in tunes:
        for gate in gates:
            lines += [f"alter vtune dc={tune}", f"alter vtp dc={gate}", f"alter vtn dc={gate}",
                      f"ac lin 1 {DRIVE_HZ:g} {DRIVE_HZ:g}",
                      "let b = imag((i(vtn) - i(vtp)) / 2)",
                      f'echo "cv {tune} {gate} $&b"']
    output = spice("varactor", circuit, "\n".join(lines))
    points = np.array(printed(output, "cv", tunes.size * gates.size))
    tune, gate, capacitance = points[:, 0], points[:, 1], points[:, 2] / (2 * np.pi * DRIVE_HZ)

    # Fitted in fF, and started from the first cut's curve
    femto = capacitance * 1e15
    first = [25, 65, 0.5, 0.2, 10, 0.9, 0.4, 0.15]
    fit = least_squares(lambda p: varactor_curve(dict(zip(VARACTOR, p)), gate, tune) - femto, first)
    if not fit.success:
        raise cm.MeasureError(f"varactor C-V fit failed: {fit.message}")
    values = dict(zip(VARACTOR, fit.x))
    residual = float(np.abs(varactor_curve(values, gate, tune) - femto).max())
    for name in ("c_var_min", "c_var_step1", "c_var_step2"):
        values[name] *= 1e-15
    return values, residual * 1e-15


def varactor_curve(p, gate, tune):
    overdrive = gate - (1 + p["var_body"]) * tune
    steps = [0.5 * p[f"c_var_step{k}"] * (1 + np.tanh((overdrive - p[f"v_var{k}"]) / p[f"v_var_width{k}"]))
             for k in (1, 2)]
    return p["c_var_min"] + steps[0] + steps[1]


# BANK OVER THE SWING

def bank_swing(bias):
    # Every slice off, driven at the pair's swings and against its own small-signal capacitance.
    # The off slices' clamp and sink gates sit at the pair block's VCLAMP and REFGATE, and the
    # swing pumps the slices' terminals up from their operating point before the window.
    circuit = ["vdd vdd 0 {vdd}", "vb2 b2 0 0", "vb1 b1 0 0", "vb0 b0 0 0",
               f"vclamp vclamp 0 {bias['vclamp']}", f"vrefgate refgate 0 {bias['refgate']}",
               "xbank tp tn b2 b1 b0 sp2 vdd 0 vclamp refgate cavlo_bank"]
    output = spice("bank_ac", [*circuit, "vtp tp 0 dc {vdd} ac 0.5", "vtn tn 0 dc {vdd} ac 0.5 180"], "\n".join([
        f"ac lin 1 {DRIVE_HZ:g} {DRIVE_HZ:g}",
        "let b = imag((i(vtn) - i(vtp)) / 2)",
        'echo "bank $&b"',
    ]))
    (susceptance,), = printed(output, "bank", 1)
    small_signal = susceptance / (2 * np.pi * DRIVE_HZ)
    period = 1 / DRIVE_HZ
    excess = []
    for amplitude in PAIR_SWINGS:
        name = f"bank_driven_{label(amplitude)}"
        drive = [f"vtp tp 0 dc {VDD} sin({VDD} {amplitude / 2} {DRIVE_HZ})",
                 f"vtn tn 0 dc {VDD} sin({VDD} {-amplitude / 2} {DRIVE_HZ})"]
        spice(name, [*circuit, *drive], "\n".join([
            "save v(tp) v(tn) i(vtp) i(vtn)",
            f"tran {BANK_STEP} {BANK_SETTLE + PAIR_PERIODS * period} {BANK_SETTLE} {BANK_STEP}",
            "linearize",
            f"wrdata {name}.txt v(tp) v(tn) i(vtp) i(vtn)",
        ]))
        table = cm.read_table(RUN / f"{name}.txt", ["v(tp)", "v(tn)", "i(vtp)", "i(vtn)"])
        admittance, _ = describing_function(table["time"], table["v(tp)"] - table["v(tn)"],
                                            (table["i(vtn)"] - table["i(vtp)"]) / 2, DRIVE_HZ)
        excess.append(admittance.imag / (2 * np.pi * DRIVE_HZ) - small_signal)
    squares = (np.array(PAIR_SWINGS) / PAIR_SWINGS[1]) ** 2
    return float(squares @ np.array(excess) / (squares @ squares))


# TANK, PAIR ENABLED

def tank(keys=None):
    keys = keys or [(code, tune) for code in CODES for tune in TUNES]
    lines = [settings("011", 0.9), "op",
             f'echo "bias $&v(xdut.tp) $&v(xdut.tn) $&v({CORE}.vgb) $&v({CORE}.tail) $&i(vdd)"']
    for code, tune in keys:
        lines += [settings(code, tune), "ac lin 401 1.8g 3.3g",
                  "let y = 1/(v(xdut.tp)-v(xdut.tn))", "let b = imag(y)", "let g = real(y)",
                  f"wrdata tank_{code}_{tune:.1f}.txt b g"]
    output = spice("tank", [*whole_circuit(), "iac xdut.tn xdut.tp dc 0 ac 1"], "\n".join(lines))
    (tp, tn, vgb, tail, supply), = printed(output, "bias", 1)

    # An enable that did not take leaves VGB and the tail at VSS
    if not (vgb > 0.5 and 0.1 < tail < 0.9):
        raise cm.MeasureError(f"pair not biased in the enabled operating point: VGB {vgb:.3f} V, tail {tail:.3f} V")
    bias = {"tp": tp, "tn": tn, "vgb": vgb, "tail": tail, "supply": -supply}
    points = {(code, tune): susceptance_zero(f"tank_{code}_{tune:.1f}") for code, tune in keys}
    return bias, points


# PAIR AND TAIL

def pair_circuit(tp, tn):
    # The buffer has its own inputs and supply, so the tank sources see the pair
    # and the tail alone, while the supply current still counts the whole IP. Its
    # inputs follow the tank sources, and their capacitance is read apart.
    return [
        f".include {ROOT / 'benches/cavlo_divider_load.spice'}",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "ven en 0 {vdd}",
        "iref vdd iref 20u",
        "rref vdd iref 1meg",
        "cref vdd iref 1p",
        "xtail vdd 0 en iref tail vgb nb refgate vclamp refgate pbias reftop enb cavlo_tail",
        "xpair tp tn vgb tail gp gn 0 cavlo_pair",
        "xbuf vddb 0 bp bn nb outp outn cavlo_buffer",
        "xload vddl 0 outp outn loadp loadn cavlo_divider_load",
        tp,
        tn,
        tp.replace("vtp tp", "vbp bp"),
        tn.replace("vtn tn", "vbn bn"),
    ]


def pair_small_signal(bias):
    circuit = pair_circuit(f"vtp tp 0 dc {bias['tp']} ac 0.5", f"vtn tn 0 dc {bias['tn']} ac 0.5 180")
    output = spice("pair_ac", circuit, "\n".join([
        "op",
        'echo "tail $&i(vtp) $&i(vtn) $&v(vgb) $&v(tail) $&v(refgate) $&v(vclamp)"',
        "ac lin 181 2.0g 2.9g",
        "let y = (i(vtn) - i(vtp)) / 2",
        "let g = real(y)",
        "let cap = imag(y) / (2 * pi * real(frequency))",
        "let cap_buffer = imag((i(vbn) - i(vbp)) / 2) / (2 * pi * real(frequency))",
        "wrdata pair_ac.txt g cap cap_buffer",
    ]))
    (i_tp, i_tn, vgb, tail, refgate, vclamp), = printed(output, "tail", 1)
    i_tail = -(i_tp + i_tn)
    if not 0.2e-3 < i_tail < 5e-3:
        raise cm.MeasureError(f"tail current of {1e3 * i_tail:.3f} mA in the pair block")
    table = cm.read_table(RUN / "pair_ac.txt", ["g", "cap", "cap_buffer"], scale="frequency")
    return i_tail, table, {"vclamp": vclamp, "refgate": refgate}


def pair_driven(bias, amplitude, frequency, name):
    # Sine drive from the operating point, and the describing functions of the pair and
    # of the buffer's inputs from the last four periods
    period = 1 / frequency
    periods = PAIR_PERIODS
    circuit = pair_circuit(f"vtp tp 0 dc {bias['tp']} sin({bias['tp']} {amplitude / 2} {frequency})",
                           f"vtn tn 0 dc {bias['tn']} sin({bias['tn']} {-amplitude / 2} {frequency})")
    spice(name, circuit, "\n".join([
        "save v(tp) v(tn) i(vtp) i(vtn) i(vdd) i(vddb) i(vbp) i(vbn)",
        f"tran 1p {periods * period} 0 1p",
        "linearize",
        f"wrdata {name}.txt v(tp) v(tn) i(vtp) i(vtn) i(vdd) i(vddb) i(vbp) i(vbn)",
    ]))
    table = cm.read_table(RUN / f"{name}.txt",
                          ["v(tp)", "v(tn)", "i(vtp)", "i(vtn)", "i(vdd)", "i(vddb)", "i(vbp)", "i(vbn)"])
    t = table["time"]
    voltage = table["v(tp)"] - table["v(tn)"]
    current = (table["i(vtn)"] - table["i(vtp)"]) / 2
    admittance, weight = describing_function(t, voltage, current, frequency, periods=4)
    buffer, _ = describing_function(t, voltage, (table["i(vbn)"] - table["i(vbp)"]) / 2, frequency, periods=4)
    window = t >= t[-1] - 4 * period
    t = t[window]
    swing = np.ptp(voltage[window]) / 2
    if abs(swing - amplitude) > 0.01 * amplitude:
        raise cm.MeasureError(f"{name}: drive of {swing:.4f} V, {amplitude:.4f} V asked")
    drawn = -(table["i(vtp)"] + table["i(vtn)"] + table["i(vdd)"] + table["i(vddb)"])[window]
    supply = np.trapezoid(drawn, t) / (t[-1] - t[0])
    return admittance, weight, supply, buffer


# FIT

def fit():
    l, rs = inductor()
    var, var_residual = varactor()
    bias, points = tank()
    i_tail, pair_ac, bank_bias = pair_small_signal(bias)
    c_bank_swing = bank_swing(bank_bias)

    # Effective capacitance of each zero-phase point, with the inductor's loss
    frequency = {key: value[0] for key, value in points.items()}
    c_ac = {key: l / (rs**2 + (2 * np.pi * f * l) ** 2) for key, f in frequency.items()}
    c_pair_ss = {key: float(np.interp(f, pair_ac["frequency"], pair_ac["cap"])) for key, f in frequency.items()}
    g_pair_ss = {key: float(np.interp(f, pair_ac["frequency"], pair_ac["g"])) for key, f in frequency.items()}
    gate = (bias["tp"] + bias["tn"]) / 2

    # FIXED CAPACITANCE PER CODE
    c_code, spread = {}, []
    for code in CODES:
        rest = np.array([c_ac[code, tune] - c_pair_ss[code, tune] - varactor_curve(var, gate, tune)
                         for tune in TUNES])
        c_code[code] = float(rest.mean())
        spread.append(float(np.abs(rest - rest.mean()).max()))

    # PARALLEL LOSS PER SLICE
    # The pair's small-signal conductance is taken out of the enabled tank, and the
    # inductor's own loss, which follows frequency, is taken out as well.
    keys = list(points)
    g_other = np.array([points[key][1] - g_pair_ss[key]
                        - rs / (rs**2 + (2 * np.pi * frequency[key] * l) ** 2) for key in keys])
    bits = np.array([[1, *(int(bit) for bit in reversed(key[0]))] for key in keys], dtype=float)
    # Off slices lose almost nothing since their terminals are clamped rather than pulled
    # up, and a free fit can put that loss below zero by the error of the pair's
    # small-signal conductance, so the losses are fitted as non-negative.
    loss, _ = nnls(bits, g_other)
    r_p = {key: 1 / (rs / (rs**2 + (2 * np.pi * frequency[key] * l) ** 2) + bits[i] @ loss)
           for i, key in enumerate(keys)}

    # PAIR OVER THE SWING
    # A/I1 is linear in A when I1 = I_max A / (A + a_knee), so the drives give both.
    # The capacitance gets a parabola through the three swings, and a line through two
    # frequencies across the band.
    drives = [pair_driven(bias, amplitude, DRIVE_HZ, f"pair_driven_{label(amplitude)}") for amplitude in PAIR_SWINGS]
    swings = np.array(PAIR_SWINGS)
    fundamentals = np.array([-admittance.real for admittance, *_ in drives]) * swings
    if np.any(fundamentals <= 0):
        raise cm.MeasureError("pair block delivers no fundamental current")
    slope, offset = np.polyfit(swings, swings / fundamentals, 1)
    i_max, a_knee = 1 / slope, offset / slope
    if not (i_max > 0 and a_knee >= 0):
        raise cm.MeasureError(f"pair current law not saturating: {i_max:g} A, knee {a_knee:g} V")
    # The buffer's follower capacitance grows with the swing over its small-signal value,
    # which the tank .ac already holds, so only the growth joins the pair's term.
    c_buffer_ss = float(np.interp(DRIVE_HZ, pair_ac["frequency"], pair_ac["cap_buffer"]))
    c_buffer_swing = np.array([buffer.imag for *_, buffer in drives]) / (2 * np.pi * DRIVE_HZ) - c_buffer_ss
    c_pair_df = np.array([admittance.imag for admittance, *_ in drives]) / (2 * np.pi * DRIVE_HZ) + c_buffer_swing
    curve, c_slope, c_middle = np.polyfit(swings - PAIR_SWINGS[1], c_pair_df, 2)
    _, weight, supply, _ = drives[1]
    ends = [pair_driven(bias, PAIR_SWINGS[1], frequency, f"pair_driven_{frequency * 1e-9:.2f}g")[0]
            / (2j * np.pi * frequency) for frequency in PAIR_FREQUENCIES]
    c_frequency = (ends[1] - ends[0]).real / (PAIR_FREQUENCIES[1] - PAIR_FREQUENCIES[0])
    c_pair_drive = float(np.interp(DRIVE_HZ, pair_ac["frequency"], pair_ac["cap"]))
    amplitude = i_max * r_p["011", 0.9] - a_knee

    parameters = {
        "vdd": VDD, "l": l, "rs": rs,
        **{f"c_code{int(code, 2)}": c_code[code] for code in CODES},
        "c_bank_swing": c_bank_swing,
        "g_loss": loss[0], "g_bit0": loss[1], "g_bit1": loss[2], "g_bit2": loss[3],
        "c_pair": c_middle, "c_pair_slope": c_slope, "c_pair_curve": curve, "c_pair_freq": c_frequency,
        "a_pair": PAIR_SWINGS[1], "f_pair": DRIVE_HZ,
        "i_tail": i_tail,
        "current_ratio": i_max / i_tail,
        "a_knee": a_knee,
        "harmonic_weight": weight,
        **var,
        "i_supply": supply,
    }
    diagnostics = {
        "fit_varactor_residual_ff": 1e15 * var_residual,
        "fit_code_spread_ff": 1e15 * max(spread),
        "fit_pair_ss_ff": 1e15 * c_pair_drive,
        "fit_pair_df_ff": 1e15 * c_middle,
        "fit_bank_swing_ff": 1e15 * c_bank_swing,
        "fit_buffer_swing_ff": 1e15 * c_buffer_swing[1],
        "fit_rp_011_0v9_ohm": r_p["011", 0.9],
        "fit_tail_ma": 1e3 * i_tail,
        "fit_amplitude_v": amplitude,
        "fit_idle_supply_ma": 1e3 * bias["supply"],
    }
    kicks = {key: (c_ac[key] * (i_max * r_p[key] - a_knee), frequency[key]) for key in keys}
    return parameters, kicks, diagnostics


def card(name, parameters):
    values = [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join([f".model {name} cavlo_vco (", *values, "+ )"])


# MODEL IN NGSPICE

def committed_card():
    # The card that bandsel_sim reads, as make model_cards last wrote it
    path = ROOT / "model/fit" / f"{CORNER}.mod"
    if not path.is_file():
        raise cm.MeasureError(f"no committed card at {path.relative_to(ROOT)}")
    return {key: float(value) for key, value in re.findall(r"^\+ (\w+)=(\S+)$", path.read_text(), re.MULTILINE)}


def model_frequencies(parameters, variants, tunes=ENDS):
    osdi = RUN / "cavlo_vco.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/cavlo_vco.va"), "-o", str(osdi)], capture_output=True,
                            text=True)
    (RUN / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise cm.MeasureError("OpenVAF failed, see openvaf.log")

    circuit = [f".include {RUN / f'cavlo_vco_{CORNER}.mod'}", f"vhigh high 0 {VDD}", "vlow low 0 0"]
    for name, changes in variants.items():
        circuit.append(card(f"cavlo_vco_{name}", {**parameters, **changes}))
    for tune in tunes:
        circuit.append(f"vtune_{label(tune)} tune_{label(tune)} 0 {tune}")
    instances = []
    for model in [CORNER, *variants]:
        for code in CODES:
            for tune in tunes:
                bits = " ".join("high" if bit == "1" else "low" for bit in code)
                name = f"{model}_{code}_{label(tune)}"
                circuit.append(f"N{name} tune_{label(tune)} {bits} div_{name} freq_{name} amp_{name} idd_{name} 0 "
                               f"cavlo_vco_{model}")
                instances.append((model, code, tune, name))
    control = "\n".join([
        f"pre_osdi {osdi}",
        "op",
        *[f'echo "model {name} $&v(freq_{name}) $&v(amp_{name}) $&v(idd_{name})"' for *_, name in instances],
    ])
    output = spice("model", circuit, control, models=False)
    found = {name: [float(x) for x in rest.split()]
             for name, rest in re.findall(r"^model (\S+) (.+)$", output, re.MULTILINE)}
    if sorted(found) != sorted(name for *_, name in instances):
        raise cm.MeasureError(f"{len(found)} of {len(instances)} model instances printed")
    return {(model, code, tune): found[name] for model, code, tune, name in instances}


# TRANSISTOR TRANSIENTS

def transient(code, tune, charge, frequency, settle=SETTLE):
    # The enabled operating point settles the bias before t = 0, and one short
    # current pulse across the tank charges it close to its final amplitude.
    stop = KICK_START + KICK_WIDTH + settle + (CYCLES + 3) / frequency
    name = f"{code}_{label(tune)}"
    pulse = charge / KICK_WIDTH
    circuit = [*whole_circuit(),
               f"icharge xdut.tn xdut.tp pwl(0 0 {KICK_START} 0 {KICK_START + 5e-12} {pulse} "
               f"{KICK_START + KICK_WIDTH - 5e-12} {pulse} {KICK_START + KICK_WIDTH} 0)"]
    vectors = f"v(xdut.tp) v(xdut.tn) i(vdd) v({CORE}.vgb) v({CORE}.tail)"
    control = "\n".join([settings(code, tune), f"save {vectors}", f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
                         f"wrdata transient_{name}.txt {vectors}"])
    return start(f"transient_{name}", circuit, control), stop


def measure_transient(code, tune, stop, settle=SETTLE):
    name = f"{code}_{label(tune)}"
    table = cm.read_table(RUN / f"transient_{name}.txt",
                          ["v(xdut.tp)", "v(xdut.tn)", "i(vdd)", f"v({CORE}.vgb)", f"v({CORE}.tail)"])
    t, tp, tn = table["time"], table["v(xdut.tp)"], table["v(xdut.tn)"]
    window = (KICK_START + KICK_WIDTH + settle, min(stop, t[-1]))
    if not table[f"v({CORE}.vgb)"][0] > 0.5:
        raise cm.MeasureError(f"transient {name}: VGB at {table[f'v({CORE}.vgb)'][0]:.3f} V at t = 0, not enabled")
    if np.diff(t).max() > MAX_STEP * 1.001:
        raise cm.MeasureError(f"transient {name}: step of {np.diff(t).max():g} s over {MAX_STEP:g} s")
    cm.check_antiphase(t, tp, tn, *window)
    ripple = cm.ripple_pct(t, tp, tn, *window, min_cycles=CYCLES)
    if ripple > 5:
        raise cm.MeasureError(f"transient {name}: envelope ripple {ripple:.2f}% shows no settled oscillation")
    frequency = cm.settled_frequency(t, tp, tn, *window, min_cycles=CYCLES)
    amplitude = cm.amplitude(t, tp, tn, *window, min_cycles=CYCLES)
    supply = -cm.window_mean(t, table["i(vdd)"], *window)

    # Frequency drift from the first half of the window to the second
    middle = sum(window) / 2
    halves = [cm.settled_frequency(t, tp, tn, *half, min_cycles=CYCLES // 2 - 2)
              for half in ((window[0], middle), (middle, window[1]))]
    drift = 100 * (halves[1] - halves[0]) / frequency
    return frequency, amplitude, supply, drift


# FIGURES

def main():
    parameters, kicks, diagnostics = fit()
    (RUN / f"cavlo_vco_{CORNER}.mod").write_text(card(f"cavlo_vco_{CORNER}", parameters) + "\n")

    # The pair's term off leaves its small-signal capacitance at the drive frequency, and the
    # inductor's term off moves its loss beside the tank, as at 2.44 GHz, so Rp stays put.
    TERMS["pair"].update(c_pair=diagnostics["fit_pair_ss_ff"] * 1e-15, c_pair_slope=0.0, c_pair_curve=0.0,
                         c_pair_freq=0.0)
    reactance = 2 * np.pi * DRIVE_HZ * parameters["l"]
    TERMS["rs"]["g_loss"] = parameters["g_loss"] + parameters["rs"] / (parameters["rs"] ** 2 + reactance**2)
    variants = {f"no_{term}": changes for term, changes in TERMS.items()} if CORNER == "tt" else {}
    committed = committed_card()
    if committed.keys() != parameters.keys():
        raise cm.MeasureError(f"the committed card of {CORNER} has other parameters than the model; run make model_cards")
    variants["committed"] = committed
    model = model_frequencies(parameters, variants, (*ENDS, *SEARCH_TUNES))
    card_drift = max(abs(100 * (model["committed", code, tune][0] / model[CORNER, code, tune][0] - 1))
                     for code in CODES for tune in SEARCH_TUNES)

    # Transients, two ngspice runs at a time
    points = [(code, tune) for code in COMPARED for tune in ENDS]
    results = {}
    for pair in (points[0:2], points[2:4], points[4:6]):
        jobs = []
        for code, tune in pair:
            jobs.append((code, tune, *transient(code, tune, *kicks[code, tune])))
        for code, tune, job, stop in jobs:
            finish(job)
            results[code, tune] = measure_transient(code, tune, stop)

    errors = {}
    for code, tune in points:
        frequency = results[code, tune][0]
        modelled = 1e9 * model[CORNER, code, tune][0]
        errors[code, tune] = 100 * (modelled - frequency) / frequency
    worst = max(errors, key=lambda key: abs(errors[key]))
    overlap, pair, _ = band_overlap([model[CORNER, code, ENDS[0]][0] for code in CODES],
                                    [model[CORNER, code, ENDS[1]][0] for code in CODES])

    print(f"freq_error_pct = {abs(errors[worst]):.4f}")
    print(f"card_drift_pct = {card_drift:.5f}")
    print(f"band_overlap_pct = {overlap:.2f}")
    print(f"band_overlap_codes = {pair}")
    for (code, tune), error in errors.items():
        name = f"{code}_{label(tune)}"
        frequency, amplitude, supply, drift = results[code, tune]
        print(f"freq_error_{name}_pct = {error:.4f}")
        print(f"f_transistor_{name}_ghz = {1e-9 * frequency:.5f}")
        print(f"f_model_{name}_ghz = {model[CORNER, code, tune][0]:.5f}")
        print(f"amplitude_transistor_{name}_v = {amplitude:.4f}")
        print(f"amplitude_model_{name}_v = {model[CORNER, code, tune][1]:.4f}")
        print(f"idd_transistor_{name}_ma = {1e3 * supply:.4f}")
        print(f"f_drift_{name}_pct = {drift:.4f}")
    print(f"idd_model_ma = {model[CORNER, '011', 0.3][2]:.4f}")
    for term in [term for term in variants if term != "committed"]:
        worst_off = max(abs(100 * (1e9 * model[term, code, tune][0] - results[code, tune][0]) / results[code, tune][0])
                        for code, tune in points)
        print(f"freq_error_{term}_pct = {worst_off:.4f}")
    for name, value in diagnostics.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    cm.run("model", main)
