# Cavlo

Cavlo is a low-power 2.4 GHz LC VCO hard block for the radio of a wireless
sensor-node chip on SKY130. An NMOS pair is cross-coupled through capacitive
dividers, so its gates sit on their own bias (VGB) below the drains and the
pair stays out of triode while the tank swings. The tank is a lumped 6.25 nH
differential inductor with a Q of 12, MIM capacitors, a three-bit switched MIM
bank and inversion-mode varactors. A cascoded NMOS mirror sets the 1 mA tail
from a 20 uA reference, and a differential source follower drives the first
stage of the synthesizer's divider. MIM plates inside the core hold VTUNE
and the band bits at RF ground, so the frequency does not depend on what
drives those pins. The terminals of an off bank slice are clamped from
below instead of pulled to VDD, so its switch stays under the 1.98 V rating
of the 1.8 V devices, and a slice that turns off settles within 100 ns.

```
                VDD (centre tap)
                     |
          +---- cavlo_inductor ----+
          |    2 x 3.125 nH, Q 12  |
         TP                        TN
          |                        |
  +-------+------- cavlo_core -----+--------------+
  |  cavlo_bank (fixed MIM, B2..B0, off clamps)    |
  |  cavlo_varactor (VTUNE, RF ground)             |
  |  cavlo_pair (dividers, res_high_po from VGB)   |
  |  cavlo_tail (IREF, EN, tail, VGB, NB, VCLAMP)  |
  +-------+------------------------+------+-------+
          |                        |      | NB
          +------ cavlo_buffer ----+------+
                |            |
              OUTP          OUTN  -> divider input pair (testbench load)
```

## Results

The core (pair, dividers, varactors, bank, tail and the RF ground of VTUNE
and the bits) is drawn in Magic by `layout/cavlo_core.tcl`. Every transistor
row below simulates it as extracted from that layout, with wiring
capacitance and no wire resistance, and with each group of identical
parallel fingers merged into one device (see the note on the merged
extraction). The buffer and the lumped inductor stay schematic netlists. The
figures of `signoff/cavlo.toml` come from the CI run of commit a8004ec,
started at 2026-12-25 13:15 UTC on a clean clone, and the core's own row
from `signoff run signoff/cavlo_core.toml` in the same run. The model rows
come from the Verilog-A model fitted in that run, the band-select rows from
its RTL simulation and routed block. The phase noise is a Leeson estimate
from .noise at the operating point and a transient amplitude, not a
periodic noise analysis. The worst corner is named for each row. The CI run
of commit 8cda0fd, started at 2026-12-25 18:42 UTC on a clean clone, gave
every figure of the table again to the digits shown, since the core's
netlist is unchanged by the amplitude loop cell.

| Row | Limit | Worst figure | Corner | Margin | Source |
|---|---|---|---|---|---|
| Start-up, t90 after EN | 200 ns max | 107.4 ns | ss_hot | 92.6 ns | extracted core |
| Tank amplitude, differential peak | 0.35 V min | 0.634 V | ss_hot | 0.284 V | extracted core |
| Envelope ripple | 5% max | 0.19% | ff_hot | 4.81% | extracted core |
| Tank amplitude, 8 mismatch samples | 0.35 V min | 0.721 V | tt sample 7 | 0.371 V | extracted core |
| VGB overshoot after a 20 uA step | 10% max | 3.01% | tt | 6.99% | extracted core |
| Lowest frequency, code 111 at 0.3 V | 2.400 GHz max | 2.3352 GHz | ss_cold | 65 MHz | extracted core |
| Highest frequency, code 000 at 1.5 V | 2.4835 GHz min | 2.617 GHz | ff_hot | 134 MHz | extracted core |
| Phase noise at 1 MHz, estimate | -108 dBc/Hz max | -117.41 dBc/Hz | ff_hot | 9.41 dB | extracted core |
| Phase noise stretch, estimate | -114 dBc/Hz max | -117.41 dBc/Hz | ff_hot | 3.41 dB | extracted core |
| Power at 1.8 V, 27 C | 2.9 mW max | 2.477 mW | tt | 0.423 mW | extracted core |
| Power, 8 mismatch samples (project row) | 2.9 mW max | 2.644 mW | tt sample 2 | 0.256 mW | extracted core |
| Whole circuit at code 011, 0.9 V | 2.400 to 2.4835 GHz | 2.4544 GHz | tt | 29 MHz | extracted core |
| Buffer output at the divider, differential peak | 0.2 V min | 0.476 V | ss_hot | 0.276 V | extracted core |
| Buffer output, 8 mismatch samples | 0.2 V min | 0.496 V | tt sample 7 | 0.296 V | extracted core |
| Divider load tail V_DS (project row) | 0.2 V min | 0.329 V | ss_cold | 0.129 V | extracted core |
| Off MSB bank switch, gate to terminal, settled (project row) | 1.98 V max | 1.864 V | ff_hot | 0.116 V | extracted core |
| Off MSB bank switch terminal, lowest in start-up (project row) | 0 V min | 0.014 V | ss_hot | 0.014 V | extracted core |
| Frequency error 500 to 600 ns after a band change (project row) | 0.5 MHz max | 0.0012 MHz | ss_cold | 0.499 MHz | extracted core |
| Core alone with the inductor, tank amplitude | 0.35 V min | 0.597 V | ss_hot | 0.247 V | extracted core |
| Band overlap, share of a band step | 20% min | 78.06% | ff_hot | 58.06% | model fitted on the extracted core |
| Model frequency against transistors | 0.25% max | 0.225% | tt | 0.025% | model and extracted core |
| Committed model card against the fit (project row) | 0.01% max | 0 | every corner | 0.01% | model |
| Band-select bench, channels missed | 0 max | 0 | tt, every corner's card | 0 | RTL with the model |
| Band-select reset, unknown outputs | 0 max | 0 | tt | 0 | RTL and synthesised netlist |
| Band-select routing violations | 0 max | 0 | tt | 0 | routed block |
| Band-select timing derate | 5% min | 5% | tt | 0 | routed block |
| Band-select setup slack | 0 ns min | 3.2648 ns | slow | 3.2648 ns | routed block |
| Band-select hold slack | 0 ns min | 0.158 ns | fast | 0.158 ns | routed block |
| Core area, bounding box (stretch) | none | 21200 um2 | | | drawn layout |

The model runs low at most compared points, by up to 0.225%, and its margin
is the smallest of the transistor and model rows. The off bank switch's
peak and its terminal's lowest voltage are read in the start-up bench's code
000 run, and the band-switch bench steps the code from 111 and from 100 to
011 at VTUNE 0.4 V. With the pfet pull-ups that the bank had before, the
switch saw 2.18 V at tt and the band-switch error was 1.94 MHz at ss_cold.

The schematic alone does not meet the typical function row, because the
fixed capacitors are cut for the wiring of the drawn core. It ran at
2.622 GHz at tt on commit b57b29c (`signoff sim signoff/cavlo.toml whole
--corner tt --samples 0 --schematic`), above the 2.4835 GHz limit, and was
not rerun since. The band-select rows are set at tt alone, because the logic
has no process corner. Its bench searches every channel against the model
card of each corner, and the flow times a slow and a fast corner of its own.
The datasheet is `doc/datasheet.rst`. The merged extraction is compared with
the per-finger one in `doc/extraction.rst`, supply pushing and Kvco are
recorded in `doc/pushing.rst`, the model's tuning and Kvco at every code in
`doc/model_sweep.rst`, the crossing corners in `doc/crossings.rst` and the
design review runs in `doc/design_review.rst`. The pushing, model sweep and
crossing notes were made before the RF ground and have not been rerun.

## Amplitude loop

The amplitude loop, `cavlo_level`, is designed and drawn as a cell of its own
(82.5 x 46.8 um) and is not yet placed in the core, so every figure above is
still that of the fixed 1 mA tail. A peak detector and a replica follower
compare the tank swing with a target across a res_high_po, and the loop
lowers the tail by stealing current from a copy of the reference diode that
drives the tail mirror's gate TG. It starts at the full 1 mA and settles
fast; once the error has stayed inside a dead band for about 400 ns it holds
TG on the mirror's gate, and two comparators reopen the fast loop whenever
the error leaves the band again. `signoff/cavlo_level.toml` signs off the
drawn cell (DRC, LVS and the swing at which its detector balances when driven
alone, 0.426 to 0.562 V over the corners against 0.42 to 0.58 V on the
extracted cell in the CI run of 8cda0fd), and `make
loop` runs the whole circuit with the loop in place from the leaves'
schematics. In its run of 2026-12-25 18:18 UTC the held swing stays between
0.43 and 0.59 V over the four corners and settings, every settled oxide peak
stays under 1.98 V (1.961 V at worst), and the supply at tt and the 2.44 GHz
setting falls from 1.376 to 0.868 mA. The loop settles too late at ss_cold
and its held TG drifts in transients, so it stays out of the core for now. The
design, its runs and its open items are in `doc/level.rst`.

## Drawn core

![Drawn core](doc/cavlo_core_layout.png)

The core measures 162 x 131 um (21200 um2, bounding box). The tank trunks
TP and TN run down both sides of the axis from the top, past the two fixed
MIMs, which are placed anti-parallel, the three bank slices, each symmetric
about its switch, and the varactors. The divider capacitors, gate resistors
and pair follow, with the pair as a common-centroid ABBA quad and dummies
between the dividers. Below them lie the two rows of the tail cascode and
the tail mirror, whose 100 unit fingers have the reference fingers in the
middle and dummies at the ends, and at the bottom the enable, bias and VGB
amplifier with its Miller capacitor. The plates that hold B2 to B0 at RF
ground stand in a column on each side between the bank and the VSS spine,
each on its own gate line, and the six plates of VTUNE in a column outside
each supply spine. Each bank row holds its off-state clamp on both sides of
the switch, and VCLAMP and REFGATE rise to the rows beside the supply
spines. `make layout_plot` renders the plot from the GDS.

## Set-up and use

The project needs the machine's ngspice (with its d_cosim bridge to Icarus
Verilog), Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that
everything failing is on the pending list.

On a fresh machine these two commands do all the set-up:

```
make main    # installs the Python packages, then runs the whole circuit at typical
make test    # installs the Python packages, then runs the measurement tests
```

`make layout` draws the core into `build/layout/cavlo_core.gds`, extracts it
with Magic and merges its parallel fingers into
`build/layout/cavlo_core_merged.spice`, the netlist that the sign-off
simulates, and does the same for the amplitude loop cell `cavlo_level`. The main, sign-off and review targets run it first. `make
signoff` runs the whole sign-off. `make -j4 review` runs the design review
cases one bench at one corner at a time, `make -j5 crossings` runs the
crossing corners, `make pushing` runs the supply pushing and Kvco bench at
every corner, `make rf_ground` drives the whole tank with ideal and
1 kohm control sources at ff_hot and ss_cold, and `make band_switch` runs
the band-switch bench at its two corners. `make loop` runs the whole circuit
with the amplitude loop in place at four settings and the four corners.
`make model_cards` fits the
model at every corner and writes the cards in model/fit/ that the
band-select bench reads, `make model_sweep` tabulates f and Kvco against
VTUNE from those cards, `make datasheet` remakes the datasheet's own runs and
plots, and `make bandsel` runs the two band-select benches alone. None of
these is part of CI. The band-select bench reads the committed cards, so
`make model_cards` must be run again after any change to the circuit or the
layout, and the project row card_drift fails until it is. CI runs `.ci/run`,
which calls `make test` and then `signoff run` on each configuration in
`signoff/`, and prints its wall time and CPU minutes.
From a clean clone of commit 8cda0fd with an empty HOME, the whole of
`.ci/run` took 602 s of wall time and 44.1 CPU minutes on 8 cores, with the
four planted faults included, and ended with `SIGNOFF PASS` for all three
configurations (the whole circuit, the drawn core and the amplitude loop
cell). On the same machine a clean clone of 5a8a9f0, before the loop cell,
took 519 s and 40.0 CPU minutes. The level cell's configuration took about 47 s of
wall time in the run of 8cda0fd, 41 s of it the level bench at four corners.
The pending list holds the parts of the amplitude loop not yet built. From a
clean clone of commit a8004ec the whole of `.ci/run` took 983 s of wall time
and 89.5 CPU minutes on another machine. The run of afe7728, with the
model's bank runs at 1 ps for 60 ns of settling, took 102.0 CPU minutes, and
the figure moves by several minutes from run to run on this machine. Against
commit 7962600 (61.4 CPU minutes), the band-switch bench adds about 6 CPU
minutes, the model's three bank runs about 0.6 minutes a corner (34 s of wall
time at tt in the run of a8004ec) and as much again in the varactor fault's
reruns, and every transient of the whole circuit runs slower, because the
bank's clamps take the merged core from 54 to 80 devices. The band-select
bench with its model searches takes about 11 CPU minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One hand-written SPICE subcircuit for each block, the amplitude loop `cavlo_level`, and the top level `cavlo` |
| benches/ | ngspice decks, their post-processing scripts, the phase-noise command bench and the divider input pair used as a load |
| cavlo_measure/ | Python measurements (frequency, envelope, t90, tank resonance, Leeson estimate, figure of merit) |
| signoff/ | The sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| tests/ | Tests of the measurements with their inputs in tests/cases/, the band-select testbenches in tests/bandsel/, and the planted faults in tests/faults/ |
| layout/ | The Magic scripts that draw and extract the core, the script that merges its parallel fingers, and the script that renders its plot |
| model/ | The Verilog-A model and its fitted cards for each corner (model/fit/, generated by `make model_cards`) |
| rtl/ | The band-select logic |
| flow/ | The OpenROAD flow set-up of the band-select logic |
| datasheet/ | The datasheet's configuration, its tuning, peak-voltage and input-capacitance decks, and the script that makes its plots |
| crossings/ | The crossing corners' configuration and the script that tabulates their runs |
| loop/ | The configuration that runs the whole circuit with the amplitude loop in place, outside CI |
| doc/ | Datasheet, design review, merged extraction, crossing corners, supply pushing, model sweep, design failure notes and the plots |
