Merged extraction
=================

Every transistor row simulates the drawn core as extracted from its layout.
The sign-off's own extraction keeps each MOS finger a device (496 in the
core, dummies included), and a run on it takes five to fourteen times the
CPU of the same run on the merged netlist below. ``make layout`` therefore extracts the core
once more with Magic, capacitance only, and ``layout/merge_fingers.py`` writes
each group of identical parallel fingers as one device. A group shares the
model, W, L and the nets of gate, body and both diffusions, either way round.
The merged device keeps the finger's own W and L, takes m and mult both equal
to the finger count, and gets the group's AD, AS, PD and PS shared out per
finger. Every other device and every capacitance is kept. The 496 fingers
become 54 devices.

Both m and mult are needed. The kit's MOS subcircuits take m as the device
multiplier and scale their threshold mismatch by 1/sqrt(l w mult), so a
merged group draws one mismatch value with the spread of the mean of its
fingers. The nf form was not used, because in the sign-off's simulator a
device with nf does not behave exactly as nf separate fingers.

The sign-off reads the merged netlist through the ``extracted`` key of the
core in both configurations. It checks that the netlist matches the schematic
and holds at least half of Magic's capacitance, and the core's LVS still
reads the GDS.

Comparison before the switch
----------------------------

The benches whole, startup and model ran at tt and ff_hot on both netlists
of commit 949d0a4 (before the RF ground of VTUNE and the bits), with
``signoff sim`` and ``--samples 0`` except where the mismatch rows are
named. The runs were made from 07:26 to 08:07 UTC on 2026-12-25. Both sets
ran at the same time on an 8-core machine that was loaded with up to 27
ngspice processes, so the CPU seconds below carry some of that contention on
both sides.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Per finger
     - Merged
     - Difference
   * - whole, tt
     - f_ghz
     - 2.45550
     - 2.45555
     - +0.002%
   * -
     - tank_amplitude_v, out_amplitude_v
     - 0.9518, 0.5315
     - 0.9518, 0.5315
     - 0
   * -
     - total_mw
     - 2.473
     - 2.473
     - 0
   * - whole, ff_hot
     - f_ghz
     - 2.34606
     - 2.34606
     - 0
   * -
     - tank_amplitude_v, out_amplitude_v
     - 0.8211, 0.5059
     - 0.8208, 0.5057
     - -0.04%
   * -
     - total_mw
     - 2.7523
     - 2.7523
     - 0
   * - startup, tt
     - t90_ns
     - 79.339
     - 79.339
     - 0
   * -
     - amplitude_v, code 111 at 0.3 V and 000 at 1.5 V
     - 0.71322, 1.2745
     - 0.71294, 1.2749
     - -0.04%, +0.03%
   * - startup, ff_hot
     - t90_ns
     - 66.946
     - 66.946
     - 0
   * -
     - amplitude_v, both settings
     - 0.62119, 1.1482
     - 0.62096, 1.1486
     - -0.04%, +0.03%
   * - model, tt
     - transistor frequency at the six points
     - 2.24099 to 2.71962 GHz
     - 2.24099 to 2.71966 GHz
     - 0 to +0.002%
   * -
     - freq_error_pct
     - 0.1505
     - 0.1504
     -
   * - model, ff_hot
     - transistor frequency at the six points
     - 2.14855 to 2.61948 GHz
     - 2.14852 to 2.61952 GHz
     - -0.001 to +0.002%
   * -
     - freq_error_pct
     - 0.2951
     - 0.2963
     -

Every figure agrees within its measurement (frequency 0.01%, amplitude
0.5%, t90 2 ns, power 0.2%). The largest differences are 0.002% in frequency
and 0.04% in amplitude.

.. list-table:: CPU seconds of one run (user and system), and its start
   :header-rows: 1

   * - Bench
     - Corner
     - Per finger
     - Merged
     - Ratio
     - Started (UTC), per finger and merged
   * - whole, nominal and 8 samples
     - tt
     - 4672
     - 342
     - 13.7
     - 07:26, 07:29
   * - whole
     - ff_hot
     - 322
     - 44
     - 7.4
     - 07:58, 07:34
   * - startup, nominal and 8 samples
     - tt
     - 5700
     - 471
     - 12.1
     - 07:26, 07:30
   * - startup
     - ff_hot
     - 426
     - 59
     - 7.2
     - 08:01, 07:37
   * - model
     - tt
     - 784
     - 142
     - 5.5
     - 08:00, 07:30
   * - model
     - ff_hot
     - 932
     - 145
     - 6.4
     - 07:49, 07:36

The model bench gains least, because its block runs never used the core. The
first per-finger model run at tt did not finish within the bench's 20 minutes
on the loaded machine and was repeated with 60 minutes; the figures above are
from the repeat.

Mismatch ranges
---------------

The 8 samples of the tt runs above give these ranges. The seeds draw
differently on 496 fingers than on 54 devices, so only the ranges compare.

.. list-table::
   :header-rows: 1

   * - Figure
     - Per finger
     - Merged
   * - power_mismatch, total_mw
     - 2.3494 to 2.6194 (sigma 0.0867)
     - 2.4203 to 2.5612 (sigma 0.0491)
   * - amplitude_mismatch, amplitude_v
     - 0.67269 to 0.75755 (sigma 0.0271)
     - 0.69529 to 0.74237 (sigma 0.0175)
   * - function_mismatch, out_amplitude_v
     - 0.4925 to 0.5688 (sigma 0.0236)
     - 0.5199 to 0.5593 (sigma 0.0131)

The merged ranges are narrower, with a sigma 0.55 to 0.65 times the per-finger
one in all three figures. With eight samples a sigma is known only to about
27%, and the three figures come from the same few mirror and pair devices,
so this is one observation, not three. An F test on the power gives a
two-sided p of 0.16, so the two are not shown to differ, but neither are
they shown to agree. The kit's threshold mismatch is the only mismatch term of
nfet_01v8, and it scales with 1/sqrt(l w mult), which gives a merged group
the spread of the mean of its fingers. A run with enough samples on the
per-finger netlist to settle the question would cost about 9 CPU minutes a
sample and was not made. Both netlists meet the mismatch rows with margin.
