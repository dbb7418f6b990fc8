# Cavlo

Cavlo is a low-power 2.4 GHz LC VCO hard block for the radio of a wireless
sensor-node chip on SKY130. An NMOS pair is cross-coupled through capacitive
dividers, so its gates sit on their own bias (VGB) below the drains and the
pair stays out of triode while the tank swings. The tank is a lumped 6.25 nH
differential inductor with a Q of 12, MIM capacitors, a three-bit switched MIM
bank and inversion-mode varactors. A cascoded NMOS mirror sets the 1 mA tail
from a 20 uA reference, and a differential source follower drives the first
stage of the synthesizer's divider.

```
                VDD (centre tap)
                     |
          +---- cavlo_inductor ----+
          |    2 x 3.125 nH, Q 12  |
         TP                        TN
          |                        |
  +-------+------- cavlo_core -----+--------------+
  |  cavlo_bank (fixed MIM, B2..B0)                |
  |  cavlo_varactor (VTUNE)                        |
  |  cavlo_pair (dividers, res_high_po from VGB)   |
  |  cavlo_tail (IREF, EN, tail, VGB, NB)          |
  +-------+------------------------+------+-------+
          |                        |      | NB
          +------ cavlo_buffer ----+------+
                |            |
              OUTP          OUTN  -> divider input pair (testbench load)
```

## Results

Every figure below comes from one run of `signoff run signoff/cavlo.toml` on
the schematic netlists, with estimated wire loads inside each block. The core
is not drawn yet, so no figure comes from an extracted layout. The phase
noise is a Leeson estimate from .noise at the operating point and a
transient amplitude, not a periodic noise analysis. The worst corner is
named for each row.

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| Start-up, t90 after EN | 200 ns max | 46.1 ns | ss_hot | 154 ns |
| Tank amplitude, differential peak | 0.35 V min | 0.570 V | ss_hot | 0.220 V |
| Envelope ripple | 5% max | 0.08% | ss_cold | 4.9% |
| Tank amplitude, 8 mismatch samples | 0.35 V min | 0.610 V | tt sample 5 | 0.260 V |
| Lowest frequency, code 111 at 0.3 V | 2.400 GHz max | 2.326 GHz | ss_cold | 74 MHz |
| Highest frequency, code 000 at 1.5 V | 2.4835 GHz min | 2.606 GHz | ff_hot | 122 MHz |
| Phase noise at 1 MHz, estimate | -108 dBc/Hz max | -116.2 dBc/Hz | ff_hot | 8.2 dB |
| Phase noise stretch, estimate | -114 dBc/Hz max | -116.2 dBc/Hz | ff_hot | 2.2 dB |
| Power at 1.8 V, 27 C | 2.9 mW max | 2.756 mW | tt | 0.144 mW |
| Whole circuit at code 011, 0.9 V | 2.400 to 2.4835 GHz | 2.4401 GHz | tt | 40 MHz |
| Buffer output at the divider, differential peak | 0.2 V min | 0.515 V | ss_hot | 0.315 V |
| Buffer output, 8 mismatch samples | 0.2 V min | 0.523 V | tt sample 1 | 0.323 V |
| Divider load tail V_DS (project row) | 0.2 V min | 0.351 V | ss_cold | 0.151 V |

The band overlap and model agreement rows wait for the Verilog-A model, and
the band-select rows wait for the logic. They stand in `signoff/pending`
with every other part not built yet.

## Set-up and use

The project needs the machine's ngspice, the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that
everything failing is on the pending list.

On a fresh machine these two commands do all the set-up:

```
make main    # installs the Python packages, then runs the whole circuit at typical
make test    # installs the Python packages, then runs the measurement tests
```

`make signoff` runs the whole sign-off, and `make review` runs the design
review cases one bench at one corner at a time. CI runs `.ci/run`, which
calls `make test` and then `signoff run` on each configuration in `signoff/`.
From a clean clone with an empty HOME, three runs of the whole of `.ci/run`
took 128 s, 86 s and 121 s of wall time on 8 cores, with the planted fault included.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One hand-written SPICE subcircuit for each block, and the top level `cavlo` |
| benches/ | ngspice decks, their post-processing scripts, the phase-noise command bench and the divider input pair used as a load |
| cavlo_measure/ | Python measurements (frequency, envelope, t90, tank resonance, Leeson estimate, figure of merit) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurements, and the planted fault in tests/faults/ |
| doc/ | Design review table and design failure notes |
