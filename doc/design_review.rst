Design review
=============

The first round of the design review read the requirements and the plan
before any design work. Each finding below keeps its identifier, and each
names the run that now covers it. Unless a row says otherwise, the run is one
bench at one corner from ``make -j4 review`` on the extracted core, with the
buffer and inductor as schematic netlists, and the figures are those that it
printed. The review ran from 00:39 to 00:53 UTC on 2026-12-25 on commit
b57b29c. The pair_op case failed there, because its deck still used the
pair's port list from before the gate nodes became ports, and it was rerun
alone with the corrected deck after the review.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR1
     - Code 111 at 0.3 V does not reach 2.400 GHz at ss_cold, because the
       kit's low MIM corner moves the plates by -13 to -15%
     - high
     - Tank sized for about 0.82 pF at code 111 and 0.3 V at tt
     - coverage at ss_cold: f_low_ghz = 2.334 against a limit of 2.400
   * - DR2
     - Adjacent bands overlap by only 2 to 5% of a step at ff_hot, where the
       step grows and the varactor's swing shrinks
     - high
     - 28 fF steps, varactor sized for ff_hot
     - model at every corner (``make model_cards``): band_overlap_pct is
       125.68% at tt, 164.94% at ss_cold, 103.91% at ss_hot and 68.39% at
       ff_hot, each at codes 011 and 100, against at least 20%. The tank
       .ac of ``make pushing`` at ff_hot gives 92.0% for the same pair.
       Its table of f(k+1, 1.5 V) against f(k, 0.3 V) is in the note on
       supply pushing
   * - DR3
     - Start-up at ss_cold takes 140 to 230 ns, because the reference, VGB
       and the gate nodes charge one after another
     - high
     - VGB driven by an amplifier with a pfet pull-up, gate RC near 8 ns
     - startup at ss_cold, code 111 at 0.3 V: IREF settles in 5.0 ns, the
       mirror gate 25.9 ns, NB 59.3 ns, VGB 103.3 ns, gate node 97.5 ns,
       supply current 112.0 ns, t90 94.2 ns. At ss_hot: 7.4, 22.7, 51.4,
       111.2, 109.3, 129.2 and t90 101.6 ns. The amplitude reaches 90%
       before the supply current is within 10% of its final value.
       The IP's supply current stands in for the tail current, because a
       device current cannot be probed by name in a sign-off run
   * - DR4
     - A single kick at the EN edge dies before the pair has gain, so the
       symmetric schematic starts from round-off or never
     - medium
     - 10 mV differential kicks every 20 ns from the EN edge to 102 ns
     - startup at tt: t90 = 79.3 ns with the kicks. startup_nokick:
       t90 = 95.7 ns at tt, 108.4 ns at ss_cold and 129.3 ns at ss_hot, so
       the two differ. Without kicks the extracted core still starts at
       the slow corners, from the asymmetry of the bias ramp, within the
       200 ns limit
   * - DR5
     - Model frequency misses the transistors by more than 0.25%
     - high
     - Zero-phase tank frequency with the inductor's resistance, the pair's
       describing-function capacitance, 2 ps transients
     - model at every corner (``make model_cards``): freq_error_pct is
       0.1505% at tt, 0.2538% at ss_cold, 0.1382% at ss_hot and 0.2951%
       at ff_hot against 0.25%, the worst of codes 000, 011 and 111 at 0.3
       and 1.5 V. The row stays pending after three attempts (see the
       design failure notes). The terms at tt are in the table below
   * - DR6
     - A shared bench supply counts the divider load's current in the IP's
       power
     - medium
     - The IP and the load have their own supplies
     - load_doubled at tt: total_mw = 2.5105 with the load's tail as drawn
       and 2.5112 with it doubled, while load_mw goes from 0.724 to 1.346
   * - DR7
     - A pair wide enough for a loop gain of 2 at ss_hot adds 200 to
       330 fF to the tank
     - medium
     - Pair sized first from its own .op and .ac, 200 um a side
     - pair_op at ss_hot, on the cavlo_pair schematic alone, 1 mA tail at
       0.4 V: gm = 8.17 mS a side, Cgg = 127 fF, Cgd = 1.0 fF (intrinsic,
       as the model reports them), gate node 959 fF, divider ratio 0.621,
       differential tank load 204 fF and -2.38 mS
   * - DR8
     - F from the .noise ratio may be 5 to 6 or worse, which eats the
       phase-noise margin at ss_hot
     - medium
     - Budget of F = 5.5, decided by the first run at ss_hot
     - phase_noise at ss_hot: F = 6.01, Q_L = 9.89, Rp = 956 ohm,
       amplitude 0.954 V, -117.2 dBc/Hz, figure of merit 181.5 dB. The pair
       gives 82% of the noise power, the inductor 14% and the buffer 4%
   * - DR9
     - Small pull-ups on the off bank switches carry the tank swing and
       lower Rp at code 000
     - medium
     - Pull-ups 8 um long, well above 80 kohm
     - tank_ac at tt with EN low: Rp = 1208 ohm at code 000 and 911 ohm at
       code 111
   * - DR10
     - At ff_hot the tank peaks near 2.3 V, above the 1.98 V rating of the
       varactor, the off switches and the pair
     - medium
     - Peak voltages printed by the start-up bench, to be stated in the
       datasheet
     - startup at ff_hot: varactor V_GS 2.09 V (code 111, 0.3 V), pair
       V_DG 2.57 V and off bank switch 2.57 V (code 000, 1.5 V), over the
       whole record with the start-up overshoot. Over the settled window
       of the same CI waveforms, only the off bank switch stays above
       1.98 V on every cycle (2.34 V at ff_hot). The datasheet's peaks
       bench at code 000 and 0.3 V, which the start-up bench does not run,
       gives a settled varactor V_GS of 2.03 V at tt and 2.17 V at ff_hot.
       With the RF ground of VTUNE in place (CI run of 326475e), the
       settled varactor V_GS at code 111 and 0.3 V also reaches 1.9862 V at
       ff_hot, 6 mV above the rating. Oxide reliability is not judged here
   * - DR11
     - The buffer's output common mode of 0.75 to 0.85 V starves a
       DC-coupled divider input pair at ss_cold
     - medium
     - Load input pair coupled through MIM with its own gate bias, buffer at
       0.125 mA a side
     - whole at ss_cold: output common mode 0.914 V, load tail V_DS
       0.329 V, buffer output 0.524 V
   * - DR12
     - The faults rerun their rows at every corner, so CI takes longer than
       planned
     - medium
     - The fault is aimed at the power row, which runs at tt only
     - The wall time of the whole CI is in the README

Findings of the second round
----------------------------

The second round of the design review followed the first cut. The runs
named below are on the extracted core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR13
     - The varactor gate sits at VDD, so a supply step moves the frequency
       as a tuning step does. The first cut moved -275 MHz/V at the
       2.44 GHz setting at tt
     - medium
     - Topology kept for the specification. Pushing and Kvco against VTUNE
       are printed at every corner by ``make pushing`` and will be stated in
       the datasheet
     - make pushing (tank .ac), recorded in the note on supply pushing:
       -269.5 MHz/V at tt (code 011, 1.079 V), -230.8 at ss_cold,
       -89.4 at ss_hot and -202.6 at ff_hot. Kvco at code 011 peaks at
       344 MHz/V at tt (1.10 V) and 440 MHz/V at ss_cold (0.90 V). The
       datasheet is not written yet (pending as datasheet)
   * - DR14
     - Power under mismatch at tt ran from 2.52 to 3.23 mW in 8 samples,
       from an 8 x 0.15 um reference and a 1 x 0.5 um buffer diode
     - high
     - Reference of two 5 x 0.5 um unit fingers between two halves of 50
       such fingers in the tail mirror. Buffer diode of two 1 x 0.5 um
       fingers with 25 in each sink. Project row power_mismatch
     - power_mismatch in ``signoff run signoff/cavlo.toml`` on commit
       860176f: 2.349 to 2.619 mW in 8 samples at tt, against 2.9 mW
   * - DR15
     - A matched mirror gate of several pF charges from 20 uA in more than
       100 ns, so the settled windows read a tail that is still rising
     - high
     - A source follower (xcharge) fills the mirror gate until a sense
       finger takes its pull-up current. The start-up bench prints the
       settling of every bias and fails if one settles inside its window.
       The whole bench fails on more than 1% supply-current drift across
       its window
     - startup in the same run: the mirror gate settles in 25.9 ns at
       ss_cold and 22.7 ns at ss_hot, NB in 59.3 and 51.4 ns, VGB in 103.3
       and 111.2 ns. whole: supply drift from -0.59 to +0.21% over the four
       corners and the 8 samples
   * - DR16
     - The flat extraction renames the nets that the benches probe inside
       the leaves, and an @m instance parameter of a pair device does not
       exist there, so startup and phase_noise print nothing
     - high
     - VGB, TAIL, GP, GN, SP2 and REFGATE are ports of their leaves and
       nets of cavlo_core, labelled in the layout. phase_noise takes the
       pair's gm from a cavlo_pair block run at the same corner and bias
     - Every transistor row of ``signoff run signoff/cavlo.toml`` on commit
       860176f is met on the extracted core at the four corners. pair_gm_ms
       is 9.73 at tt, 10.67 at ss_cold, 8.43 at ss_hot and 8.58 at ff_hot
   * - DR17
     - A band search at VTUNE = 0.9 V leaves too little tuning below the
       setting at ff_hot, so a channel just under a band's 0.9 V frequency
       cannot be reached
     - high
     - VTUNE held at 0.4 V during the search, and the highest-frequency
       code whose frequency there does not exceed the target picked by a
       binary search. Every channel must then be reached with VTUNE inside
       0.4 to 1.4 V
     - Not yet run. The band-select logic and its bench are pending
       (band_select_logic), and the rule is written into that row
   * - DR18
     - The VGB amplifier is the IP's one feedback amplifier, and its
       stability was shown only by a review run
     - medium
     - Locked row vgb_stability at every corner in CI. On the extracted
       core the 50 fF Miller capacitor gave 10.02% at tt, so it was raised
       to 100 fF (see the design failure notes)
     - vgb_stability in the same run: 0.07 to 0.87% of overshoot, the
       worst at tt, against 10%
   * - DR19
     - An AC-coupled varactor would remove DR13's pushing, but its
       gate-bias resistors modulate the carrier at the full Kvco, its bias
       needs about 290 ns to charge the varactor gates, and it has under
       0.15 V of headroom at ss_cold
     - high, if taken
     - Deferred until the specification stands, because the topology of
       DR13 meets every row and the coupled varactor adds a noise term
       that the Leeson estimate does not show
     - None. Nothing of it is built

Terms of the model
------------------

The model bench at tt also prints the worst error of the six points with
each term of the model switched off. The figures are from
``signoff sim signoff/cavlo.toml model --corner tt`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Term switched off
     - freq_error_pct at tt
   * - None
     - 0.1505
   * - Inductor series resistance
     - 0.636
   * - Varactor C-V averaged over the swing
     - 0.580
   * - Pair describing-function capacitance
     - 1.952
   * - Harmonic shift
     - 0.152
   * - Off-slice bank term
     - 0.1505

The pair's describing-function capacitance is the largest term, 13% below
its operating-point value, where the plan expected 0.3 to 0.9% of
frequency. The harmonic shift is about 0.002%. The off-slice bank term does
not move the worst point at tt, which is code 111 with every slice on. Every
parameter comes from block runs, but the pair's swing and frequency terms and
the bank term were added after the first comparisons with the transistor
transients at tt and ss_cold.

Stability of the VGB driver
---------------------------

VGB is held by a feedback amplifier with a pfet pull-up, so its stability is
shown by the vgb_step bench. It draws a 20 uA step from VGB while the
oscillator runs, and the response is averaged over 2 ns to remove the
carrier. The loop gain and phase margin themselves are not simulated,
because the loop closes inside the block.

.. list-table::
   :header-rows: 1

   * - Corner
     - VGB
     - Dip
     - Final shift
     - Overshoot
     - 90% settling
   * - tt
     - 0.970 V
     - 99.7 mV
     - 10.9 mV
     - 0.87%
     - 6.2 ns
   * - ss_cold
     - 0.966 V
     - 82.2 mV
     - 10.1 mV
     - 0.35%
     - 14.2 ns
   * - ss_hot
     - 1.011 V
     - 121.8 mV
     - 13.2 mV
     - 0.09%
     - 19.0 ns
   * - ff_hot
     - 0.968 V
     - 121.3 mV
     - 11.6 mV
     - 0.07%
     - 22.4 ns

These are the review's vgb_step runs on the extracted core, with the 100 fF
Miller capacitor. The same bench with 50 fF gave 10.02% at tt on the
extracted core and 0.6% on the schematic, which is why the capacitor was
doubled (see the design failure notes). The larger capacitor deepens the
dip and slows the settling at the slow and hot corners, and the overshoot
row vgb_stability stays met with more than 9% of margin.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 28 30

   * - Case
     - Failing case
     - Status
     - Run or rule
   * - 1
     - A band search at VTUNE = 0.9 V picks a code that cannot lock at
       ff_hot, because the varactor is fully inverted there
     - Not built yet
     - The band-select logic is pending. Its rule, from DR17 below, is to
       hold VTUNE at 0.4 V during the search and to pick, by binary search,
       the highest-frequency code whose frequency there does not exceed the
       target. Every channel must then be reached with VTUNE inside 0.4 to
       1.4 V, checked with the model at all four corners
   * - 2
     - The divider input pair is starved at ss_cold while the function rows
       still pass
     - Fixed
     - The load is AC-coupled with its own gate bias. The whole bench gives
       no out_amplitude_v unless each load output reaches its supply to
       within 10% of its swing, and the row load_tail_headroom holds the
       load's tail V_DS at 0.2 V or more at every corner

Third round
-----------

The third round reran the landed IP from a clean clone and read its run
folders. Its findings are answered by the runs named below, made on
2026-12-25 from the working tree that became the commit after 949d0a4, and
for DR22 and DR23 by the CI run of commit a8004ec (SIGNOFF PASS for both
configurations, 89.5 CPU minutes). DR25 and DR26 belong to the low-power
mode and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR20
     - model_agreement missed at ff_hot (0.2951%) and ss_cold (0.2538%)
     - high
     - The residual was split by path (see DR27 and the design failure
       notes). The circuit got an RF ground on VTUNE and the bits, and the
       model's pair term took the growth of the buffer's input capacitance
       with the swing, fitted from the pair block run
     - ``make model_cards``: freq_error_pct 0.2245 at tt, 0.2202 at
       ss_cold, 0.2145 at ss_hot and 0.1700 at ff_hot, against 0.25
   * - DR21
     - bandsel_sim judges a stale card after any change to the circuit
     - medium
     - The model bench prints card_drift_pct against the committed card at
       every code and VTUNE 0.4 and 1.4 V. Project row card_drift, 0.01% at
       every corner
     - ``signoff sim signoff/cavlo.toml model --corner tt`` with the RF
       ground drawn and the cards of 949d0a4 still committed:
       card_drift_pct = 0.04842, a fail. The first ``make model_cards``
       after the pair term changed gave 0.29 to 0.43% against the same
       cards
   * - DR22
     - Band select with a stopped or edge-dropping VCO clock ends on a wrong
       code with done raised, or hangs
     - medium
     - fail output: a count outside 2100 to 2750, an acknowledge still high
       8 reference cycles after the window, or counts that do not fall as
       the code rises end the search with fail high and done low
     - bandsel_sim in the CI run of a8004ec: failures = 0 over 34 searches,
       with a clock stopped before start, inside a window and just after
       the request falls, a divide-by-16 clock and a reset during a search
       all caught. A divider that misses 5% of its edges in every band
       (every 20th, or at random) still ends with done on code 001: two
       listed misses, printed apart from the failures, because no count
       check can tell it from a slower VCO
   * - DR23
     - Off bank switches above their rating at ff_hot, and slow to settle
       after a code change
     - high
     - Off slices clamped from below by a follower from VDD whose gate sits
       a diode drop above VGB, and held down by a 0.2 uA sink. A mid-rail
       through a long nfet was tried first and missed both the rating and
       the settling (design failure notes)
     - CI run of a8004ec: bank_switch_peak 1.671 to 1.864 V (1.98 V max),
       bank_terminal 0.014 V lowest (0 V min), band_switch 0.0012 MHz at
       ss_cold and 0.0010 MHz at ff_hot (0.5 MHz max), against 2.18 V at
       tt and 1.94 MHz at ss_cold with the pull-ups
   * - DR24
     - CI needs about 110 minutes on a 2-core machine, because the
       per-finger extraction makes each transient five times slower
     - high
     - Magic's extraction with identical parallel fingers merged into one
       device with m and mult, through the sign-off's extracted key
     - whole, startup and model at tt and ff_hot on both netlists, recorded
       in the note on the merged extraction: frequency within 0.002%,
       amplitude within 0.04%, t90 and power equal, 5.5 to 13.7 times less
       CPU. The CI run of 7962600 took 61.4 CPU minutes and 776 s on 8
       cores
   * - DR25
     - A halved LP tail misses the amplitude row at ss_hot
     - high
     - LP tail sized from LP runs
     - Not built; the low-power issue
   * - DR26
     - An LP card fitted at full bias would be 0.4 to 0.5% off
     - medium
     - Pair and swing terms fitted at each mode's tail current
     - Not built; the low-power issue
   * - DR27
     - The frequency depends on the RF impedance of whatever drives VTUNE
       and the bits: ideal sources against the benches' 1 kohm move the net
       tank susceptance by -5.4 fF at code 111 and 0.3 V and +4.0 fF at code
       000 and 1.5 V at ff_hot
     - high
     - MIM plates to VSS inside the core: 5.9 pF on VTUNE and 1.26, 0.70 and
       1.15 pF on B2, B1 and B0, drawn beside the tank and outside the supply
       spines. The datasheet gives the pins' input capacitance
     - rf_ground at ff_hot before the plates (frozen netlist of 949d0a4):
       ideal minus 1 kohm -5.448 fF at code 111 and 0.3 V, +3.865 fF at code
       000 and 1.5 V. With the plates: -0.042 and +0.131 fF at ff_hot,
       +0.097 and +0.032 fF at ss_cold, against 0.5 fF

Fourth round: the amplitude loop
--------------------------------

The fourth round read the plan for an amplitude loop. The loop is designed
and drawn as its own cell but is not yet placed in the core, so most of its
findings have a design answer and no sign-off run on the core yet. Figures
are from ``make loop`` (from the leaves' schematics) and the level bench (on
the extracted cell), as given in the note on the amplitude loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR28
     - IREF through res_high_po carries the sheet's corner (+16% hot, -14%
       cold), wider than the 0.42 to 0.58 V window
     - high
     - Sinks cascoded from REFTOP, and a replica at a quarter of the
       followers' density, which cancels the detector's own spread. The
       sheet's own corner is not cancelled
     - Level bench, extracted cell: 0.426 V at ss_cold to 0.562 V at ff_hot,
       row level_target met. make loop: held swing 0.43 to 0.59 V, outside
       the window only at ff_hot with code 000 at 1.5 V (0.592 V). Not run
       under mismatch
   * - DR29
     - Settled windows opening inside the loop's settling
     - high
     - Not built: the product's benches still run the fixed tail
     - make loop prints the supply drift over 200 to 279 ns: up to 0.20% at
       tt, 0.28% at ss_hot, 0.17% at ff_hot and 1.56% at ss_cold, against
       0.2%
   * - DR30
     - A loop fast enough for 200 ns passes its own noise at 1 MHz
     - high
     - Fast integrating loop after EN, then TG held on the mirror's gate once
       the error has stayed in a dead band for about 400 ns, so no loop
       device reaches the tail at 1 MHz; the dead band reopens the fast loop
     - make loop: within 2% by 109 to 211 ns at tt, ss_hot and ff_hot and by
       172 to 260 ns at ss_cold, against 200 ns. The held TG drifts 0.3 to
       1.1 mV/us in the transient, mostly integration error; an operating
       point gives at most 4.2 pA at TG at ff_hot, about 2.5% of the tail in
       1 ms. The FM term, the level step and the 1 MHz tone are not built
   * - DR31
     - The phase-noise operating point with the loop
     - high
     - With a held TG the bench holds TG at its own start-up value
     - Not built
   * - DR32
     - CI time with the loop
     - medium
     - Third start-up setting at tt and ff_hot only, presets instead of longer
       transients
     - Not built. In scratch runs the first loop nearly doubled the time of a
       schematic transient of the whole circuit (19.2 s against 10.6 s for
       300 ns at tt). The CI run of 5a8a9f0 on this machine took 40.0 CPU
       minutes
