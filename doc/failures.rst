Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and
its fix. Figures are from the schematic unless an entry names another
netlist.

Bank switch shorted to its control pin
--------------------------------------
The first bank netlist named the switch terminals ``b0`` to ``b2``. ngspice
folds case, so these were the bit pins ``B0`` to ``B2``, and each slice's
switch had one side tied to its own gate drive. The bank .ac showed a Q of 5
and almost no step between codes. The terminals are now ``sp0`` to ``sp2``
and ``sn0`` to ``sn2``, and the bank Q is 80 to 120 at 2 to 3 GHz with bits
101 on.

Pair too wide for the tank budget
---------------------------------
The pair was first sized at 400 um a side from the plan. Its .ac at ss_hot
(benches/pair_op.sp, run by hand in ngspice's default mode) gave 318 fF of differential tank capacitance and a
divider ratio of only 0.48, which left too little room for the bank and the
varactor inside 0.56 pF at code 000. At 200 um a side the pair gives 8.4 mS
instead of 9.2 mS, a divider ratio of 0.62 with the same C1, and 227 fF, so
the pair was halved.

Band too high after the first tank sizing
-----------------------------------------
With the planned bank plates, the tank .ac at tt put code 111 at 2.47 GHz and
code 000 at 3.08 GHz, because the slice step came out at 23 fF and the fixed
capacitance was short. The plates were widened by 11% (28 fF a step) and the
fixed MIM was raised to 2 x 125 fF. The first transient of the whole circuit
then ran at 2.41 GHz at code 011 and 0.9 V, because the large-signal
frequency lies about 1% under the small-signal one, so the fixed plates were
trimmed to 7.9 um, which put the whole circuit at 2.440 GHz.

Noise factor read at a disabled operating point
-----------------------------------------------
The phase-noise bench first took its .op with EN low, because the bench
fixture drives EN from 0 V before its edge. The pair was off, so the
estimate came out with F = 0.99 and the pair's share near zero. The fixture
now takes the level before the edge as a parameter (``en_low``), and the
phase-noise decks set it to VDD, which gives F = 6.5 at tt.

Per-device noise summed as densities
------------------------------------
ngspice prints each device's noise contribution in V/rtHz, not in V^2/Hz.
The first share table added them as printed. The bench now squares each
contribution before adding it up by block.

VGB follower on a pfet flipped voltage follower
-----------------------------------------------
The first VGB driver was a pfet flipped voltage follower. At ff_hot it needs
VDD minus the shunt device's VSG below VGB, which does not fit, and VGB ran
to 1.46 V. An nfet follower cannot make 1.14 V from 1.62 V at ss_cold either.
VGB is now driven by a five-transistor amplifier with a pfet pull-up, which
holds VGB within 35 mV of its replica.

VGB tracking against the replica
--------------------------------
This one is open. The replica stands on IREF times a res_high_po, so its
source voltage moves with the resistor corner and with the pfet mirror that
feeds it. An .op of the core with EN high, in the sign-off's simulator mode,
puts VGB 45 mV over the pair's need at tt, 86 mV under it at ss_cold, 69 mV
over at ss_hot and 205 mV over at ff_hot, where the need is VGB for a 0.4 V
tail in the pair_op bench. The tail node stays between 0.33 and 0.58 V, so
the cascode keeps working and every measured row is met. A reference that
mixes a VGS with an IR drop should hold VGB within a few tens of mV. It has
not been tried.

Start-up measure voided by a bias diagnostic
--------------------------------------------
The start-up bench prints when IREF, VGB, a gate node and the supply current
settle after enable. These times explain t90 and are not rows, but a node
that never settled made the whole post-processing fail, so the rows lost
their figures too. A bias time that cannot be taken is now reported in the
log and left out, while t90, amplitude and ripple still fail the run when
they cannot be measured.

Tank common mode at ss_hot
--------------------------
The check that the tank nodes swing in antiphase first allowed a common-mode
to differential ratio of 0.2. At ss_hot the second harmonic at the tail
lifts the tank's common mode to a ratio of 0.20, and the start-up and
coverage benches failed on it. Two nodes in phase give a ratio of 1 or more,
so the check now allows 0.5.

Replica sized in the wrong simulator mode
-----------------------------------------
The first sizing decks ran ngspice in its default mode, while the sign-off
runs it in the kit's HSPICE-compatible mode (``ngbehavior=hsa``). The two
modes treat a multi-finger device differently, and a four-finger pfet of the
bias mirror gave 25% more current under the sign-off's mode. The replica
then stood at 0.54 V instead of 0.37 V, VGB sat near 1.34 V at tt and the
tail node near 0.60 V. Every row was still met, so only a look at VGB during
the VGB step bench showed it. The replica's resistor was shortened from
27 um to 18 um, which puts VGB at 1.15 V and the tail at 0.44 V at tt. Every
scratch deck now runs in the sign-off's mode.

Supply power spread under mismatch
----------------------------------
Eight seeded samples of the whole circuit at tt gave 2.52 to 3.23 mW against
2.9 mW, because the tail reference was 8 um x 0.15 um and the buffer bias ran
through three devices of 0.5 to 1 um2. An operating-point run of the tail and
buffer alone over 16 seeds gave a tail sigma of 8.1% and a buffer sigma of
16.9%. The tail mirror now uses unit fingers of 5 um x 0.5 um (a reference of
two, a tail of one hundred), the PFET mirror of the buffer bias uses 8 um2
devices, and the buffer sinks 0.125 mA a side instead of 0.15 mA. The same
run then gives a tail sigma of 2.7% and a buffer sigma of 11%, and the whole
circuit reads 2.41 to 2.61 mW over the eight samples of the power_mismatch
row, from ``signoff sim signoff/cavlo.toml whole --corner tt`` on the
schematic.

Slow mirror gate after the matching fix
---------------------------------------
The larger mirror carries about 2.5 pF on its gate, which the 20 uA reference
alone charges in about 100 ns. A source follower (xcharge) now fills the
gate from VDD until a unit finger on the same gate (xsense) takes the small
pull-up current of its detector. The mirror gate settles 9 ns after enable at
tt and 19 ns at ss_cold, from the start-up bench on the schematic.

Supply current still settling in the whole bench
------------------------------------------------
With the new mirror, the supply current of the whole bench fell by 0.8%
across its settled window of 120 to 179 ns at tt. The tank overshoots at
start-up and its envelope settles with a time constant near 30 ns, and the
mirror gate follows the envelope by about 2 mV. The bench now fails when the
supply current drifts by more than 1% across its window, and the window was
moved to 160 to 219 ns, where the drift is 0.25% at tt and below 0.01% at
ss_cold.

Unsettled bias left out of the start-up figures
-----------------------------------------------
A bias whose settling time could not be taken used to be reported and left
out (see above), so a bias still moving in the settled window passed
unnoticed. The start-up bench now fails when any bias settles inside the
window that amplitude and ripple read, and leaves out only a node that never
moves after enable.

Frequency low on the extracted core
-----------------------------------
The first extraction of the drawn core put the whole circuit at 2.314 GHz at
tt (code 011, VTUNE 0.9 V), below the 2.400 GHz floor of the typical
function row, where the schematic gave 2.455 GHz. The wiring adds about
170 fF to each tank node, most of it from the top-plate trunks, the MIM
bottom plates and the pair's drain and tail straps, where the wire-load
estimates of the first cut had put 21 fF on each tank node. The two fixed plates were cut
from 7.9 um to 6.6 um a side, which brings the extracted core back to
2.455 GHz. The schematic alone now runs at 2.622 GHz there, so only the
extracted core meets the typical function row. Both figures are from
``signoff sim signoff/cavlo.toml whole --corner tt --samples 0``, with and
without ``--schematic``.

Coverage window too early on the extracted core
-----------------------------------------------
On the extracted core the envelope at ss_hot, bank 111 and VTUNE 0.3 V was
still rising in the coverage bench's window of 120 to 179 ns, with 8.7% of
ripple, so the low-end frequency failed to read. Each transient of the
coverage bench now runs to 240 ns and reads 180 to 239 ns, where the
extracted core gives 2.141 and 2.619 GHz at ss_hot.

VGB driver ringing on the extracted core
----------------------------------------
The first full run on the extracted core gave 10.02% of overshoot on VGB
after the 20 uA load step at tt, and 7.3 to 10.0% over the corners, where
the schematic gave 0.6% at tt. The wiring of the tail block adds about 25 fF
to VGB and 10 fF to the amplifier's output, which moves the second pole of
the driver in towards its unity-gain frequency. The Miller capacitor was
raised from 50 fF (5 um a side) to 100 fF (7 um a side), which brings the
overshoot to 1.1% at tt with a dip of 99 mV instead of 87 mV. A 200 fF
capacitor gave 0.2% but took 16 ns to settle, against 6 ns for 100 fF.
These figures are from ``signoff sim signoff/cavlo.toml vgb_step --corner tt``
on the extracted core, the two trial sizes with the capacitor's size edited
in a copy of the extracted netlist.

Band-select bench without a timescale
-------------------------------------
The behavioural VCO of the first search bench had no timescale, so Icarus
used its default unit and the divided clock never toggled within the run.
Every window counted zero and 16 of 18 checks failed. The model now has a
timescale. The run also showed that a dead VCO clock ends the search at
code 000 with done raised, which the synthesizer cannot tell from a real
result.

Band-select bench reading the previous result
---------------------------------------------
The self-checking bench began to wait for done while done from the previous
search was still high, so each check read the previous code (8 failures).
It now waits for the clock edge after start first.

Bit order of the co-simulation vectors
--------------------------------------
d_cosim puts the first node of a vector on its most significant bit. With
the order taken as LSB first, the reference clock and the divided clock
were swapped, and the channel at 2402 MHz got code 0 instead of 3. The
nodes are now listed MSB first, and the reference clock is made inside the
Verilog.

Slow corner of the band-select flow
-----------------------------------
The flow's slow corner was first ss at 100 C and 1.60 V. At 1.60 V the ss
cells are slower at -40 C (clock-to-Q of dfrtp_1 in the first table entry,
0.594 ns against 0.572 ns), so the slow corner is now ss at -40 C. With the
tie cells padded in the same run, slow setup slack went from 3.549 to
3.384 ns and slow hold slack from 0.412 to 0.156 ns.

Model amplitude 30% low
-----------------------
The model's first amplitude, (2/pi) I_tail R_p, gave 0.64 V at tt where the
transistors swing 0.92 to 1.31 V, because the pair behind its capacitive
dividers runs close to class C. Through the varactor's averaging this put
the model 0.33% off at code 000 and 1.5 V. The amplitude now follows a pair
current law fitted from three driven runs of the pair block, with R_p
following the frequency through the inductor's series loss.

Pair capacitance far from its operating point
---------------------------------------------
The pair's describing-function capacitance is about 13% below its
operating-point value (167.5 against 191.6 fF at tt). Leaving it out of the
model costs 1.95% of frequency at tt, where the plan expected 0.3 to 0.9%.
The model bench now fits it from driven runs of the pair block at three
amplitudes and two frequencies.

Envelope still moving in the model bench at ss_cold
---------------------------------------------------
The transistor transients of the model bench start from a charged tank, and
the oscillation then pulls VGB and the tail node away from the enabled
operating point. With a 6 ns wait before the measured cycles, the envelope
still moved by 12% at ss_cold, code 000 and 0.3 V. The bench now waits
16 ns, and each transient fails if its ripple or frequency drift is too
large.

Negative model parameter
------------------------
A fitted capacitance that came out negative fell outside its declared range
in the Verilog-A model, which stopped the model's set-up and the operating
point. The bench caught it from ngspice's error line. The model now takes the
pair's whole describing-function capacitance, which is positive, instead of
a difference from its operating-point value.

Model agreement at ss_cold and ff_hot
-------------------------------------
The model missed the 0.25% limit of the model agreement row at two corners
after three attempts, all with parameters taken from block runs only. Each
attempt was judged against the same six transients of the whole circuit on
the extracted core.

1. The plan's terms (tank zero-phase frequency with the inductor's series
   resistance, varactor C-V averaged over the swing, pair capacitance at one
   swing, amplitude from (2/pi) I_tail R_p): 0.33% at tt, code 000 and
   1.5 V, from the low amplitude above.
2. A fitted pair current law for the amplitude, R_p against frequency, and
   the pair's capacitance as a function of swing and frequency: tt and
   ss_hot met. ss_cold came to about 0.11% and ff_hot to about 0.32%,
   worked out from saved transients rather than a full bench run.
3. An off-slice term for the bank, fitted from a driven run of the bank
   block with every slice off: 0.1505% at tt, 0.2538% at ss_cold, 0.1382% at
   ss_hot and 0.2951% at ff_hot (``make model_cards``).

The third round of the design review (DR27) traced most of the residual to
the circuit. The varactors and the bank switches put a 2f common-mode current
into VTUNE and the bits, so the frequency followed the impedance of whatever
drove those pins. The model's block runs drive them from ideal sources and
the benches through 1 kohm. Raising the model's amplitude to the
transistors' own at ss_cold moved its frequencies by -0.02 to +0.06%, so the
amplitude error was not the cause. The next attempts were made with the transient figures of
the earlier ones in view, so they are not blind.

4. MIM plates to VSS on VTUNE and the bits (see the entry below): 0.2156% at
   tt, 0.3147% at ss_cold, 0.1585% at ss_hot and 0.1062% at ff_hot. ff_hot
   closed, but the model now ran high at code 000 at every corner, by up to
   +0.31% at ss_cold, and close to the transistors at code 111. A driven run
   of the buffer with its divider load at ss_cold showed its input
   capacitance 2.2 to 3.2 fF above the small-signal value at 0.6 to 1.4 V of
   swing, which the model did not hold.
5. The buffer's inputs on the pair block's tank sources, so that its
   capacitance and conductance both joined the pair's terms: 0.2389% at tt,
   0.2455% at ss_cold, 0.2435% at ss_hot and 0.1735% at ff_hot. Every corner
   met, but with as little as 0.005% to spare, and the model's amplitude fell
   to 12 to 16% below the transistors', because the follower's negative input
   conductance shrinks with the swing and bent the fitted current law.
6. The buffer on its own sources again, with only the growth of its input
   capacitance over its small-signal value added to the pair's capacitance
   parabola (2.7 fF at ff_hot to 3.7 fF at ss_cold at 1 V of swing): 0.2245%
   at tt, 0.2202% at ss_cold, 0.2145% at ss_hot and 0.1700% at ff_hot
   (``make model_cards``). The worst point is now code 111 at 1.5 V at tt,
   with the model low.

The sixth attempt is kept. Every point now runs low by 0.04 to 0.22%, the
most at code 111, so about 1.5 to 2 fF of the buffer term overshoots there.
The margin is 0.026% at tt. The transients' window starts 16 ns after the
kick, while VGB and the gate bias take about 20 ns to return at ff_hot, so
their frequency still drifts by about 1e-4 across the window, which is small
against the margin.

Model sweep short of the operating point
----------------------------------------
The first run of ``make model_sweep`` put the model 0.017% above the model
bench at code 000 and 1.5 V at tt (2.71998 against 2.71953 GHz), and the
difference grew along the sweep. Each step of the DC sweep starts from the
last solution, and with the default reltol Newton stops while V(freq), a
volt per GHz, is still up to 2.7 mV off. The sweep deck now sets reltol to
1e-7 and agrees with the bench at every point. The band-select bench runs a
fresh operating point for each setting and gives the same frequencies with
either tolerance.

Frequency set by the drivers of VTUNE and the bits
--------------------------------------------------
With VTUNE, B2 to B0 and EN driven from ideal sources instead of the
benches' 1 kohm, the whole circuit at ff_hot ran 0.35% higher at code 111
and 0.3 V and 0.35% lower at code 000 and 1.5 V, and its amplitude rose by
up to 6%. The varactors' charge has a 2f component that adds at VTUNE, the
switch gates see the same through their channel, and 1 kohm is no ground
for it. Free-running transients at ff_hot with ideal capacitors on the pins
sized the fix (``signoff sim`` of a scratch deck, merged netlist of commit
949d0a4). Against ideal sources, 2 pF on VTUNE left 1.4 MHz at code 111 and
0.3 V and 1.1 MHz at code 000 and 1.5 V, 6 pF left 1.0 and 0.7 MHz, and 6
pF with 2, 1 and 0.5 pF on B2, B1 and B0 left 0.06 and 0.32 MHz. A capacitor
on EN changed nothing. The core now holds 5.9 pF on VTUNE in two outer
columns of plates and 1.26, 0.70 and 1.15 pF on B2, B1 and B0 in the columns
beside the bank, which makes the core 162 x 131 um. The driven-tank bench
rf_ground gives ideal minus 1 kohm of -0.042 and +0.131 fF at ff_hot and
+0.097 and +0.032 fF at ss_cold, against -5.448 and +3.865 fF at ff_hot
before the plates.

Decoupling plates too close
---------------------------
The first drawing of the new plates failed the MIM rules: bottom plates
0.8 um apart where 1.2 um is needed, via stacks within 0.44 um of a bottom
plate, and an m4 tie to VSS within 0.4 um of a top plate. The plates were
moved apart, the feeds of the top plates were set 1.2 um clear of every
bottom plate, and the ties were shortened. DRC and LVS of the core then
passed.

Off bank slices at a mid-rail
-----------------------------
The off bank switch saw VDD and the swing from its gate (2.18 V settled at tt
and 2.33 V at ff_hot, code 000), and its long pfet pull-ups took about 0.7 us
to lift a slice from VSS at ss_cold. Four biases were tried before the one
that landed, each in start-up transients of the whole circuit at code 000
and 1.5 V:

1. A mid-rail VMID from a wide diode-connected pfet over a 3 to 8 uA sink,
   and each terminal tied to it through an nfet whose gate is at VDD while
   the slice is off (0.42 um wide, 0.5, 1 and 2 um long for bits 2, 1 and
   0). On the schematic, R_p at code 000 at tt fell from 1360 to 1239 ohm,
   the off switch peaked at 2.10 V settled at ff_hot, and the terminal fell
   to -0.126 V during start-up at ss_hot. VMID follows the pfet's threshold,
   from 0.54 V at ss_cold to 1.09 V at ff_hot, and the element conducts
   harder below VMID than above it, so the swing pumped the terminals 0.3 to
   0.46 V above VMID. Elements long enough for R_p settled in 100 to 200 ns
   at ss_hot instead of 100 ns.
2. A clamp instead of a mid-rail: a diode-connected nfet from VGB and a
   switch to each terminal, and a 0.2 uA copy of the tail mirror holding it
   down. The swing pumps the terminal until its troughs sit on the clamp, so
   the switch sees the clamp and twice the swing, 1.46 to 1.51 V settled on
   the schematic. But the clamp sat at only 0.28 V at ss_cold when the
   oscillation grew by 2 V in 4 ns, and the terminal fell to -0.47 V.
3. The clamp from a follower from VDD with its gate at VGB, which loads VGB
   with gates alone: -0.247 V at ss_cold on the schematic and -0.156 V on
   the extracted core (peak 1.23 V). A follower twice as wide and half the
   sink current gave -0.227 and -0.263 V, so the clamp's level, not its
   strength, was short.
4. The followers' gate one diode drop above VGB, fed with 0.6 uA: -0.32 to
   -0.38 V at every corner on the extracted core, because 0.6 uA could not charge the 0.1 pF of
   follower gates and wiring before the oscillation started, and the
   terminals still sat at VSS.

The landed bias feeds the diode with 3 uA. At the slow corners the diode
drop would pass VDD, so the feed holds the followers' gate just under VDD.
On the extracted core the off switch peaks at 1.67 to 1.86 V settled, the
terminal stays 0.014 V or more above VSS over the record (ss_hot), and R_p
at code 000 at tt is 1221.8 ohm against 1207.3 before. A diode four times as wide
lowered the peak at ff_hot to 1.81 V but took ss_cold to -0.023 V.

Band-switch reference too early
-------------------------------
The first run of band_switch on the clamped bank (extracted core, followers
gated at VGB) failed its own settled check: the frequency at code 011 moved -0.21 MHz at ss_cold between the
windows at 200 and 300 ns. The start-up overshoot pumps an off slice above
its settled level, and only the 0.2 uA sink brings it back, in about 300 ns.
The reference windows and the code steps moved 100 ns later.

Slow bank block run
-------------------
The model's driven bank must let the swing pump the off slices up before its
window. With the tail inside the block run to supply VGB and REFGATE, 300
ns at 1 ps took 3.5 minutes for each of the three swings. The run then held
the clamp and sink gates at the pair block's operating point and settled for
60 ns at 1 ps, since the terminals pump to within 50 mV in about 30 ns, but
the CI run of afe7728 still took 102.0 CPU minutes against the 100 budgeted,
with the varactor fault rerunning the model at every corner. The bank runs
now settle for 40 ns at 2 ps, which moves the fitted swing term by 0.4 to
1.9% and model_agreement by at most 0.0005%.

Off-state loss below zero
-------------------------
Without the pull-ups an off slice loses almost nothing, and the model's free
least-squares fit of the parallel losses put the loss of code 000 at -0.012
uS at ff_hot and -1.8 uS at ss_hot, which the bench took for a fault. A floor
of -5 uS let the circuit through, but the CI run of b771aaf then failed its
varactor-width fault: the narrow varactors put the loss at -8.2 uS at
ss_hot, the bench stopped there, and the fault's band_overlap row gave no
value instead of failing. The intercept carries the error of the pair's
small-signal conductance, and the model takes no negative loss, so the
losses are now fitted by non-negative least squares. Where the free fit was
already non-negative (tt, ss_cold and ff_hot) the cards are the same.

Long devices beyond the kit's bins
----------------------------------
A 0.42 x 20 um nfet with its gate at VDD carried 5.9 uA at ss_cold, where
0.42 x 15 um carried 2.7 uA, and a 30 um device failed its operating point.
Long devices are now two in series of 8 um or less.

Tap strips in the bank rows
---------------------------
The first drawing of the bank's new devices put a tap strip on each side
0.25 um from the middle one (0.27 um is the rule), and the clamp's diode
beyond the bias row's well lay 16.8 um from the nearest tap (15 um). One
strip now spans each bank row, and the diode has a tap of its own.

AMPLITUDE LOOP
--------------
The entries below were met while the amplitude loop (cavlo_level) was built.
Their figures come from scratch transients of the whole circuit with the loop
in place, on the leaves' schematics and in the sign-off's simulator mode,
unless an entry names ``make loop`` or the level bench.

Tail gate fed through a resistor from REFGATE
---------------------------------------------
The first loop pulled TG down through 4 kohm from REFGATE. The pull-down
current came out of the reference diode, so REFGATE fell from 0.70 to 0.59
V at tt, every mirror on it fell with it, and the target current dropped by
the same share as the tail. TG now has a copy of the reference diode of its
own, fed 20 uA from PBIAS, and the loop steals current from that diode. With
nothing stolen TG equals REFGATE, so the tail starts at the full 1.0 mA.

Amplifiers with pfet inputs
---------------------------
The detector nodes sit a follower's VGS under VDD (REPL at 0.76 V at
ss_cold, 0.95 V at tt and 1.15 V at ff_hot), and pfet_01v8 has a threshold
near 1.0 V, so a pfet pair carried 31 nA of its 2.4 uA at tt. The amplifier
has an nfet pair with a three-mirror output, so its output range does not
follow the input common mode. Its tail keeps only about 0.1 V at ss_cold.

Integrator wound up below the steal onset
-----------------------------------------
While the swing grows after EN the error is large and negative, and the
integrator ran down to the amplifier's low limit, 0.3 to 0.5 V under the
point where the steal begins. Climbing back took about 100 ns, during which
the tail stayed at 1.0 mA. A cascode on the sinking side did not help, since
it cannot stop a falling drain. A follower clamp at the onset did, but with
an undegenerated steal the operating point sat only about 2 nVt above the
clamp, which carried a third of the amplifier's current and shifted the loop
by 18 mV. The steal is now degenerated by about 30 kohm, so the operating
point lies 0.2 V above the clamp and the clamp carries under 1% there.

A second amplifier for the narrow speed
---------------------------------------
A second amplifier of 30 to 60 nA drove TG directly after the handover. Its
equilibrium sat 2 to 8 mV of error below the fast loop's, so the swing fell
by 2 to 4% over about 1 us after the handover (0.5008 to 0.4807 V at tt),
and its internal nodes, charged at nA, took microseconds to settle after EN.
Output mirrors scaled 1:6 with narrow devices moved its offset to tens of
mV, and the loop then rang with a period near 1.7 us. The amplifier was
dropped. TG is held on the mirror's gate after the handover, which the
architecture allows if the droop stays under 2% of the tail in 1 ms at
ff_hot.

Held TG after a change of band
------------------------------
With TG held and nothing watching the swing, a change from code 111 to code
000 at 0.3 V after the handover raised the swing from 0.46 to 0.88 V at
ff_hot and put the varactor at 2.107 V, because the held current follows the
setting at EN. Two comparators on taps about 20 mV either side of TARGET now
recharge the timer whenever the error leaves that dead band, and the fast
loop brings the swing back: 0.467 to 0.574 V with the varactor at 1.963 V at
ff_hot (``make loop``, its band-change run). The same comparators bring back
the full tail after a collapse and catch the held TG's drift.

Dead band taps swapped
----------------------
The first dead band put the short resistor between HOLD and the upper tap
and the long one between the upper tap and TARGET, so the upper tap sat 56
mV above TARGET instead of about 20 mV. The comparator for a low swing never
fired, and where the loop runs out of tail (code 111 at 0.3 V at ss_hot,
47 mV of error) TG was held anyway. The 10 um piece now runs from HOLD to
the upper tap and the 3 um pieces lie either side of TARGET, and at that
setting the comparator keeps the loop fast.

Held TG drifts in the transient
-------------------------------
This one is open. After the handover TG falls by 0.3 to 1.1 mV a
microsecond in the transients (``make loop``), about 1% of the tail a
microsecond. At tt it fell 0.47 mV/us with 10 ps steps, 0.27 mV/us with 5
ps steps and 0.35 mV/us with the gear method, so most of it is integration
error on a floating node that carries the tail's 2f ripple through the
mirror's gate-drain capacitance. An operating point with TG forced, read
through the forcing source, first gave 6.1 pA at ff_hot, 2.9 pA of it from an
off switch to VSS, which is removed, since the arming switch already empties
TG when EN is low. It now gives 2.5 pA at tt and 4.2 pA at ss_hot and ff_hot,
the simulator's minimum conductances included, since the figure does not
move between those two corners. That would move TG by 1.7 mV in 1 ms at
ff_hot, about 2.5% of the tail, and the dead band reopens the fast loop
before the swing has moved by about a tenth.

Target spread over the corners
------------------------------
With IREF times a res_high_po as the target and uncascoded sinks the
regulated swing ran from 0.35 V at ss_cold to 0.57 V at ff_hot around 0.45 V
at tt. The sinks saw 0.9 V more drain voltage at ff_hot than the reference
does and carried 15% more, so they are now cascoded from REFTOP like the
tail. The detector's own rectification moves with temperature in the same
direction as the resistor, and a replica at a quarter of the followers'
density cancels most of it: ss_cold then sits at 0.88 and ff_hot at 1.15 to
1.17 of tt, which is the resistor's own corner. A target that mixes IREF with
a VGS over a res_high_po could cancel the sheet as well; it has not been
tried.

Slow settling at ss_cold
------------------------
This one is still open. At ss_cold the amplifier's tail has about 0.1 V and
carries 1.6 uA of its 2.4 uA, the swing overshoots to 0.8 V, and the
integrator must climb about 0.35 V at 7 mV/ns before the steal is large
enough. The swing then rang once and settled within 2% only about 370 ns
after EN, against 200 ns. The large-error path first was a 1:16
pair, which steals little below 0.1 V of error and left ss_cold ringing past
380 ns. At 1:2 it steals a third of its 10 uA at balance, which the
integrator takes up, and the swing settles within 2% by 170 to 260 ns at
ss_cold and by 215 ns or less at the other corners (``make loop``). The
steal at balance lowers the highest tail the loop can set, so the swing at
code 111 and 0.3 V at ss_hot, where the loop runs out of tail, fell from
0.48 to 0.44 V.
