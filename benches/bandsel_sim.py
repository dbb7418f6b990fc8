import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/bandsel_sim"))
VCO = "tests/bandsel/vco.sv"
LOGIC = "rtl/cavlo_bandsel.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
CHANNELS_MHZ = range(2402, 2481, 2)
SEARCH_TUNE_V = 0.4
TOP_TUNE_V = 1.4
SEARCH_US = 100.0  # three windows of 1024 reference cycles and their settling


class BenchError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, cwd=RUN, capture_output=True, text=True)
    (RUN / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {RUN / log}")
    return result.stdout


# ICARUS TESTBENCHES
def icarus(testbench, design=(str(ROOT / LOGIC),), options=("-Wall",), name=None):
    name = name or testbench
    run(["iverilog", "-g2012", *options, "-Wno-timescale", "-o", f"{name}.vvp",
         str(ROOT / VCO), str(ROOT / f"tests/bandsel/{testbench}.sv"), *design],
        f"{name}_compile.log")
    return name, run(["vvp", "-n", f"{name}.vvp"], f"{name}.log")


def count(output, figure):
    name, text = output
    found = re.findall(rf"^{figure} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed no {figure}, see {RUN / name}.log")
    return int(found[0])


# The reset test runs on a netlist of the kit's cells too, because the cell
# models pass on unknowns that an RTL if statement hides.
def netlist_reset():
    liberty = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    run(["yosys", "-q", "-l", "synthesis.log", "-p",
         f"read_slang {ROOT / LOGIC} --top cavlo_bandsel; synth -top cavlo_bandsel -flatten; "
         f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; write_verilog -noattr netlist.v"],
        "synthesis_run.log")
    models = [str(CELLS / "verilog/primitives.v"), str(CELLS / "verilog/sky130_fd_sc_hd.v")]
    output = icarus("reset_tb", design=("netlist.v", *models),
                    options=("-DFUNCTIONAL", "-DUNIT_DELAY="), name="reset_netlist")
    return count(output, "unknown_outputs")


# MODEL DECKS
def spice(name, lines):
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    output = run(["ngspice", "-b", deck.name], f"{name}.log")
    if re.search(r"^\s*Error|error:", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error, see {RUN / name}.log")
    return output


def card(corner):
    path = ROOT / f"model/fit/{corner}.mod"
    if not path.is_file():
        raise BenchError(f"missing model card {path.relative_to(ROOT)}")
    return path


def tuning(corner, vdd):
    output = spice(f"tuning_{corner}", [
        f"* Cavlo VCO model tuning ends, {corner}",
        f".include {card(corner)}",
        f"vtune vtune 0 {SEARCH_TUNE_V}",
        "vb2 b2 0 0",
        "vb1 b1 0 0",
        "vb0 b0 0 0",
        f"Nvco vtune b2 b1 b0 div freq amp idd 0 cavlo_vco_{corner}",
        ".control",
        "set num_threads=1",
        "pre_osdi cavlo_vco.osdi",
        *[line
          for tune in (SEARCH_TUNE_V, TOP_TUNE_V)
          for code in range(8)
          for line in (
              f"alter vtune dc = {tune}",
              f"alter vb2 dc = {vdd * (code >> 2 & 1)}",
              f"alter vb1 dc = {vdd * (code >> 1 & 1)}",
              f"alter vb0 dc = {vdd * (code & 1)}",
              "op",
              f"echo tuning {code} {tune} $&v(freq)")],
        ".endc",
    ])
    frequencies = {(int(code), float(tune)): float(ghz)
                   for code, tune, ghz in re.findall(r"^tuning (\d) ([0-9.]+) (\S+)$", output, re.MULTILINE)}
    if len(frequencies) != 16:
        raise BenchError(f"tuning at {corner} printed {len(frequencies)} of 16 points")
    return frequencies


# The transient's step is held under half a divided period (5.7 ns at 88 MHz),
# so every half cycle of the model's divided output lands on a point.
def searches(corner, vdd):
    stop_us = SEARCH_US * len(CHANNELS_MHZ) + 10
    output = spice(f"search_{corner}", [
        f"* Cavlo band search against the VCO model, {corner}",
        f".include {card(corner)}",
        f"vsearch tune 0 {SEARCH_TUNE_V}",
        "rtune tune vtune 1k",
        f"Nvco vtune b2 b1 b0 div freq amp idd 0 cavlo_vco_{corner}",
        "adiv [div] [div_digital] divided_in",
        f".model divided_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
        "asearch [div_digital] [finished b2_digital b1_digital b0_digital] search",
        '.model search d_cosim simulation="ivlng" sim_args=["cosim.vvp"]',
        "aband [b2_digital b1_digital b0_digital] [b2 b1 b0] band_out",
        f".model band_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        ".control",
        "set num_threads=1",
        "pre_osdi cavlo_vco.osdi",
        "save freq",
        f"tran 3n {stop_us:g}u 0 3n",
        ".endc",
    ])
    picked = {int(channel): int(code) for channel, code in re.findall(r"channel (\d+) code (\d)", output)}
    failed = {int(channel): int(code) for channel, code in re.findall(r"channel (\d+) fail on code (\d)", output)}
    return picked, failed


def check_corner(corner, vdd):
    frequencies = tuning(corner, vdd)
    picked, failed = searches(corner, vdd)
    failures = 0
    lines = []
    for channel in CHANNELS_MHZ:
        code = picked.get(channel)
        if channel in failed:
            failures += 1
            lines.append(f"{channel} MHz: search ended with fail on code {failed[channel]}")
            continue
        if code is None:
            failures += 1
            lines.append(f"{channel} MHz: no search result")
            continue
        low = frequencies[(code, SEARCH_TUNE_V)]
        high = frequencies[(code, TOP_TUNE_V)]
        reached = low <= channel / 1000 <= high
        failures += not reached
        lines.append(f"{channel} MHz: code {code}, {low:.4f} to {high:.4f} GHz{'' if reached else ', MISSED'}")
    (RUN / f"channels_{corner}.txt").write_text("\n".join(lines) + "\n")
    return failures


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    try:
        search = icarus("search_tb")
        failures = count(search, "failures")
        listed_misses = count(search, "listed_misses")
        unknown_outputs = count(icarus("reset_tb"), "unknown_outputs") + netlist_reset()

        # BAND SEARCH AGAINST THE MODEL
        # Logic that fails its own search testbench already fails the row, so the model
        # searches, which take nearly all of the bench's CPU, run only on logic that passes.
        if failures:
            print(f"bandsel_sim: model searches not run, the search testbench has {failures} failures",
                  file=sys.stderr)
        else:
            corners = tomllib.loads((ROOT / "signoff/cavlo.limits.toml").read_text())["corner"]
            run(["openvaf", str(ROOT / "model/cavlo_vco.va"), "-o", "cavlo_vco.osdi"], "openvaf.log")
            run(["iverilog", "-g2012", "-o", "cosim.vvp", str(ROOT / "tests/bandsel/cosim_top.sv"), str(ROOT / LOGIC)],
                "cosim_compile.log")
            with ThreadPoolExecutor(max_workers=2) as pool:
                failures += sum(pool.map(lambda corner: check_corner(corner["name"], corner["vdd"]), corners))
    except BenchError as error:
        sys.exit(f"bandsel_sim: {error}")

    # A listed miss is a faulty clock that the logic's checks cannot tell from a
    # working one. It is printed with its case and does not count in failures.
    for line in re.findall(r"^(.+): listed miss, (.+)$", search[1], re.MULTILINE):
        print(f"listed miss: {line[0]} ({line[1]})")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed_misses}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
