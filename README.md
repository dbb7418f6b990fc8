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
drives those pins.

```
                VDD (centre tap)
                     |
          +---- cavlo_inductor ----+
          |    2 x 3.125 nH, Q 12  |
         TP                        TN
          |                        |
  +-------+------- cavlo_core -----+--------------+
  |  cavlo_bank (fixed MIM, B2..B0, RF ground)     |
  |  cavlo_varactor (VTUNE, RF ground)             |
  |  cavlo_pair (dividers, res_high_po from VGB)   |
  |  cavlo_tail (IREF, EN, tail, VGB, NB)          |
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
figures of `signoff/cavlo.toml` come from the CI run of commit 326475e,
started at 2026-12-25 08:44 UTC on a clean clone, and the core's own row
from `signoff run signoff/cavlo_core.toml` in the same run. The model rows
come from the Verilog-A model fitted in that run, the band-select rows from
its RTL simulation and routed block. The phase noise is a Leeson estimate
from .noise at the operating point and a transient amplitude, not a
periodic noise analysis. The worst corner is named for each row. The CI runs
of commits caec9ab and 7962600, which sum the model's swing average over half
a cycle, skip the band-select model searches on logic that fails its own
testbench and tidy the rf_ground bench, printed the same figure for every row
of both configurations.

| Row | Limit | Worst figure | Corner | Margin | Source |
|---|---|---|---|---|---|
| Start-up, t90 after EN | 200 ns max | 101.6 ns | ss_hot | 98.4 ns | extracted core |
| Tank amplitude, differential peak | 0.35 V min | 0.632 V | ss_hot | 0.282 V | extracted core |
| Envelope ripple | 5% max | 0.14% | tt | 4.86% | extracted core |
| Tank amplitude, 8 mismatch samples | 0.35 V min | 0.737 V | tt sample 1 | 0.387 V | extracted core |
| VGB overshoot after a 20 uA step | 10% max | 0.88% | tt | 9.12% | extracted core |
| Lowest frequency, code 111 at 0.3 V | 2.400 GHz max | 2.3354 GHz | ss_cold | 65 MHz | extracted core |
| Highest frequency, code 000 at 1.5 V | 2.4835 GHz min | 2.608 GHz | ff_hot | 125 MHz | extracted core |
| Phase noise at 1 MHz, estimate | -108 dBc/Hz max | -117.29 dBc/Hz | ss_hot | 9.29 dB | extracted core |
| Phase noise stretch, estimate | -114 dBc/Hz max | -117.29 dBc/Hz | ss_hot | 3.29 dB | extracted core |
| Power at 1.8 V, 27 C | 2.9 mW max | 2.474 mW | tt | 0.426 mW | extracted core |
| Power, 8 mismatch samples (project row) | 2.9 mW max | 2.546 mW | tt sample 7 | 0.354 mW | extracted core |
| Whole circuit at code 011, 0.9 V | 2.400 to 2.4835 GHz | 2.4520 GHz | tt | 31 MHz | extracted core |
| Buffer output at the divider, differential peak | 0.2 V min | 0.471 V | ss_hot | 0.271 V | extracted core |
| Buffer output, 8 mismatch samples | 0.2 V min | 0.530 V | tt sample 1 | 0.330 V | extracted core |
| Divider load tail V_DS (project row) | 0.2 V min | 0.328 V | ss_cold | 0.128 V | extracted core |
| Core alone with the inductor, tank amplitude | 0.35 V min | 0.595 V | ss_hot | 0.245 V | extracted core |
| Band overlap, share of a band step | 20% min | 69.44% (codes 011, 100) | ff_hot | 49.44% | model fitted on the extracted core |
| Model frequency against transistors | 0.25% max | 0.2245% | tt | 0.0255% | model and extracted core |
| Committed model card against the fit (project row) | 0.01% max | below 0.00001% | every corner | 0.01% | model |
| Band-select bench, channels missed | 0 max | 0 | tt, every corner's card | 0 | RTL with the model |
| Band-select reset, unknown outputs | 0 max | 0 | tt | 0 | RTL and synthesised netlist |
| Band-select routing violations | 0 max | 0 | tt | 0 | routed block |
| Band-select timing derate | 5% min | 5% | tt | 0 | routed block |
| Band-select setup slack | 0 ns min | 3.3844 ns | slow | 3.3844 ns | routed block |
| Band-select hold slack | 0 ns min | 0.0946 ns | fast | 0.0946 ns | routed block |
| Core area, bounding box (stretch) | none | 21200 um2 | | | drawn layout |

The model agreement row closed after the core got its RF ground and the
model's pair term took the buffer's input capacitance over the swing (see
the design failure notes). The model now runs low at every compared point,
by 0.04 to 0.22%, and its margin is the smallest of the transistor and model rows.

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
each supply spine. `make layout_plot` renders the plot from the GDS.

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
simulates. The main, sign-off and review targets run it first. `make
signoff` runs the whole sign-off. `make -j4 review` runs the design review
cases one bench at one corner at a time, `make -j5 crossings` runs the
crossing corners, `make pushing` runs the supply pushing and Kvco bench at
every corner, and `make rf_ground` drives the whole tank with ideal and
1 kohm control sources at ff_hot and ss_cold. `make model_cards` fits the
model at every corner and writes the cards in model/fit/ that the
band-select bench reads, `make model_sweep` tabulates f and Kvco against
VTUNE from those cards, `make datasheet` remakes the datasheet's own runs and
plots, and `make bandsel` runs the two band-select benches alone. None of
these is part of CI. The band-select bench reads the committed cards, so
`make model_cards` must be run again after any change to the circuit or the
layout, and the project row card_drift fails until it is. CI runs `.ci/run`,
which calls `make test` and then `signoff run` on each configuration in
`signoff/`, and prints its wall time and CPU minutes.
From a clean clone of commit 7962600 with an empty HOME, the whole of
`.ci/run` took 776 s of wall time and 61.4 CPU minutes on 8 cores, with the
four planted faults included, and ended with `SIGNOFF PASS` for both
configurations. The pending list is empty. The run of caec9ab took 810 s and
64.0 CPU minutes, and there the machine's own CPU counter agreed with the
printed figure within 0.3 minutes. Two earlier runs of
nearly the same code printed 74.0 (326475e) and 81.1 CPU minutes (1f9a126),
the second with nothing else running, so the figure moves by several
minutes from run to run on this machine. The band-select bench with its
model searches takes about 11 CPU minutes, the model bench about 2.5 a
corner, and the tt runs of the whole and start-up benches with their
mismatch samples about 13 together.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One hand-written SPICE subcircuit for each block, and the top level `cavlo` |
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
| doc/ | Datasheet, design review, merged extraction, crossing corners, supply pushing, model sweep, design failure notes and the plots |
