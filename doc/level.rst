Amplitude loop
==============

The amplitude loop, cavlo_level (ip/cavlo_level.spice), holds the tank's
differential swing near 0.5 V, so that no 1.8 V device passes its 1.98 V
rating and the tail carries only what each corner and setting needs. It is
designed and drawn as a cell of its own, with its own sign-off configuration
(signoff/cavlo_level.toml). It is not yet placed in the drawn core: the core
ties the tail mirror's gate TG to REFGATE, which gives the fixed 1.0 mA tail
that every row of the specification is signed off with.

Operation
---------
Two nfet followers with their gates on TP and TN charge the held node HOLD,
and a replica follower with its gate at VDD, the tank's DC level, gives
REPL. The detector's output is TARGET - REPL, where TARGET lies under HOLD by
5 uA through a res_high_po, so it is zero at the target swing whatever the
process does to the followers' VGS. Both sinks are cascoded from REFTOP like
the tail mirror, and the replica runs at a quarter of the followers' current
density, which cancels most of the detector's own spread over the corners.

At EN, TG rides on REFGATE for the first few tens of ns, so the tail starts
at the full 1.0 mA as before. TG then belongs to a copy of the reference
diode, fed 20 uA from PBIAS, and the loop lowers the tail by stealing part of
that diode's current:

- an integrating amplifier (nfet pair, three-mirror output, 2.4 uA) drives a
  degenerated steal device through 0.2 pF and a 52 kohm zero. A follower
  clamp keeps the integrator at the edge of stealing while the swing grows,
  so it never winds up below it;
- a 1:2 pair with a 10 uA tail steals a third of it at balance, which the
  integrator takes up, and nearly all of it once the error passes about 0.1 V,
  which cuts the start-up overshoot.

A timer opens the switch between the diode and TG about 400 ns after the
error has entered a dead band of about 20 mV (a tenth of the swing), and TG then
holds its value on the mirror's 2.5 pF, with a half-size dummy taking back
the switch's charge. A loop that stayed fast would pass its own noise to the
tail at 1 MHz, and a held TG passes none. Two comparators on taps of the
target resistor recharge the timer whenever the error leaves the dead band,
so a change of band or VTUNE, a collapsed oscillation or the held TG's drift
reopens the fast loop until the swing is back on target.

Driven cell
-----------
The level bench (benches/level.sp) drives TP and TN with a differential sine
at 2.44 GHz around VDD, with the tail cell giving the bias, and finds the
swing at which the detector's error crosses zero. The row level_target holds
that swing between 0.42 and 0.58 V at every corner. The figures are from
``signoff run signoff/cavlo_level.toml`` on the extracted cell at 18:04 UTC on
2026-12-25, on the working tree of this change:

========  ================  ==============================
Corner    Target swing (V)  Error at 0.45 and 0.55 V (mV)
========  ================  ==============================
tt        0.485             -13.2 and 24.2
ss_cold   0.426             8.8 and 45.7
ss_hot    0.554             -38.1 and -1.5
ff_hot    0.562             -41.5 and -4.4
========  ================  ==============================

At most settings a sine balances the detector a few percent under the
oscillator's own waveform (next table). The row's worst corner, ss_cold, lies
5.8 mV inside its limit. The drawn cell measures 82.5 x 46.8 um.

.. image:: cavlo_level_layout.png
   :alt: Drawn amplitude loop

In the oscillator
-----------------
``make loop`` runs the whole circuit with the loop in place
(benches/cavlo_with_loop.spice, from the leaves' schematics) at four
settings for 1 us from EN, and once from code 111 at 0.3 V to code 000 at 700
ns. The figures below are from its commands run on the working tree of this
change from 17:48 to 18:18 UTC on 2026-12-25. The swing is read over 200 to
279 ns (fast) and 750 to 999 ns (held), the settled peaks over the held
window, and the record peaks over the whole run. The supply excludes the
divider load. Drift is that of the supply current over the fast window.

========  =======  =========  =========  ===========  ============  =========  =========  ===========
Corner    Setting  Swing (V)  Held (V)   Supply (mA)  Within 2% at  Held at    Drift (%)  TG drift
                   fast                               (ns)          (ns)                  (mV/us)
========  =======  =========  =========  ===========  ============  =========  =========  ===========
tt        011 0.9  0.512      0.510      0.868        126           544        +0.12      -0.49
tt        111 0.3  0.476      0.473      0.992        114           511        +0.07      -0.75
tt        000 0.3  0.495      0.492      0.760        132           557        +0.20      -0.47
tt        000 1.5  0.495      0.493      0.690        132           562        +0.20      -0.37
ss_cold   011 0.9  0.450      0.453      0.728        221           555        +1.56      -0.48
ss_cold   111 0.3  0.433      0.433      0.846        172           479        +0.18      -1.14
ss_cold   000 0.3  0.438      0.430      0.662        260           546        +0.03      -0.63
ss_cold   000 1.5  0.437      0.428      0.600        244           544        -0.91      -0.51
ss_hot    011 0.9  0.572      0.572      0.990        118           634        +0.28      -0.63
ss_hot    111 0.3  0.443      0.443      1.082        129           never      +0.06
ss_hot    000 0.3  0.568      0.563      0.846        190           675        -0.06      -0.67
ss_hot    000 1.5  0.569      0.562      0.769        211           698        -0.39      -0.56
ff_hot    011 0.9  0.574      0.572      1.044        109           547        +0.18      -0.48
ff_hot    111 0.3  0.469      0.469      1.136        118           never      +0.09
ff_hot    000 0.3  0.574      0.572      0.902        134           581        +0.15      -0.42
ff_hot    000 1.5  0.594      0.592      0.852        152           593        +0.17      -0.29
========  =======  =========  =========  ===========  ============  =========  =========  ===========

At code 111 and 0.3 V at ss_hot and ff_hot the loop runs out of tail before
the target, the error stays outside the dead band (43 and 46 mV), and the
loop stays fast. The supply at tt and the 2.44 GHz setting is 0.868 mA
against 1.376 mA with the fixed tail, 1.56 mW against 2.48 mW.

Peaks, worst over the four settings, with the setting that gives them:

========  ==================  ==================  ==================  ==================
Corner    Varactor V_GS,      Pair V_DG,          Varactor V_GS,      Pair V_DG,
          settled (V)         settled (V)         record (V)          record (V)
========  ==================  ==================  ==================  ==================
tt        1.743 (000 0.3)     1.234 (011 0.9)     2.262 (000 0.3)     2.445 (000 1.5)
ss_cold   1.534 (000 0.3)     1.010 (011 0.9)     1.721 (000 0.3)     1.639 (000 1.5)
ss_hot    1.598 (000 0.3)     1.072 (011 0.9)     1.984 (000 0.3)     2.081 (000 1.5)
ff_hot    1.961 (000 0.3)     1.478 (000 1.5)     2.533 (000 0.3)     2.799 (000 1.5)
========  ==================  ==================  ==================  ==================

Every settled peak is under 1.98 V, the worst being the varactor at code 000
and 0.3 V at ff_hot with 19 mV to spare. During start-up the swing first
overshoots at full current, and the record peaks at ff_hot are above the 2.40
and 2.53 V that the fixed tail reaches (Cavlo architecture, Why the amplitude
is regulated).

The band change from code 111 at 0.3 V to code 000 takes the swing from
0.474 to 0.492 V at tt, 0.435 to 0.430 V at ss_cold, 0.443 to 0.563 V at
ss_hot and 0.469 to 0.572 V at ff_hot, held again by 1.45 us at every corner,
with the varactor settling at 1.961 V at ff_hot. Without the dead band the
same change left the swing at 0.88 V and the varactor at 2.107 V at ff_hot.

With TG forced at 0.62 V in an enabled operating point, the forcing source
carries 2.5 pA at tt and 4.2 pA at ss_hot and ff_hot, the simulator's
minimum conductances included, since the figure does not move between those
two corners. At ff_hot that would move TG by 1.7 mV in 1 ms, about 2.5% of
the tail, and the dead band reopens the loop before the swing has moved by about a tenth.

Open items
----------
These keep the loop out of the core for now. Each has its entry in the
design failure notes.

- At ss_cold the swing settles within 2% 170 to 260 ns after EN, against 200
  ns, and its supply still drifts by up to 1.56% over 200 to 279 ns.
- A held TG drifts 0.3 to 1.1 mV a microsecond in these transients. Most of
  it is integration error (it halves with 5 ps steps), and the dead band
  catches it, but a bench that reads one frequency over microseconds, such
  as the band-switch bench, would see it.
- The target's spread over the corners is mostly the res_high_po's own
  corner: the held swing runs from 0.43 V at ss_cold to 0.59 V at ff_hot
  (code 000 at 1.5 V), just outside the 0.42 to 0.58 V window.
- Where the loop runs out of tail (code 111 at 0.3 V at the hot corners) the
  error never enters the dead band, so TG is never held there and the loop
  stays fast.
- The loop is not yet in the core's layout, the model, the phase-noise bench
  (with its FM term), the level-step bench or the rating rows.
