Cavlo datasheet
===============

Cavlo is a low-power 2.4 GHz LC VCO hard block on SKY130 for the radio of a
wireless sensor-node chip. An NMOS pair is cross-coupled through capacitive
dividers, so its gates sit on their own bias (VGB) below the drains and the
pair stays out of triode while the tank swings. The tank is a lumped 6.25 nH
differential inductor with a Q of 12, fixed MIM capacitors, a three-bit
switched MIM bank and inversion-mode varactors. A cascoded NMOS mirror sets
the 1 mA tail from a 20 uA reference, and a differential source follower
drives the first stage of the synthesizer's divider.

MIM plates from VTUNE and from each band bit to VSS hold those pins at RF
ground inside the core. The varactors and the bank switches inject a 2f
common-mode current into the pins, and without the plates the frequency
followed the impedance of whatever drove them. VTUNE has 5.9 pF, and B2, B1
and B0 have 1.26, 0.70 and 1.15 pF.

The core (pair, dividers, varactors, bank, tail and the RF ground plates) is
drawn in Magic. The buffer and the inductor are schematic netlists, and the
inductor is a lumped model outside the drawn core.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - Port
     - Direction
     - Range
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Core, buffer and bias. The inductor's centre tap is on VDD.
   * - VSS
     - ground
     - 0 V
     - Substrate and sources
   * - EN
     - input
     - 0 or VDD
     - High enables the tail, the bias and the buffer
   * - IREF
     - input
     - 20 uA
     - Reference current, sourced from VDD by the chip and sunk by the IP
   * - VTUNE
     - input
     - 0.3 to 1.5 V
     - Loop-filter voltage. A higher VTUNE gives a higher frequency. Input
       capacitance 5.58 to 7.46 pF.
   * - B2 B1 B0
     - input
     - 0 or VDD
     - Band code, B2 is the MSB. A higher code adds capacitance and lowers
       the frequency. The bank draws no static current. Input capacitance
       1.35 to 1.66 pF on B2, 0.76 to 0.93 pF on B1 and 1.14 to 1.42 pF on
       B0.
   * - OUTP OUTN
     - output
     -
     - Source-follower outputs to the divider input pair

The input capacitances are the range over the four corners of the inputs
runs of the datasheet configuration (see Plots), taken at 1 MHz at the enabled
operating point on the extracted core. VTUNE's is the 5.9 pF plate plus the
varactors seen from their source and drain, read at 0.3 and 1.5 V on code
011. It is 6.27 to 6.72 pF at tt, 5.58 to 6.04 pF at ss_cold and 7.01 to
7.46 pF at ss_hot and ff_hot, so the spread over the corners comes mostly
from the MIM corner. A bit's is its plate plus the gates of its bank switch
and of that switch's pull-ups and dummies, read with the bit high on code 111
at 0.9 V.

Operating conditions
--------------------

The block is specified from 1.62 to 1.98 V and from -20 to 85 C, and judged
at four corners. Each corner ties the process to one supply and temperature,
and the MIM and poly corners to the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - low
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - high

Six crossing corners, which pull supply, temperature and the passive corners
apart from the process, are covered in the note on crossing corners.

Every testbench drives EN, B2 to B0 and VTUNE through 1 kohm with 100 ps
edges, and feeds IREF from a current source with 1 Mohm and 1 pF beside it.
The outputs drive the divider input pair, which is a testbench load: two
nfet_01v8 with res_high_po loads and an nfet tail, coupled through MIM
capacitors with their own gate bias and fed from a supply of their own. Its
power is not counted in the IP's power.

Use
---

- EN is taken high with IREF flowing. The tank reaches 90% of its settled
  amplitude within the specification's 200 ns of the EN edge at every corner
  (see Start-up).
- The band code and VTUNE set the frequency. In the phase-noise bench of the
  CI run of commit 326475e, on the extracted core, the tank .ac finds
  2.44 GHz on a middle code, 011 at tt, 100 at ss_cold and 010 at ss_hot and
  ff_hot (see Phase noise for the VTUNE of each).
- The varactor gates sit on the tank nodes, whose DC level is VDD, so each
  varactor is biased by VDD minus VTUNE. A step on VDD therefore moves the
  frequency much as a step of VTUNE in the opposite direction does (see
  Kvco and supply pushing).
- VTUNE and B2 to B0 are held at RF ground inside the core, so the frequency
  hardly depends on the impedance of their drivers. The loop filter sees
  VTUNE's input capacitance in parallel with its own, about 6.3 to 6.7 pF at
  tt and 5.6 to 7.5 pF over the four corners (see Ports).

The synthesizer picks the band code with a band-select search. VTUNE is held
at 0.4 V during the search, and a binary search over the three bits picks the
highest-frequency code whose frequency there does not exceed the target.
The frequency falls with the code and adjacent bands overlap, so the picked
band is meant to reach every channel from 2.400 to 2.4835 GHz with VTUNE
inside 0.4 to 1.4 V, which leaves 0.1 V at each end for drift after lock.
The logic that runs this search is cavlo_bandsel (see Band select).

Results
-------

The table gives every row of the specification at each corner. Unless the
Source column says otherwise, each figure is from the CI run of commit
326475e (``signoff run signoff/cavlo.toml``). Every transistor row of that run
simulates the core as Magic extracted it from its layout, with wiring
capacitance and no wire resistance, and with each group of identical parallel
fingers merged into one device (see the note on the merged extraction). The
buffer and the inductor are schematic netlists. The sign-off table labels
these rows as met on the schematic, but the cavlo_core netlist in the run's
cell files is the merged extraction. Blank cells belong to rows that the
specification sets at tt alone. Mismatch rows give the range over 8
fixed-seed samples at tt. The plots in this note are made from the same run
(see Plots).

.. list-table::
   :header-rows: 1
   :widths: 24 12 11 11 11 11 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Start-up, t90 after EN (ns)
     - 200 max
     - 79.333
     - 94.24
     - 101.6
     - 66.938
     - CI, extracted core
   * - Tank amplitude, differential peak (V)
     - 0.35 min
     - 0.75491
     - 0.81783
     - 0.63231
     - 0.65738
     - CI, extracted core
   * - Envelope ripple after settling (%)
     - 5 max
     - 0.14236
     - 0.080725
     - 0.081276
     - 0.047064
     - CI, extracted core
   * - Tank amplitude under mismatch (V)
     - 0.35 min
     - 0.73655 to 0.7868
     -
     -
     -
     - CI, extracted core
   * - VGB overshoot after a 20 uA load step (%)
     - 10 max
     - 0.88
     - 0.35
     - 0.08
     - 0.05
     - CI, extracted core
   * - Lowest frequency, code 111 at 0.3 V (GHz)
     - 2.400 max
     - 2.24404
     - 2.33541
     - 2.14502
     - 2.15497
     - CI, extracted core
   * - Highest frequency, code 000 at 1.5 V (GHz)
     - 2.4835 min
     - 2.71103
     - 2.80618
     - 2.61617
     - 2.60796
     - CI, extracted core
   * - Phase noise at 1 MHz from 2.44 GHz, Leeson estimate (dBc/Hz)
     - -108 max, stretch -114 max
     - -118.08
     - -118.26
     - -117.29
     - -117.32
     - CI, extracted core, estimate
   * - Power at 1.8 V, 27 C (mW)
     - 2.9 max
     - 2.474
     -
     -
     -
     - CI, extracted core
   * - Power under mismatch (mW)
     - 2.9 max
     - 2.4234 to 2.5463
     -
     -
     -
     - CI, extracted core
   * - Whole circuit at code 011 and 0.9 V (GHz)
     - 2.400 to 2.4835
     - 2.45202
     -
     -
     -
     - CI, extracted core
   * - Buffer output at the divider, differential peak (V)
     - 0.2 min
     - 0.5387
     - 0.5181
     - 0.4712
     - 0.5337
     - CI, extracted core
   * - Buffer output under mismatch (V)
     - 0.2 min
     - 0.5297 to 0.5698
     -
     -
     -
     - CI, extracted core
   * - Divider load tail V_DS (V)
     - 0.2 min
     - 0.3988
     - 0.3279
     - 0.3483
     - 0.462
     - CI, extracted core
   * - Core alone with the inductor, tank amplitude (V)
     - 0.35 min
     - 0.72001
     - 0.7779
     - 0.59548
     - 0.63037
     - CI, ``signoff/cavlo_core.toml``, extracted core
   * - Band overlap, share of a band step (%)
     - 20 min
     - 127.14
     - 166.48
     - 105.01
     - 69.44
     - CI, model fitted on the extracted core
   * - Model frequency against transistors (%)
     - 0.25 max
     - 0.2245
     - 0.2202
     - 0.2145
     - 0.1700
     - CI, model and extracted core
   * - Committed model card against the run's fit (%)
     - 0.01 max
     - 0
     - 0
     - 0
     - 0
     - CI, model
   * - Band-select bench, channels missed
     - 0 max
     - 0
     -
     -
     -
     - CI, RTL with the model at every corner
   * - Band-select reset, unknown outputs
     - 0 max
     - 0
     -
     -
     -
     - CI, RTL and synthesised netlist
   * - Band-select routing violations
     - 0 max
     - 0
     -
     -
     -
     - CI, routed block
   * - Band-select timing derate (%)
     - 5 min
     - 5
     -
     -
     -
     - CI, routed block
   * - Band-select setup slack, slow and fast corners (ns)
     - 0 min
     - 3.3844 and 4.5305
     -
     -
     -
     - CI, routed block
   * - Band-select hold slack, slow and fast corners (ns)
     - 0 min
     - 0.156 and 0.0946
     -
     -
     -
     - CI, routed block
   * - Core area, bounding box (um2)
     - none (stretch)
     - 21199.54
     -
     -
     -
     - CI, drawn layout

The divider load tail, the power under mismatch and the model card row are
the project's own rows. The divider load's tail must stay saturated for the
buffer to switch it, and mismatch of the tail mirror and the buffer bias
moves the supply current. The committed card of each corner, which the
band-select bench uses, must give the frequency of the run's own fit within
0.01% at every code at VTUNE 0.4 and 1.4 V.

The model agreement row is met at every corner, with 0.026% of margin at tt
(see Model). The band-select rows are set at tt alone, because the logic has
no process corner, but the bench's search runs against the model card of
every corner. The flow times its own slow and fast corners.

Tuning
------

.. image:: cavlo_tuning.png

The curves are the zero-phase frequency of the tank admittance, from an .ac
run at the enabled operating point for every code at VTUNE from 0.3 to
1.5 V in 0.1 V steps. They are from the tuning runs of the datasheet
configuration (see Plots), started at 08:56 UTC on 2026-12-25 on commit
326475e, on the extracted core with merged fingers. The crosses are the
settled transients of the coverage bench in the CI run of commit 326475e, and
the plus sign is the whole circuit at tt in the same run.

Note that these are small-signal curves at the DC bias point. In oscillation
the swing averages the varactor's C-V curve, and the transients run higher.
At tt the whole circuit runs at 2.45202 GHz at code 011 and 0.9 V, where the
tank .ac gives 2.39585 GHz, and the coverage bench gives 2.24404 GHz at code
111 and 0.3 V against 2.21111 GHz from the tank. The table below is meant for
the band-select search, which holds VTUNE at 0.4 V, and for the 0.4 to 1.4 V
lock window. It gives the tank .ac frequency at both ends of that window.
The search rule itself is checked against the model, whose frequencies
include the swing (see Band select).

.. list-table::
   :header-rows: 1

   * - Code
     - tt, 0.4 to 1.4 V (GHz)
     - ss_cold (GHz)
     - ss_hot (GHz)
     - ff_hot (GHz)
   * - 000
     - 2.51354 to 2.67273
     - 2.57856 to 2.75266
     - 2.43245 to 2.57300
     - 2.45096 to 2.56218
   * - 001
     - 2.46735 to 2.61750
     - 2.53778 to 2.70331
     - 2.38318 to 2.51501
     - 2.39946 to 2.50359
   * - 010
     - 2.41622 to 2.55682
     - 2.49051 to 2.64652
     - 2.33058 to 2.45355
     - 2.34485 to 2.44184
   * - 011
     - 2.37514 to 2.50838
     - 2.45376 to 2.60263
     - 2.28716 to 2.40313
     - 2.29965 to 2.39100
   * - 100
     - 2.32250 to 2.44675
     - 2.40255 to 2.54190
     - 2.23519 to 2.34319
     - 2.24615 to 2.33113
   * - 101
     - 2.28582 to 2.40404
     - 2.36938 to 2.50279
     - 2.19665 to 2.29898
     - 2.20618 to 2.28660
   * - 110
     - 2.24502 to 2.35681
     - 2.33083 to 2.45758
     - 2.15525 to 2.25174
     - 2.16352 to 2.23927
   * - 111
     - 2.21187 to 2.31861
     - 2.30055 to 2.42223
     - 2.12066 to 2.21245
     - 2.12776 to 2.19974

The band edges at 0.3 and 1.5 V, the band steps and the overlap of adjacent
bands from the same tank .ac are tabulated in the note on supply pushing,
Kvco and band overlap. That note was made before the RF ground plates and
was not rerun for commit 326475e. At ff_hot, the 0.3 and 1.5 V points of the
tuning runs above differ from its band edges by 1.1 MHz at most.

Kvco and supply pushing
-----------------------

The figures below are from ``make pushing`` on commit b57b29c, whose circuit
is that of commit 34805a5, on the extracted core before the RF ground plates.
They were not rerun for commit 326475e. Like the tuning curves, they are
small-signal values from the tank .ac. Pushing is taken at the 2.44 GHz
setting with the IP's supply, EN and the bank drives stepped 50 mV either side
of the corner's VDD. Kvco is taken on code 011 at every corner, as the central
difference over +/-50 mV of its tuning curve. The method is given in the note
on supply pushing, Kvco and band overlap, section Method.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - VTUNE (V)
     - Pushing (MHz/V)
     - Kvco at 0.3 V (MHz/V)
     - Kvco at 0.9 V (MHz/V)
     - Kvco at 1.5 V (MHz/V)
     - Peak Kvco (MHz/V)
     - VTUNE at peak (V)
   * - tt
     - 011
     - 1.0788
     - -269.49
     - 8.4
     - 141.6
     - 16.2
     - 344.0
     - 1.10
   * - ss_cold
     - 100
     - 0.8084
     - -230.79
     - 12.8
     - 440.3
     - 1.7
     - 440.3
     - 0.90
   * - ss_hot
     - 010
     - 1.1616
     - -89.37
     - 12.9
     - 230.1
     - 7.0
     - 253.7
     - 1.00
   * - ff_hot
     - 010
     - 1.3899
     - -202.62
     - 6.2
     - 41.5
     - 138.6
     - 265.4
     - 1.30

Pushing is negative because a higher VDD biases the varactors further into
inversion. It is largest where the setting falls on the steep part of the
C-V curve. At tt, 10 mV on VDD moves the carrier by about 2.7 MHz, so the
supply's noise and ripple must be budgeted with this table. The Leeson
estimate below holds neither the supply's noise nor that of VTUNE.

The Kvco above is small-signal. In oscillation the swing spreads the
varactor's C-V step over about 1 V of VTUNE. The note on the model sweep,
which ran the model cards of commit f6227d6, gives a peak of about half the
small-signal value, 189 MHz/V at 1.05 V for code 011 at tt, 211 at ss_cold,
174 at ss_hot and 172 MHz/V at ff_hot. The cards have been refitted since
(see Model), and the sweep was not rerun with them. The loop's gain should
be set from the large-signal figures, which that note tabulates for every
code and corner.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is a Leeson
estimate:

   L(df) = 10 log10[(2 F k T / P_sig) (1 + (f0 / (2 Q_L df))^2)], with
   P_sig = A^2 / (2 R_p)

The phase-noise bench tunes the tank .ac to 2.44 GHz at each corner, runs
.noise at that operating point and takes F as the ratio of the total tank
noise to the part from R_p alone. Q_L and R_p come from the tank admittance
with the pair's transconductance taken out, and the pair's gm for this comes
from a block run of cavlo_pair at the same bias. The amplitude A is the
differential peak of a 150 ns transient at the same setting, and T is the
corner's temperature. The figures are those of the CI run of commit 326475e
on the extracted core, with the pair's gm from the cavlo_pair schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, VTUNE (V)
     - f0 (GHz)
     - F
     - Q_L
     - R_p (ohm)
     - A (V)
     - L at 1 MHz (dBc/Hz)
     - Power (mW)
     - FoM (dB)
     - Core share of the noise (%)
   * - tt
     - 011, 1.078
     - 2.4393
     - 6.763
     - 10.594
     - 1024.4
     - 0.9886
     - -118.08
     - 2.4657
     - 181.90
     - 83.54
   * - ss_cold
     - 100, 0.808
     - 2.4394
     - 6.484
     - 9.371
     - 906.0
     - 0.9656
     - -118.26
     - 2.1363
     - 182.71
     - 84.85
   * - ss_hot
     - 010, 1.174
     - 2.4410
     - 6.004
     - 9.887
     - 956.2
     - 0.9633
     - -117.29
     - 2.2091
     - 181.60
     - 82.25
   * - ff_hot
     - 010, 1.393
     - 2.4402
     - 7.065
     - 11.626
     - 1125.1
     - 0.9662
     - -117.32
     - 2.7511
     - 180.67
     - 82.54

The power and the figure of merit are those of the phase-noise bench's own
transient at the 2.44 GHz setting. The core (pair, tail, varactors and bank,
flat after extraction) gives 82.25 to 84.85% of the noise power at the tank,
the inductor 12.09 to 13.78% and the buffer 3.03 to 3.94%. The plot extends
the same formula over offset with each corner's figures.

.. image:: cavlo_phase_noise.png

The estimate has only the 1/df^2 region. It leaves out flicker noise
up-converted by the pair and the tail, which .noise at the operating point
cannot turn into phase noise, and it leaves out the noise of VDD, IREF and
VTUNE, which reaches the carrier through the pushing and Kvco above.

Start-up
--------

The start-up bench takes EN high at 2 ns with the bank and VTUNE already
set, at code 111 and 0.3 V and then at code 000 and 1.5 V. Because the
symmetric circuit is silent in a transient, 10 mV differential kicks are
injected across the tank every 20 ns from the EN edge to 102 ns. t90 is the
time from the EN edge to the first cycle after which the envelope stays
above 90% of its settled value. Each bias settling time is the time after
the EN edge at which its 2 ns average enters 10% of its step for good.

.. list-table::
   :header-rows: 1

   * - Corner
     - t90, 111 at 0.3 V (ns)
     - t90, 000 at 1.5 V (ns)
     - IREF (ns)
     - Mirror gate (ns)
     - NB (ns)
     - VGB (ns)
     - Pair gate (ns)
     - Supply current (ns)
   * - tt
     - 79.333
     - 74.44
     - 11.231
     - 15.071
     - 40.331
     - 86.101
     - 86.271
     - 101.23
   * - ss_cold
     - 94.24
     - 90.768
     - 4.992
     - 25.902
     - 59.252
     - 103.46
     - 97.472
     - 111.15
   * - ss_hot
     - 101.6
     - 94.243
     - 7.4416
     - 22.652
     - 51.352
     - 111.41
     - 109.26
     - 126.79
   * - ff_hot
     - 66.938
     - 64.151
     - 11.981
     - 11.451
     - 31.251
     - 82.691
     - 81.051
     - 104.98

The settling times are those of the run at code 111 and 0.3 V. Its t90 and
the settling of VGB and the pair gate are the longer of the two runs at
every corner, and IREF, the mirror gate and NB settle at the same times in
both. Only the supply current of the run at code 000 and 1.5 V settles
later, by 2.28 ns at tt and 0.45 ns at ff_hot. All figures are from the CI
run of commit 326475e on the extracted core. The bias settles in the order
IREF, mirror gate, NB, then VGB and the pair gates together, except that the
mirror gate enters its band 0.53 ns before IREF at ff_hot. The amplitude
reaches 90% before the supply current has settled. The bench fails if any
bias settles inside the window from 200 to 299 ns that amplitude and ripple
read. The peaks bench of the datasheet configuration (see Peak device
voltages) runs the same start-up at code 000 and 0.3 V and at code 111 and
1.5 V, and its t90 runs from 64.782 ns (ff_hot, code 000) to 99.773 ns
(ss_hot, code 111).

.. image:: cavlo_startup.png

The plot is the tt run. The upper panel is the envelope of the differential
tank voltage, with each setting's t90 (dashed) and 90% of its settled
amplitude (dotted). The lower panel gives the bias nodes averaged over ten
carrier cycles. The envelope overshoots its settled amplitude at both
settings while VGB overshoots its own final level, and both then settle
before the window that the bench reads.

Power and output
----------------

The whole-circuit bench runs code 011 at 0.9 V, with the buffer driving the
divider input pair, and reads a window from 160 to 219 ns. The specification
sets the power at 1.8 V, 27 C and the typical process. Power is the mean of
VDD times its current over the window, and the current column is that power
divided by the corner's VDD. The figures are from the CI run of commit
326475e on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - f (GHz)
     - Tank amplitude (V)
     - Output amplitude (V)
     - Output common mode (V)
     - Load tail V_DS (V)
     - IP power (mW)
     - IP current, power over VDD (mA)
     - Divider load power (mW)
   * - tt
     - 2.45202
     - 0.9744
     - 0.5387
     - 1.1181
     - 0.3988
     - 2.4740
     - 1.374
     - 0.7242
   * - ss_cold
     - 2.57352
     - 1.0553
     - 0.5181
     - 0.9135
     - 0.3279
     - 2.1378
     - 1.320
     - 0.6312
   * - ss_hot
     - 2.37088
     - 0.8628
     - 0.4712
     - 0.9251
     - 0.3483
     - 2.2104
     - 1.364
     - 0.4863
   * - ff_hot
     - 2.34796
     - 0.8648
     - 0.5337
     - 1.3413
     - 0.4620
     - 2.7520
     - 1.390
     - 0.7981

The IP's power covers the core, the buffer and the bias branch. The design
splits it into a 1.0 mA tail, two 0.125 mA followers and the reference,
replica and bias branches. Over the window the supply current drifts by
-0.287% at tt, less than 0.001% at ss_cold, -0.400% at ss_hot and -0.227% at
ff_hot, inside the bench's 1% bound. Outside the specification's corners, the
frequency at code 011 and 0.9 V moves with the MIM corner, which the note on
crossing corners tabulates.

Peak device voltages
--------------------

The tank nodes swing about VDD, so the varactors, the off bank switches and
the pair see more than the 1.98 V rating of the 1.8 V devices (design
review, finding DR10). Three peaks are taken from start-up transients:

- the varactor V_GS, the higher of TP and TN less VTUNE,
- the pair's V_DG, TP less the gate of the device whose drain is TP,
- the MSB bank switch terminal against VSS, which is the switch's V_DG
  while the slice is off.

Each is given over the whole 300 ns record, start-up overshoot included, and
over the settled window from 200 to 299 ns alone. The rows marked CI are the
start-up bench of the CI run of commit 326475e at code 111 and 0.3 V and at
code 000 and 1.5 V. That bench prints the record peaks, and the datasheet
script prints the settled peaks from the same waveforms. The rows marked
datasheet are the peaks bench of the datasheet configuration at the other two
ends of the code and VTUNE range, started at 08:56 UTC on 2026-12-25 on
commit 326475e. All are on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, VTUNE
     - Varactor V_GS, record (V)
     - Varactor V_GS, settled (V)
     - Pair V_DG, record (V)
     - Pair V_DG, settled (V)
     - Bank switch, record (V)
     - Bank switch, settled (V)
     - Run
   * - tt
     - 111, 0.3 V
     - 1.9512
     - 1.8552
     - 1.8219
     - 1.4224
     - 0.044992
     - 0.0315
     - CI
   * - tt
     - 000, 1.5 V
     - 1.0918
     - 0.8883
     - 2.3864
     - 1.8372
     - 2.3874
     - 2.1771
     - CI
   * - tt
     - 000, 0.3 V
     - 2.2416
     - 2.0442
     - 2.2094
     - 1.7248
     - 2.3514
     - 2.1579
     - datasheet
   * - tt
     - 111, 1.5 V
     - 0.77498
     - 0.67567
     - 1.8224
     - 1.4777
     - 0.064866
     - 0.044677
     - datasheet
   * - ss_cold
     - 111, 0.3 V
     - 1.8795
     - 1.7068
     - 1.6452
     - 1.2873
     - 0.051833
     - 0.0305
     - CI
   * - ss_cold
     - 000, 1.5 V
     - 1.0927
     - 0.7705
     - 2.3944
     - 1.7215
     - 2.3125
     - 2.0118
     - CI
   * - ss_cold
     - 000, 0.3 V
     - 2.1909
     - 1.883
     - 2.206
     - 1.5717
     - 2.2397
     - 1.9666
     - datasheet
   * - ss_cold
     - 111, 1.5 V
     - 0.74833
     - 0.54681
     - 1.7843
     - 1.362
     - 0.069215
     - 0.040852
     - datasheet
   * - ss_hot
     - 111, 0.3 V
     - 1.7143
     - 1.6174
     - 1.6391
     - 1.1110
     - 0.046419
     - 0.0299
     - CI
   * - ss_hot
     - 000, 1.5 V
     - 0.9303
     - 0.6829
     - 2.2114
     - 1.5629
     - 2.2345
     - 2.0057
     - CI
   * - ss_hot
     - 000, 0.3 V
     - 2.0478
     - 1.8214
     - 2.0197
     - 1.4465
     - 2.1728
     - 1.9685
     - datasheet
   * - ss_hot
     - 111, 1.5 V
     - 0.54306
     - 0.43658
     - 1.6391
     - 1.1542
     - 0.064505
     - 0.041119
     - datasheet
   * - ff_hot
     - 111, 0.3 V
     - 2.1113
     - 1.9862
     - 1.9923
     - 1.5330
     - 0.054248
     - 0.0313
     - CI
   * - ff_hot
     - 000, 1.5 V
     - 1.2182
     - 0.9926
     - 2.5848
     - 1.9283
     - 2.5492
     - 2.3322
     - CI
   * - ff_hot
     - 000, 0.3 V
     - 2.4285
     - 2.1885
     - 2.4816
     - 1.8585
     - 2.5549
     - 2.3375
     - datasheet
   * - ff_hot
     - 111, 1.5 V
     - 0.89239
     - 0.77976
     - 1.9927
     - 1.5603
     - 0.081479
     - 0.048687
     - datasheet

We read the table as follows:

- Code 000 at 0.3 V, which the start-up bench does not run, is the worst
  setting for the varactor. It puts the larger swing of code 000 (1.1304 V
  against 0.75491 V for code 111 at tt) on top of the lowest VTUNE, and the
  settled V_GS exceeds 1.98 V on every cycle at tt (2.0442 V) and at ff_hot
  (2.1885 V). Code 111 at 0.3 V, which finding DR10 cites, stays below the
  rating once settled at tt, ss_cold and ss_hot. At ff_hot it reaches
  1.9862 V, 6 mV above the rating.
- At code 000 the off bank switch exceeds 1.98 V on every settled cycle, at
  every corner at 1.5 V and at tt and ff_hot at 0.3 V. It reaches 2.3375 V
  at ff_hot and 0.3 V.
- The pair's V_DG exceeds 1.98 V only during start-up, before the settled
  window. Settled, its largest value is 1.9283 V, at ff_hot, code 000 and
  1.5 V.

Oxide reliability is not judged here, and no row of the specification
covers it. A gate oxide held above its rating for part of every cycle, and
further above it during start-up after each enable, is outside the
conditions that the PDK's rating of the 1.8 V devices covers, so that rating
says nothing about its lifetime. How much life the stress costs depends on
the PDK's reliability data for these devices and on how long the radio keeps
the VCO enabled. Neither is worked out in this note.

Model
-----

The behavioural model is the Verilog-A module cavlo_vco in
model/cavlo_vco.va. It is compiled with OpenVAF and loaded into ngspice with
``pre_osdi``. It is continuous-time, with no events, and gives the settled
frequency, amplitude and supply current for a band code and VTUNE. A card
for each corner is in model/fit/, made by ``make model_cards`` from the
model bench::

    .include model/fit/tt.mod
    N1 vtune b2 b1 b0 div freq amp idd 0 cavlo_vco_tt

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - vtune
     - input
     - Tuning voltage, as VTUNE of the IP
   * - b2, b1, b0
     - input
     - Band code, a bit is set above VDD/2
   * - div
     - output
     - The carrier divided by 32, a sine from 0 to VDD that starts at the
       first time step
   * - freq
     - output
     - Carrier frequency, 1 V per GHz
   * - amp
     - output
     - Differential peak amplitude of the tank (V)
   * - idd
     - output
     - Supply current of the IP, 1 V per mA
   * - vss
     - ground
     - Reference of every port

The frequency is the zero-phase frequency of the tank with the inductor's
series resistance,

   w0 = sqrt(1 / (L C) - (R_s / L)^2),

lowered by the harmonic shift of the pair's current. C is the bank's
capacitance for the code, the pair's describing-function capacitance at the
swing, and the varactor's C-V curve averaged over one cycle of the swing.
The pair's term also holds the growth of the buffer's input capacitance with
the swing. Fitted on the buffer schematic in the CI run of commit 326475e,
it is 2.7 fF at ff_hot to 3.7 fF at ss_cold at 1 V of swing.
The amplitude follows from the tail current and the loaded R_p, through the
pair's fundamental current, which saturates with the swing. R_p holds the
inductor's series loss at the frequency and a parallel loss for each bank
slice. Frequency and amplitude are solved together in four rounds.

Every parameter comes from runs at the same corner. The inductor is read
from an .ac run of its block and the varactor from a C-V sweep of its
schematic about VDD. The bank's capacitance and loss for each code come from
.ac runs of the enabled whole circuit, with the extracted core, at every code
and VTUNE. The bank's off slices are driven at the pair's swing on the bank
schematic, and the pair block (the pair, tail and buffer schematics) is
driven at three amplitudes and two frequencies, which also gives the
buffer's term. The fit never sees a transient of the whole oscillator. In the
CI run of commit 326475e, each corner's fresh fit equals the committed card
in model/fit/ in every parameter to the nine printed digits, and the bench's
card_drift_pct is 0 at every corner.

The model bench then compares the model with transistor transients of the
whole circuit, on the extracted core, at codes 000, 011 and 111 at 0.3 and
1.5 V. In the same run the model's frequency is 0.04 to 0.22% below the
transistors' at every point. The worst point of each corner is 0.2245% at
tt, 0.2202% at ss_cold, 0.2145% at ss_hot and 0.1700% at ff_hot, inside the
0.25% limit, and lies at code 111 and 1.5 V except at ff_hot (code 011 and
0.3 V). Over the same points the model's amplitude is 7.5% below to 1.2%
above the transistors', and its supply current, one value for each corner,
is 1.0 to 5.3% above theirs. The note on the model sweep gives the frequency
and Kvco of every code against VTUNE for the cards of commit f6227d6, before
the present fit, and was not rerun.

Band select
-----------

cavlo_bandsel (rtl/cavlo_bandsel.sv) picks the band code before the loop
locks. While the loop holds VTUNE at 0.4 V, it counts the divided carrier
over 1024 cycles of the 32 MHz reference, so one count is 1 MHz of carrier.
Three trials decide the code one bit at a time, from the MSB, and the
search ends on the highest-frequency code whose count does not exceed the
target. Each trial waits 16 reference cycles for the band to settle before
its window, so a search takes about 100 us.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - 32 MHz reference clock
   * - rst_n
     - input
     - Asynchronous reset, active low, released through a synchroniser in
       each clock domain
   * - start
     - input
     - Starts a search on a rising clk_ref edge while idle
   * - vco_div
     - input
     - The carrier divided by 32 (75 to 88 MHz)
   * - target[11:0]
     - input
     - Channel in MHz less 1, held at start
   * - band[2:0]
     - output
     - Band code to B2..B0, the trial code during the search
   * - busy
     - output
     - High from start to the result
   * - done
     - output
     - High from the result to the next start

The count crosses into the reference domain by a request and acknowledge
handshake, each through a two-flop synchroniser, and is read only once the
acknowledge has fallen. The target is the channel less 1 MHz, so that a
count one edge high cannot pick a band that starts above the channel. Note
that a carrier that does not run gives a count of zero, and the search then
ends on code 000 with done raised. The logic does not flag this case.

The bandsel_sim bench of the CI run of commit 326475e checks the rule in
ngspice. The logic runs under Icarus Verilog through d_cosim around the
model, and searches every channel from 2.402 to 2.480 GHz in 2 MHz steps
with each corner's card. A channel fails unless the model puts it inside the
picked band with VTUNE from 0.4 to 1.4 V. No channel fails. The bands picked
and the smallest distances of a channel from the ends of its band, both from
the model frequencies that the bench prints for each card, are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes picked
     - Above f(0.4 V) (MHz)
     - Below f(1.4 V) (MHz)
   * - tt
     - 100, 011, 010
     - 0.5
     - 60.3
   * - ss_cold
     - 110, 101, 100
     - 0.8
     - 88.4
   * - ss_hot
     - 010, 001, 000
     - 0.6
     - 65.8
   * - ff_hot
     - 010, 001
     - 1.7
     - 31.7

The small distance above f(0.4 V) is the rule at work, because the search
picks the band whose bottom lies just under the channel. The loop then
settles above 0.4 V, and the drift margin lies at the top of the window.

The same bench runs a self-checking search testbench against a behavioural
VCO and a reset testbench, both under Icarus Verilog. The reset test also
runs on the netlist synthesised by Yosys onto the kit's sky130_fd_sc_hd
cells, and fails on any unknown output. The bandsel_flow bench takes the
block through the OpenROAD flow scripts on sky130_fd_sc_hd, on a 100 x
100 um die. clk_ref is timed at 31.25 ns and vco_div at 11.0 ns (91 MHz),
with a 5% derate, at a slow corner (ss, 1.60 V, -40 C) and a fast corner
(ff, 1.95 V, -40 C). The kit has no 1.98 V view of these cells, so the fast
corner is the fastest view it has. Setup and hold slack are in the Results
table.

Not yet run
-----------

- A periodic noise analysis of the phase noise, which ngspice cannot run,
  and any figure for oxide reliability.
- Supply pushing, small-signal Kvco, the model sweep and the crossing
  corners on the circuit with the RF ground plates. Their notes hold runs of
  earlier commits (see Kvco and supply pushing).

Layout
------

.. image:: cavlo_core_layout.png

The drawn core measures 162.2 x 130.7 um, a bounding box of 21199.54 um2,
in the CI run of commit 326475e. DRC, LVS and extraction of the core
(``signoff run signoff/cavlo_core.toml``) passed in the same run. The six
plates of VTUNE stand in a column of three outside each supply spine, and
the plates of B2 to B0 in a column on each side of the bank. The inductor is
placed outside the core, and TP and TN leave on top metal towards it. The
plot is made by ``make layout_plot``.

Plots
-----

``datasheet/plots.py`` makes the tuning, start-up and phase-noise plots in
this note. It reads the ``spec`` folder of a sign-off run (``values.csv``,
the start-up waveforms at tt and the phase-noise logs) and the logs of the
datasheet's own runs, and prints the settled peak voltages of the start-up
runs. It fails if a Leeson curve does not pass through the estimate that the
run printed at 1 MHz.

The datasheet's own runs are three benches of ``datasheet/datasheet.toml``,
which includes the sign-off configuration and is kept out of ``signoff/``.
The tuning bench is the tank .ac of every code, the peaks bench is the
start-up transient at code 000 and 0.3 V and at code 111 and 1.5 V, and the
inputs bench is the input capacitance of VTUNE and the bits. Each runs one
corner at a time, and its output, with the figures of its ``post.log`` where
it has one, is kept as ``build/datasheet/BENCH_CORNER.txt``::

    signoff sim datasheet/datasheet.toml tuning --corner CORNER --samples 0
    signoff sim datasheet/datasheet.toml peaks --corner CORNER --samples 0
    signoff sim datasheet/datasheet.toml inputs --corner CORNER --samples 0

``make datasheet_runs`` runs all three at the four corners. The runs in this
note were started at 08:56 UTC on 2026-12-25 on commit 326475e, with
``make -o layout datasheet_runs`` so that the core was not drawn again. The
only local change under ``ip/``, ``benches/``, ``signoff/``, ``layout/`` and
``datasheet/`` was an added error check in ``layout/merge_fingers.py``. The
merged netlist of the core that they simulated holds the same devices and
capacitances as that of the CI run. Every run ended with figures. The plots
in this note were then made from the CI run of commit 326475e with::

    python3 datasheet/plots.py --run CI/build/signoff/cavlo/spec --tuning build/datasheet --out doc

where CI is the checkout that the CI run used. Without ``--run``, the script
reads ``build/signoff/cavlo/spec``, which ``make signoff`` leaves.
