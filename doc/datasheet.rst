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

An off slice of the bank has its switch open, and each of its two terminals
is clamped from below by an nfet follower from VDD. The followers' gate,
VCLAMP, sits one diode drop above VGB (1.72 V at tt and 1.68 V at ff_hot in
the model bench's pair block). At ss_cold and ss_hot that drop would pass
VDD, so the 3 uA source that feeds VCLAMP holds it just under VDD instead.
Each follower reaches its terminal through a small switch that opens while
the slice is on, and a 0.2 uA sink copied from the tail mirror holds the
terminal down. The swing pumps the terminals up until their troughs sit near
the clamp, so the off switch sees the clamp and twice the swing from its gate
rather than VDD and the swing, and the follower conducts only at the troughs.
Each side of a slice has its own inverter for its clamp switch, so neither
gate line crosses the main switch.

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
       the frequency. The pins draw no DC current. While EN is high, each
       terminal of an off slice draws 0.2 uA from VDD through its clamp
       (1.2 uA at code 000, none at code 111), beside the 3 uA that feeds
       VCLAMP at every code. Input capacitance 1.32 to 1.64 pF on B2, 0.74 to
       0.92 pF on B1 and 1.11 to 1.40 pF on B0.
   * - OUTP OUTN
     - output
     -
     - Source-follower outputs to the divider input pair

The input capacitances are the range over the four corners of the inputs
runs of the datasheet configuration (see Plots), taken at 1 MHz at the enabled
operating point on the extracted core. VTUNE's is the 5.9 pF plate plus the
varactors seen from their source and drain, read at 0.3 and 1.5 V on code
011. It is 6.27 to 6.72 pF at tt, 5.58 to 6.04 pF at ss_cold, 7.01 to
7.46 pF at ss_hot and 7.04 to 7.44 pF at ff_hot, so the spread over the
corners comes mostly from the MIM corner. A bit's is its plate plus the gates
of its bank switch, of that switch's dummies and of the two inverters that
drive its clamp switches, read with the bit high on code 111 at 0.9 V.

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
apart from the process, are covered in the note on crossing corners, whose
runs predate the RF ground plates and the clamped bank.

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
  CI run of commit a8004ec, on the extracted core, the tank .ac finds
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
- The band code can be changed while the VCO runs. A slice that turns off is
  clamped up from VSS and settles with its sink, and 500 to 600 ns after the
  change the frequency lies within 0.0012 MHz of its settled value at ss_cold
  and ff_hot (see Results).

The synthesizer picks the band code with a band-select search. VTUNE is held
at 0.4 V during the search, and a binary search over the three bits picks the
highest-frequency code whose frequency there does not exceed the target.
The frequency falls with the code and adjacent bands overlap, so the picked
band is meant to reach every channel from 2.400 to 2.4835 GHz with VTUNE
inside 0.4 to 1.4 V. Because the search picks the band whose bottom lies just
under the channel, a channel can lock just above 0.4 V, where the 0.1 V left
below the window is worth less than the carrier's rise as the die cools. A
band picked warm can then lose that channel when cold, and the synthesizer
should repeat the search after a change of temperature.
The logic that runs this search is cavlo_bandsel (see Band select). It
raises fail instead of done when the divided carrier is missing or counts
out of range.

Results
-------

The table gives every row of the specification and the project's own rows
at each corner. Unless the Source column says otherwise, each figure is from
the CI run of commit a8004ec on a clean clone, started at 13:15 UTC on
2026-12-25 (``signoff run signoff/cavlo.toml``). Every transistor row of that
run simulates the core as Magic extracted it from its layout, with wiring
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
     - 85.302
     - 102.48
     - 107.43
     - 68.347
     - CI, extracted core
   * - Tank amplitude, differential peak (V)
     - 0.35 min
     - 0.75657
     - 0.81913
     - 0.63366
     - 0.65861
     - CI, extracted core
   * - Envelope ripple after settling (%)
     - 5 max
     - 0.18594
     - 0.013133
     - 0.075629
     - 0.18897
     - CI, extracted core
   * - Tank amplitude under mismatch (V)
     - 0.35 min
     - 0.72055 to 0.80379
     -
     -
     -
     - CI, extracted core
   * - VGB overshoot after a 20 uA load step (%)
     - 10 max
     - 3.01
     - 1.06
     - 0.41
     - 0.04
     - CI, extracted core
   * - Lowest frequency, code 111 at 0.3 V (GHz)
     - 2.400 max
     - 2.24398
     - 2.33525
     - 2.14497
     - 2.15498
     - CI, extracted core
   * - Highest frequency, code 000 at 1.5 V (GHz)
     - 2.4835 min
     - 2.72021
     - 2.81316
     - 2.62501
     - 2.61704
     - CI, extracted core
   * - Phase noise at 1 MHz from 2.44 GHz, Leeson estimate (dBc/Hz)
     - -108 max, stretch -114 max
     - -118.19
     - -118.42
     - -117.46
     - -117.41
     - CI, extracted core, estimate
   * - Power at 1.8 V, 27 C (mW)
     - 2.9 max
     - 2.4768
     -
     -
     -
     - CI, extracted core
   * - Power under mismatch (mW)
     - 2.9 max
     - 2.3261 to 2.644
     -
     -
     -
     - CI, extracted core
   * - Whole circuit at code 011 and 0.9 V (GHz)
     - 2.400 to 2.4835
     - 2.45436
     -
     -
     -
     - CI, extracted core
   * - Buffer output at the divider, differential peak (V)
     - 0.2 min
     - 0.5443
     - 0.5228
     - 0.4764
     - 0.5371
     - CI, extracted core
   * - Buffer output under mismatch (V)
     - 0.2 min
     - 0.4958 to 0.5956
     -
     -
     -
     - CI, extracted core
   * - Divider load tail V_DS (V)
     - 0.2 min
     - 0.4000
     - 0.3288
     - 0.3494
     - 0.4627
     - CI, extracted core
   * - Off MSB bank switch, gate to terminal, settled peak (V)
     - 1.98 max
     - 1.8571
     - 1.6713
     - 1.672
     - 1.8644
     - CI, extracted core
   * - Off MSB bank switch terminal, lowest over the start-up record (V)
     - 0 min
     - 0.049816
     - 0.020756
     - 0.013755
     - 0.072295
     - CI, extracted core
   * - Frequency error 500 to 600 ns after a band-code change (MHz)
     - 0.5 max
     -
     - 0.0012
     -
     - 0.0010
     - CI, extracted core
   * - Core alone with the inductor, tank amplitude (V)
     - 0.35 min
     - 0.72201
     - 0.77961
     - 0.59714
     - 0.63185
     - CI, ``signoff/cavlo_core.toml``, extracted core
   * - Band overlap, share of a band step (%)
     - 20 min
     - 146.96
     - 192.55
     - 123.77
     - 78.06
     - CI, model fitted on the extracted core
   * - Model frequency against transistors (%)
     - 0.25 max
     - 0.2250
     - 0.2157
     - 0.2172
     - 0.1747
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
     - 3.2648 and 4.4979
     -
     -
     -
     - CI, routed block
   * - Band-select hold slack, slow and fast corners (ns)
     - 0 min
     - 0.3996 and 0.158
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

The divider load tail, the power under mismatch, the three rows of the off
bank switch and the model card row are the project's own rows. The divider
load's tail must stay saturated for the buffer to switch it, and mismatch of
the tail mirror and the buffer bias moves the supply current. The off MSB
switch is read in the start-up bench's run at code 000 and 1.5 V, because at
code 111 every slice is on. Its peak from gate to terminal over the settled
window must stay under the 1.98 V rating of the 1.8 V devices, and its
terminal must never fall below VSS, where the terminal's junction to the
substrate would be forward-biased. The band-switch bench holds VTUNE at 0.4 V,
steps the code from 011 to 111 and later to 100 for 100 ns each, and reads the
frequency after each return to 011 against its settled value. It runs at
ss_cold, which has the least drive on the clamp and the largest swing to pump
the off slice, and at ff_hot, which has the most drive and the smallest swing.
The committed card of each corner, which the band-select bench uses, must give
the frequency of the run's own fit within 0.01% at every code at VTUNE 0.4 and
1.4 V.

The model agreement row is met at every corner, with 0.025% of margin at tt
(see Model). The band-select rows are set at tt alone, because the logic has
no process corner, but the bench's search runs against the model card of
every corner. The flow times its own slow and fast corners.

Every row above is met, and the run ended with SIGNOFF PASS for both
configurations and exit code 0. Each of the three planted faults of the cavlo
configuration failed the row it aims at. With the varactors entered at a
quarter of their width (fault varactor_width), band_overlap gave -42.89% at
tt, -32.70% at ss_cold, -48.03% at ss_hot and -58.33% at ff_hot, against the
20% minimum. With the buffer's sinks drawn ten times too wide
(buffer_sink_width), the power rose to 8.31 mW. A band search that rejects a
count equal to the target (bandsel_count_equal) gave 7 failures of the
band-select bench. The cavlo_core configuration passed DRC, LVS, extraction,
its row and its fault (pair_drain_bus, which LVS caught). The CI run of both
configurations took 983 s and 89.5 CPU minutes.

Tuning
------

.. image:: cavlo_tuning.png

Each panel holds two sets of curves for every code. The dashed curves are
the zero-phase frequency of the tank admittance, from an .ac run at the
enabled operating point at VTUNE from 0.3 to 1.5 V in 0.1 V steps. They are
from the tuning runs of the datasheet configuration (see Plots), started at
12:27 UTC on 2026-12-25 on commit b771aaf, on the extracted core with merged
fingers. Commits afe7728 and a8004ec changed the model alone, so the circuit
and layout that these runs simulated are those of commit a8004ec. The solid
curves are the large-signal frequency of the Verilog-A model with the cards
of commit a8004ec, every 25 mV from 0.3 to 1.5 V. Each point is an operating
point of the model with VTUNE and the bits as DC sources and the bits at the
corner's VDD. The crosses are the settled transients of the coverage bench
and the plus sign is the whole circuit at tt, both from the CI run of commit
a8004ec.

The tank .ac takes the pair and the varactors at their DC bias point, so it
misses what the swing does to their capacitance. The model includes it, and
we use its curves for the loop gain and the band-select search:

- In oscillation the pair's capacitance is lower than its small-signal
  value. In the model fit at tt of the CI run it is 170.9 fF at a 1 V swing,
  with the buffer's growth over the swing, against 191.6 fF small-signal.
  This alone raises every curve by about 35 MHz at 2.4 GHz.
- Each varactor gate swings by half the differential amplitude, so the C-V
  step is averaged over the swing. The averaging lowers the capacitance where
  VTUNE is just below the steep part of the tuning curve and raises it just
  above, so the gap between the two sets changes with VTUNE.
- The same averaging spreads the step over about 1 V of VTUNE, so the
  large-signal Kvco peaks well under the small-signal value (see Kvco and
  supply pushing).

At the tank's 0.1 V points, the model runs 18.1 to 68.7 MHz above the tank
.ac at tt, 16.8 to 79.5 MHz at ss_cold, 18.7 to 56.6 MHz at ss_hot and 20.5
to 60.3 MHz at ff_hot. The model itself lies within 0.225% of the
transistor transients at the points that the model bench compares (see
Model). At tt, code 011 and 0.9 V, the whole circuit runs at 2.45436 GHz, the
model gives 2.45010 GHz and the tank .ac 2.39721 GHz. At code 111 and 0.3 V,
the coverage bench gives 2.24398 GHz, the model 2.24058 GHz and the tank .ac
2.21104 GHz.

The table below gives the tank .ac frequency at both ends of the 0.4 to 1.4 V
lock window. The search rule itself is checked against the model (see Band
select), whose band edges are tabulated under Kvco and supply pushing.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, 0.4 to 1.4 V (GHz)
     - ss_cold (GHz)
     - ss_hot (GHz)
     - ff_hot (GHz)
   * - 000
     - 2.52200 to 2.68281
     - 2.58512 to 2.76053
     - 2.43970 to 2.58150
     - 2.45470 to 2.56655
   * - 001
     - 2.47182 to 2.62278
     - 2.54080 to 2.70689
     - 2.38668 to 2.51907
     - 2.40088 to 2.50528
   * - 010
     - 2.42093 to 2.56236
     - 2.49405 to 2.65071
     - 2.33452 to 2.45811
     - 2.34673 to 2.44402
   * - 011
     - 2.37648 to 2.50993
     - 2.45422 to 2.60316
     - 2.28794 to 2.40402
     - 2.29964 to 2.39101
   * - 100
     - 2.32789 to 2.45302
     - 2.40738 to 2.54759
     - 2.24008 to 2.34880
     - 2.24884 to 2.33418
   * - 101
     - 2.28813 to 2.40672
     - 2.37136 to 2.50510
     - 2.19866 to 2.30128
     - 2.20717 to 2.28772
   * - 110
     - 2.24762 to 2.35980
     - 2.33327 to 2.46043
     - 2.15768 to 2.25450
     - 2.16490 to 2.24082
   * - 111
     - 2.21180 to 2.31853
     - 2.30047 to 2.42214
     - 2.12060 to 2.21239
     - 2.12770 to 2.19968

The band edges at 0.3 and 1.5 V, the band steps and the overlap of adjacent
bands from the tank .ac are tabulated in the note on supply pushing, Kvco
and band overlap. That note was made before the RF ground plates and the
clamped bank, and was not rerun for commit b771aaf. At ff_hot, the 0.3 and
1.5 V points of the tuning runs above differ from its band edges by 2.8 MHz
at most.

Kvco and supply pushing
-----------------------

The figures below are from ``make pushing`` on commit b57b29c, whose circuit
is that of commit 34805a5, on the extracted core before the RF ground plates
and the clamped bank. They were not rerun for commit b771aaf. Like the dashed
tuning curves, they are small-signal values from the tank .ac. Pushing is
taken at the 2.44 GHz setting with the IP's supply, EN and the bank drives
stepped 50 mV either side of the corner's VDD. Kvco is taken on code 011 at
every corner, as the central difference over +/-50 mV of its tuning curve.
The method is given in the note on supply pushing, Kvco and band overlap,
section Method.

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

.. image:: cavlo_kvco.png

The Kvco above is small-signal. The plot and the tables below give the
model's large-signal Kvco, the central difference over +/-25 mV of its
tuning curve, for every code and corner. We set the loop gain from these.
They are from ``datasheet/model_tuning.py`` (``make datasheet_model``) on the
model cards of commit a8004ec, run at 13:35 UTC on 2026-12-25 with no local
change under ``model/``. The peak is taken over the 25 mV points from 0.325
to 1.475 V. The frequencies at 0.3 and 1.5 V are the model's band edges, and
they agree with the model bench's printed figures in the CI run of commit
a8004ec to the last printed digit at codes 000, 011 and 111. The swing
spreads the varactor's C-V step over about 1 V of VTUNE, so the peak lies
well under the small-signal one: 187.9 MHz/V at 1.075 V for code 011 at tt,
against 344.0 MHz/V in the table above.

.. list-table:: Model, tt, VDD 1.8 V
   :header-rows: 1

   * - Code
     - f at 0.3 V (GHz)
     - f at 1.5 V (GHz)
     - Kvco at 0.4 V (MHz/V)
     - Kvco at 0.9 V (MHz/V)
     - Kvco at 1.4 V (MHz/V)
     - Peak Kvco (MHz/V)
     - VTUNE at peak (V)
   * - 000
     - 2.56602
     - 2.71990
     - 22.3
     - 182.7
     - 145.7
     - 196.1
     - 1.050
   * - 001
     - 2.51299
     - 2.65955
     - 19.8
     - 176.9
     - 138.0
     - 193.2
     - 1.050
   * - 010
     - 2.45936
     - 2.59862
     - 17.6
     - 170.6
     - 129.4
     - 190.8
     - 1.075
   * - 011
     - 2.41266
     - 2.54538
     - 16.1
     - 164.2
     - 121.2
     - 187.9
     - 1.075
   * - 100
     - 2.36172
     - 2.48752
     - 14.6
     - 157.0
     - 111.5
     - 185.7
     - 1.075
   * - 101
     - 2.32016
     - 2.44014
     - 13.6
     - 150.4
     - 103.4
     - 182.6
     - 1.075
   * - 110
     - 2.27788
     - 2.39205
     - 12.6
     - 143.4
     - 94.8
     - 179.8
     - 1.075
   * - 111
     - 2.24058
     - 2.34964
     - 11.8
     - 136.9
     - 87.5
     - 176.7
     - 1.075

.. list-table:: Model, ss_cold, VDD 1.62 V
   :header-rows: 1

   * - Code
     - f at 0.3 V (GHz)
     - f at 1.5 V (GHz)
     - Kvco at 0.4 V (MHz/V)
     - Kvco at 0.9 V (MHz/V)
     - Kvco at 1.4 V (MHz/V)
     - Peak Kvco (MHz/V)
     - VTUNE at peak (V)
   * - 000
     - 2.63504
     - 2.81511
     - 68.4
     - 213.7
     - 83.7
     - 215.1
     - 0.850
   * - 001
     - 2.58723
     - 2.75843
     - 58.1
     - 211.7
     - 69.9
     - 213.0
     - 0.850
   * - 010
     - 2.53715
     - 2.69913
     - 48.8
     - 210.1
     - 55.7
     - 211.2
     - 0.850
   * - 011
     - 2.49470
     - 2.64889
     - 42.5
     - 208.1
     - 45.4
     - 209.0
     - 0.875
   * - 100
     - 2.44502
     - 2.59036
     - 36.2
     - 206.7
     - 34.4
     - 207.4
     - 0.875
   * - 101
     - 2.40696
     - 2.54562
     - 32.5
     - 204.6
     - 28.0
     - 205.2
     - 0.875
   * - 110
     - 2.36686
     - 2.49868
     - 29.1
     - 202.7
     - 22.2
     - 203.2
     - 0.875
   * - 111
     - 2.33241
     - 2.45850
     - 26.7
     - 200.6
     - 18.3
     - 201.0
     - 0.875

.. list-table:: Model, ss_hot, VDD 1.62 V
   :header-rows: 1

   * - Code
     - f at 0.3 V (GHz)
     - f at 1.5 V (GHz)
     - Kvco at 0.4 V (MHz/V)
     - Kvco at 0.9 V (MHz/V)
     - Kvco at 1.4 V (MHz/V)
     - Peak Kvco (MHz/V)
     - VTUNE at peak (V)
   * - 000
     - 2.47964
     - 2.62478
     - 42.9
     - 180.7
     - 82.1
     - 181.1
     - 0.925
   * - 001
     - 2.42280
     - 2.55915
     - 37.0
     - 177.5
     - 70.1
     - 178.2
     - 0.925
   * - 010
     - 2.36725
     - 2.49507
     - 32.3
     - 174.1
     - 58.8
     - 175.3
     - 0.950
   * - 011
     - 2.31795
     - 2.43828
     - 28.9
     - 170.2
     - 50.0
     - 172.1
     - 0.950
   * - 100
     - 2.26751
     - 2.38038
     - 25.9
     - 166.2
     - 41.8
     - 168.8
     - 0.950
   * - 101
     - 2.22406
     - 2.33066
     - 23.8
     - 162.0
     - 35.9
     - 165.2
     - 0.950
   * - 110
     - 2.18120
     - 2.28181
     - 21.8
     - 157.6
     - 30.8
     - 161.5
     - 0.950
   * - 111
     - 2.14256
     - 2.23792
     - 20.3
     - 153.2
     - 26.9
     - 157.7
     - 0.950

.. list-table:: Model, ff_hot, VDD 1.98 V
   :header-rows: 1

   * - Code
     - f at 0.3 V (GHz)
     - f at 1.5 V (GHz)
     - Kvco at 0.4 V (MHz/V)
     - Kvco at 0.9 V (MHz/V)
     - Kvco at 1.4 V (MHz/V)
     - Peak Kvco (MHz/V)
     - VTUNE at peak (V)
   * - 000
     - 2.49672
     - 2.61581
     - 11.9
     - 97.9
     - 178.5
     - 187.6
     - 1.275
   * - 001
     - 2.43951
     - 2.55179
     - 10.9
     - 87.2
     - 172.8
     - 182.2
     - 1.275
   * - 010
     - 2.38214
     - 2.48815
     - 10.0
     - 76.5
     - 168.4
     - 178.3
     - 1.275
   * - 011
     - 2.33256
     - 2.43301
     - 9.2
     - 68.7
     - 162.9
     - 173.2
     - 1.275
   * - 100
     - 2.27915
     - 2.37425
     - 8.5
     - 59.8
     - 159.2
     - 170.2
     - 1.275
   * - 101
     - 2.23559
     - 2.32602
     - 7.9
     - 54.3
     - 153.8
     - 165.3
     - 1.300
   * - 110
     - 2.19149
     - 2.27746
     - 7.4
     - 48.8
     - 149.1
     - 161.3
     - 1.300
   * - 111
     - 2.15280
     - 2.23481
     - 7.0
     - 44.8
     - 144.0
     - 156.6
     - 1.300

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
corner's temperature. The figures are those of the CI run of commit a8004ec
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
     - 011, 1.074
     - 2.4391
     - 6.795
     - 10.642
     - 1028.9
     - 1.0016
     - -118.19
     - 2.4713
     - 182.00
     - 83.54
   * - ss_cold
     - 100, 0.789
     - 2.4392
     - 6.530
     - 9.443
     - 912.8
     - 0.9831
     - -118.42
     - 2.1385
     - 182.87
     - 84.85
   * - ss_hot
     - 010, 1.145
     - 2.4413
     - 6.071
     - 10.006
     - 967.5
     - 0.9812
     - -117.46
     - 2.2129
     - 181.76
     - 82.24
   * - ff_hot
     - 010, 1.386
     - 2.4403
     - 7.023
     - 11.507
     - 1114.4
     - 0.9790
     - -117.41
     - 2.7553
     - 180.76
     - 82.61

The power and the figure of merit are those of the phase-noise bench's own
transient at the 2.44 GHz setting. The core (pair, tail, varactors and bank,
flat after extraction) gives 82.24 to 84.85% of the noise power at the tank,
the inductor 12.10 to 13.79% and the buffer 3.04 to 3.95%. The plot extends
the same formula over offset with each corner's figures.

.. image:: cavlo_phase_noise.png

The estimate has only the 1/df^2 region. It leaves out flicker noise
up-converted by the pair and the tail, which .noise at the operating point
cannot turn into phase noise, and it leaves out the noise of VDD, IREF and
VTUNE, which reaches the carrier through the pushing and Kvco above. On the
fixed tail, the tail current's own noise, turned into FM because the carrier
moves with the tail current, is larger than this estimate at 1 MHz at every
corner, and on its own above the specification's -108 dBc/Hz. The estimate
therefore does not predict the circuit's phase noise at 1 MHz.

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
     - 85.302
     - 81.954
     - 11.471
     - 16.741
     - 44.761
     - 59.141
     - 92.201
     - 106.1
   * - ss_cold
     - 102.48
     - 99.132
     - 26.202
     - 29.372
     - 65.022
     - 110.43
     - 103.58
     - 118.97
   * - ss_hot
     - 107.43
     - 102.42
     - 27.611
     - 25.481
     - 56.491
     - 116.72
     - 115.08
     - 132.85
   * - ff_hot
     - 68.347
     - 65.697
     - 11.541
     - 11.361
     - 33.111
     - 84.141
     - 84.301
     - 107.32

The settling times are those of the run at code 111 and 0.3 V. Its t90 and
the settling of the pair gate are the longer of the two runs at every
corner. VGB settles later in the run at code 000 and 1.5 V at tt (90.611 ns)
and ff_hot (84.241 ns), and earlier at ss_cold and ss_hot by 0.4 ns or less.
IREF, the mirror gate and NB settle within 0.05 ns of the same times in both
runs. The supply current of the run at code 000 and 1.5 V settles later at tt
(110.57 ns) and ff_hot (108.74 ns), and earlier at ss_cold and ss_hot. All
figures are from the CI run of commit a8004ec on the extracted core. IREF
and the mirror gate settle first, the mirror gate ahead of IREF at ss_hot and
ff_hot, then NB, then VGB and the pair gates. At tt VGB enters its band 33 ns
before the pair gate in this run, and at ss_cold the pair gate enters it
6.9 ns before VGB. The amplitude reaches 90% before the supply current has
settled. The bench fails if any bias settles inside the window from 200 to
299 ns that amplitude and ripple read. The peaks bench of the datasheet
configuration (see Peak device voltages) runs the same start-up at code 000
and 0.3 V and at code 111 and 1.5 V, and its t90 runs from 66.413 ns
(ff_hot, code 000) to 106.65 ns (ss_hot, code 111).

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
a8004ec on the extracted core.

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
     - 2.45436
     - 0.9885
     - 0.5443
     - 1.1204
     - 0.4000
     - 2.4768
     - 1.376
     - 0.7247
   * - ss_cold
     - 2.57468
     - 1.0688
     - 0.5228
     - 0.9163
     - 0.3288
     - 2.1421
     - 1.322
     - 0.6312
   * - ss_hot
     - 2.37250
     - 0.8752
     - 0.4764
     - 0.9270
     - 0.3494
     - 2.2146
     - 1.367
     - 0.4864
   * - ff_hot
     - 2.34969
     - 0.8719
     - 0.5371
     - 1.3422
     - 0.4627
     - 2.7545
     - 1.391
     - 0.7981

The IP's power covers the core, the buffer and the bias branch. The design
splits it into a 1.0 mA tail, two 0.125 mA followers and the reference,
replica and bias branches, with 3 uA for VCLAMP and 0.4 uA for the off slice
of code 011. Over the window the supply current drifts by -0.602% at tt,
0.086% at ss_cold, -0.615% at ss_hot and -0.160% at ff_hot, inside the
bench's 1% bound. Outside the specification's corners, the frequency at
code 011 and 0.9 V moves with the MIM corner, which the note on crossing
corners tabulates for the circuit before the RF ground plates and the clamped
bank.

Peak device voltages
--------------------

The tank nodes swing about VDD, so the varactors and the pair see more than
the 1.98 V rating of the 1.8 V devices (design review, finding DR10). The
off bank switches did too while the bank pulled their terminals up to VDD.
Three peaks are taken from start-up transients:

- the varactor V_GS, the higher of TP and TN less VTUNE,
- the pair's V_DG, TP less the gate of the device whose drain is TP,
- the off MSB bank switch from its gate (B2) to its terminal (SP2), which
  the code 000 runs alone give. At code 111 the switch is on, with its gate
  at VDD and its terminal near VSS, and the table marks it on.

Each is given over the whole 300 ns record, start-up overshoot included, and
over the settled window from 200 to 299 ns alone. The bank switch's record
peak is its terminal against VSS, which at code 000 differs from the
gate-to-terminal reading by the ripple on B2. Over the settled window the two
peaks differ by 2.1 mV at most. The last figure column is the lowest voltage
of the switch's terminal over the record. The rows marked CI are the start-up
bench of the CI run of commit a8004ec at code 111 and 0.3 V and at code 000
and 1.5 V. That bench prints the record peaks, the bank switch's settled peak
and its terminal's lowest voltage, and the datasheet script prints the other
settled peaks from the same waveforms. The rows marked datasheet are the peaks
bench of the datasheet configuration at the other two ends of the code and
VTUNE range, started at 12:27 UTC on 2026-12-25 on commit b771aaf, which
prints all of them. All are on the extracted core.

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
     - Bank terminal, lowest (V)
     - Run
   * - tt
     - 111, 0.3 V
     - 1.945
     - 1.8567
     - 1.8201
     - 1.4210
     - on
     - on
     - -
     - CI
   * - tt
     - 000, 1.5 V
     - 1.0496
     - 0.9149
     - 2.2545
     - 1.8773
     - 1.9102
     - 1.8571
     - 0.049816
     - CI
   * - tt
     - 000, 0.3 V
     - 2.2037
     - 2.0672
     - 2.0961
     - 1.757
     - 1.7987
     - 1.7487
     - 0.050117
     - datasheet
   * - tt
     - 111, 1.5 V
     - 0.76496
     - 0.67842
     - 1.8206
     - 1.4775
     - on
     - on
     - -
     - datasheet
   * - ss_cold
     - 111, 0.3 V
     - 1.8573
     - 1.7079
     - 1.6414
     - 1.2885
     - on
     - on
     - -
     - CI
   * - ss_cold
     - 000, 1.5 V
     - 1.0697
     - 0.8000
     - 2.2995
     - 1.7637
     - 1.8111
     - 1.6713
     - 0.020756
     - CI
   * - ss_cold
     - 000, 0.3 V
     - 2.1552
     - 1.9051
     - 2.0949
     - 1.6046
     - 1.6651
     - 1.5319
     - 0.021211
     - datasheet
   * - ss_cold
     - 111, 1.5 V
     - 0.72795
     - 0.54892
     - 1.7209
     - 1.3642
     - on
     - on
     - -
     - datasheet
   * - ss_hot
     - 111, 0.3 V
     - 1.7145
     - 1.6186
     - 1.639
     - 1.1122
     - on
     - on
     - -
     - CI
   * - ss_hot
     - 000, 1.5 V
     - 0.90421
     - 0.7094
     - 2.1083
     - 1.6036
     - 1.7151
     - 1.672
     - 0.013755
     - CI
   * - ss_hot
     - 000, 0.3 V
     - 2.0173
     - 1.842
     - 1.9127
     - 1.4785
     - 1.5885
     - 1.5568
     - 0.014275
     - datasheet
   * - ss_hot
     - 111, 1.5 V
     - 0.54076
     - 0.43893
     - 1.639
     - 1.1565
     - on
     - on
     - -
     - datasheet
   * - ff_hot
     - 111, 0.3 V
     - 2.1145
     - 1.9876
     - 1.9927
     - 1.5264
     - on
     - on
     - -
     - CI
   * - ff_hot
     - 000, 1.5 V
     - 1.1936
     - 1.0088
     - 2.5287
     - 1.9471
     - 2.0504
     - 1.8644
     - 0.072295
     - CI
   * - ff_hot
     - 000, 0.3 V
     - 2.404
     - 2.2038
     - 2.438
     - 1.8728
     - 1.9849
     - 1.7972
     - 0.072691
     - datasheet
   * - ff_hot
     - 111, 1.5 V
     - 0.89715
     - 0.78253
     - 2.0028
     - 1.5549
     - on
     - on
     - -
     - datasheet

We read the table as follows:

- Code 000 at 0.3 V, which the start-up bench does not run, is the worst
  setting for the varactor. It puts the larger swing of code 000 (1.174 V
  against 0.75657 V for code 111 at tt) on top of the lowest VTUNE, and the
  settled V_GS exceeds 1.98 V on every cycle at tt (2.0672 V) and at ff_hot
  (2.2038 V). It stays under the rating at ss_cold (1.9051 V) and ss_hot
  (1.842 V). The clamped bank loses less than the pulled-up one did, so the
  swing of code 000 and this V_GS are a little higher than in the CI run of
  commit 326475e (2.0442 V at tt and 2.1885 V at ff_hot). Code 111 at 0.3 V,
  which finding DR10 cites, stays below the rating once settled at tt,
  ss_cold and ss_hot. At ff_hot it reaches 1.9876 V, 7.6 mV above the
  rating.
- The off bank switch stays under 1.98 V on every settled cycle at every
  corner and setting. Its largest settled peak is 1.8644 V, at ff_hot, code
  000 and 1.5 V, where the pull-ups of commit 326475e gave 2.3322 V. During
  the start-up overshoot its terminal passes the rating at ff_hot alone,
  with 2.0504 V at 1.5 V and 1.9849 V at 0.3 V. The terminal never falls
  below VSS, and its lowest value is 0.013755 V, at ss_hot, code 000 and
  1.5 V.
- The pair's V_DG exceeds 1.98 V only during start-up, before the settled
  window. Settled, its largest value is 1.9471 V, at ff_hot, code 000 and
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
the swing. Fitted on the buffer schematic in the CI run of commit a8004ec,
it is 2.7 fF at ff_hot to 3.7 fF at ss_cold at 1 V of swing.
The amplitude follows from the tail current and the loaded R_p, through the
pair's fundamental current, which saturates with the swing. R_p holds the
inductor's series loss at the frequency and a parallel loss for each bank
slice. Frequency and amplitude are solved together in four rounds.

Every parameter comes from runs at the same corner. The inductor is read from
an .ac run of its block and the varactor from a C-V sweep of its schematic
about VDD. The bank's capacitance and loss for each code come from .ac runs of
the enabled whole circuit, with the extracted core, at every code and VTUNE.
The bank's off slices are driven at the pair's swing on the bank schematic,
with the clamp and sink gates held at the VCLAMP and mirror-gate voltages of
the pair block's operating point, and the swing pumps their terminals up for
40 ns, at a 2 ps step, before the window is read. The pair block (the pair,
tail and buffer schematics) is driven at three amplitudes and two
frequencies, which also gives the buffer's term. The fit never sees a
transient of the whole oscillator. An off slice now loses almost nothing, so
a free fit can put the parallel loss of code 000 just below zero through the
error of the pair's small-signal conductance. The parallel losses are
therefore fitted by non-negative least squares, and at ss_hot the loss beside
the inductor comes out at zero. The ss_hot card was refitted for commit
afe7728 and every card for commit a8004ec. In the CI run of commit a8004ec
each corner's fresh fit equals the committed card in model/fit/ in every
parameter to the nine printed digits, and the bench's card_drift_pct is 0 at
every corner.

The model bench then compares the model with transistor transients of the
whole circuit, on the extracted core, at codes 000, 011 and 111 at 0.3 and
1.5 V. In the same run the model's frequency lies from 0.225% below to
0.017% above the transistors', and it is below them at every point except
code 000 and 1.5 V at ss_cold. The worst point of each corner is 0.2250% at
tt, 0.2157% at ss_cold, 0.2172% at ss_hot and 0.1747% at ff_hot, inside the
0.25% limit, and lies at code 111 and 1.5 V except at ff_hot (code 011 and
0.3 V). Over the same points the model's amplitude is 8.6% below to 0.6%
above the transistors', and its supply current, one value for each corner,
is 0.1 to 5.2% above theirs. The model's tuning curves and Kvco for the
present cards are under Tuning and Kvco and supply pushing. The note on the
model sweep gives them for the cards of commit f6227d6, which have been
refitted in four later commits, and was not rerun.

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
     - The carrier divided by 32, 67 to 88 MHz over the tuning range and 68
       to 83 MHz over the trials of a search
   * - target[11:0]
     - input
     - Channel in MHz less 1, held at start
   * - band[2:0]
     - output
     - Band code to B2..B0, the trial code during the search
   * - busy
     - output
     - High from start until done or fail rises
   * - done
     - output
     - High from the result to the next start
   * - fail
     - output
     - High from a search that the checks stopped to the next start. done
       stays low, and band holds the code of the last trial

The count crosses into the reference domain by a request and acknowledge
handshake, each through a two-flop synchroniser, and is read only once the
acknowledge has fallen. The target is the channel less 1 MHz, so that a
count one edge high cannot pick a band that starts above the channel.

A dead or faulty divided clock must not give a result. The search therefore
ends with fail high and done low, and busy falls, when any of three checks
fails:

- A trial's count lies below 2100 or above 2750. On the model cards of
  commit a8004ec at 0.4 V the trials run from 2183 MHz (code 110 at ss_hot,
  2158 MHz by the tank .ac) to 2640 MHz (code 000 at ss_cold). The floor
  lies 58 counts under the lower figure and the ceiling 110 counts over the
  higher, for a refit of the bank (about 10 MHz) and for the low-power mode,
  whose smaller pair capacitance raises the frequency. A clock that is
  stopped before a window counts zero.
- The acknowledge is still high 8 reference cycles after the window's end,
  which is what a clock that stops inside a window or just after the request
  falls gives. A working divided clock at the floor (2100 MHz of carrier,
  65.6 MHz divided) brings it down within 5 cycles: three divided edges and
  two reference flops, each with a cycle of phase. The timeout passes any
  divided clock above 26 MHz.
- A trial's count does not fall as the code rises. A higher code adds
  capacitance, so each trial's count is compared with the previous trial's
  in the direction of the two codes. The first trial has no such check.

fail is cleared at the next start, and done and fail are never high
together. The synthesizer should not use band after fail.

Note that the checks cannot tell a divider that misses a fixed share of the
edges in every band from a slower VCO. With 5% of the edges missed, code 011
of the behavioural VCO reads 2315 instead of 2437. That is inside the bounds
and close to code 011 at ss_hot (2320 MHz on the model card), and the counts
still fall with the code, so a search for 2440 MHz ends with done on code
001, whose band starts at 2531 MHz and cannot reach the channel. The
synthesizer sees this only as a loop that does not lock. A divider that
misses edges in the upper bands alone breaks the order of the counts, and
the search ends with fail.

The bandsel_sim bench of the CI run of commit a8004ec checks the rule in
ngspice. The logic runs under Icarus Verilog through d_cosim around the
model, and searches every channel from 2.402 to 2.480 GHz in 2 MHz steps
with each corner's card. A channel fails unless the model puts it inside the
picked band with VTUNE from 0.4 to 1.4 V, and a search that ends with fail
counts as a failure. No channel fails, and no search ends with fail. The
bands picked and the smallest distances of a channel from the ends of its
band, both from the model frequencies that the bench prints for each card,
are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes picked
     - Above f(0.4 V) (MHz)
     - Below f(1.4 V) (MHz)
   * - tt
     - 100, 011, 010
     - 1.2
     - 64.6
   * - ss_cold
     - 110, 101, 100
     - 2.3
     - 87.4
   * - ss_hot
     - 010, 001
     - 2.3
     - 64.8
   * - ff_hot
     - 010, 001
     - 1.6
     - 32.3

The small distance above f(0.4 V) is the rule at work, because the search
picks the band whose bottom lies just under the channel. The loop then
settles above 0.4 V, and the margin at the top of the window serves only a
warming die, whose carrier falls.
At ss_cold, code 101 starts 0.6 MHz under the 2410 MHz channel, inside the
1 MHz that the target leaves for a count one edge high, and the search took
code 110 for that channel. With the refitted cards ss_hot picks 010 and 001
alone, where the cards of commit 326475e also picked 000.

The same bench runs a self-checking search testbench and a reset testbench,
both under Icarus Verilog. The search testbench drives the logic from a
behavioural VCO whose divider can be stopped at once, set to divide by 16,
or made to miss VCO edges. A faulty case passes when the search ends with
fail, done low and busy low within 100 us (three trials, each with its drain
timed out). Each faulty case and the reset are followed by a search with a
good clock, which must clear fail at start and end with done on code 011 for
2440 MHz. Every faulty case runs at a target of 2440 MHz. In the CI run of
commit a8004ec it gave:

.. list-table::
   :header-rows: 1
   :widths: 30 22 18 30

   * - Case
     - Outcome
     - End after start (us)
     - Trials, code and count
   * - Every code at its boundary and one below, targets 2000 and 3000 MHz
       (18 searches)
     - done on the expected code, every count exact
     -
     -
   * - Clock stopped 1 us before start
     - fail, count under the floor
     - 32.56
     - 011 0
   * - Clock stopped 10 us into the second window
     - fail, acknowledge timeout
     - 65.41
     - 011 2437
   * - Clock stopped 1 ns after the third request falls
     - fail, acknowledge timeout
     - 98.03
     - 011 2437, 001 2531
   * - Divider at divide-by-16
     - fail, count over the ceiling
     - 32.62
     - 011 4095 (the counter saturates)
   * - Every 20th VCO edge missed
     - listed miss, done on code 001
     - 97.97
     - 011 2315, 001 2405, 000 2452
   * - 5% of VCO edges missed at random (fixed seed)
     - listed miss, done on code 001
     - 97.91
     - 011 2313, 001 2406, 000 2452
   * - 5% of VCO edges missed above 2450 MHz
     - fail, counts out of order
     - 65.31
     - 011 2437, 001 2407
   * - Reset 10 us into the second window
     - idle, with busy, done and fail low 0.5 us after release
     -
     -

The testbench made 34 searches, caught 5 faulty clocks and gave no failure.
A search that ends as expected prints nothing, so the run gives no time for
the 18 good searches. The two cases of uniformly missed edges are listed
misses. The bench prints each with its case and counts them as
listed_misses (2), apart from failures, and they do not fail the row. A
planted fault that rejects a count equal to the target makes the search
testbench give 7 failures, and CI's fault run of the same commit caught it.

The reset testbench checks fail with the other outputs, and adds a search
with the VCO stopped 10 us into the first window, which must end with fail,
and a search after it, which must end with done. It also runs on the netlist
synthesised by Yosys onto the kit's sky130_fd_sc_hd cells, and fails on any
unknown output. Neither the RTL nor the netlist gave one, over 11979 samples
each.

The bandsel_flow bench takes the block through the OpenROAD flow scripts on
sky130_fd_sc_hd, on a 100 x 100 um die. clk_ref is timed at 31.25 ns and
vco_div at 11.0 ns (91 MHz), with a 5% derate, at a slow corner (ss, 1.60 V,
-40 C) and a fast corner (ff, 1.95 V, -40 C). The kit has no 1.98 V view of
these cells, so the fast corner is the fastest view it has. In the CI run of
commit a8004ec the block synthesises to 454 cells (4539 um2), and its setup
and hold slack are in the Results table.

Not yet run
-----------

- A periodic noise analysis of the phase noise, which ngspice cannot run,
  and any figure for oxide reliability.
- The following were not rerun after the bank was clamped in commit
  b771aaf, and each still holds runs of earlier circuits: the note on supply
  pushing, Kvco and band overlap (supply pushing, small-signal Kvco and the
  tank .ac band edges), the note on the model sweep, the note on crossing
  corners and the review runs of ``make review``.
- CI does not run the benches pair_op, startup_nokick, load_doubled,
  tank_ac, pushing and rf_ground, which no row uses, and none of them was
  run for this note.

Layout
------

.. image:: cavlo_core_layout.png

The drawn core measures 162.2 x 130.7 um, a bounding box of 21199.54 um2,
in the CI run of commit a8004ec. The bank's clamp switches, followers, sinks
and inverters and the clamp's bias fit inside the same box as before. DRC,
LVS (102 devices and 11 ports) and extraction of the core (``signoff run
signoff/cavlo_core.toml``) passed in the same run. The six plates of VTUNE
stand in a column of three outside each supply spine, and the plates of B2
to B0 in a column on each side of the bank. The inductor is placed outside
the core, and TP and TN leave on top metal towards it. The plot is made by
``make layout_plot``, and the one above by its script from the GDS of the CI
run of commit a8004ec.

Plots
-----

``datasheet/plots.py`` makes the tuning, Kvco, start-up and phase-noise
plots in this note. It reads the ``spec`` folder of a sign-off run
(``values.csv``, the start-up waveforms at tt and the phase-noise logs), the
logs of the datasheet's own runs and the model's tuning curves that
``datasheet/model_tuning.py`` writes. It prints the settled peak voltages of
the start-up runs and the gap between the model and the tank .ac at each
corner, and fails if a Leeson curve does not pass through the estimate that
the run printed at 1 MHz.

``datasheet/model_tuning.py`` compiles the model with OpenVAF and runs one
ngspice operating point per corner, with one model instance for every code
and VTUNE, so every point is a fresh solution. It reads the committed cards
in ``model/fit/`` and the corners' supplies in the limits file, fails if a
card's vdd differs from its corner's, and fails on a missing or unread value,
a model that does not oscillate, or a curve that does not rise with VTUNE. It
writes ``build/datasheet/model_tuning.txt`` and its tables to
``build/datasheet/model_tuning_table.txt``.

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
note were started at 12:27 UTC on 2026-12-25, after the core was drawn
again, on the working tree that was committed as b771aaf at 12:28. No file
under ``ip/``, ``benches/``, ``signoff/``, ``layout/`` or ``datasheet/``
changed between their start and that commit, and the merged netlist of the
core that they simulated holds the same devices and capacitances as that of
the CI run. Every run ended with figures. The plots in this note were then
made from the CI run of commit a8004ec with::

    make datasheet_model
    python3 datasheet/plots.py --run CI/build/signoff/cavlo/spec --tuning build/datasheet \
        --model build/datasheet/model_tuning.txt --out doc

where CI is the checkout that the CI run used. ``make datasheet`` does the
same after rerunning ``datasheet_runs``, with the sign-off run given as
``DATASHEET_RUN``. Without ``--run``, the script reads
``build/signoff/cavlo/spec``, which ``make signoff`` leaves.
