* Cavlo input capacitance of VTUNE and the band bits at the enabled operating point
.include ../ip/cavlo_core.spice
.include ../ip/cavlo.spice
.include ../benches/cavlo_divider_load.spice
.include ../benches/fixture.spice

.control
set num_threads=1

* ENABLED OPERATING POINT
op
let supply = v(vdd)
set nominal = "$&supply"
alterparam en_low=$nominal

* VTUNE AT BOTH ENDS, CODE 011
* The pin's current is read across the fixture's 1 kohm. Reset clears an alter, so
* the AC drive is set after it.
alterparam tune=0.3
reset
alter @vtune[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e12 * imag((v(vtune_drive) - v(vtune)) / 1k / v(vtune)) / (2 * pi * 1e6)
echo "c_vtune_low_pf = $&c"
alterparam tune=1.5
reset
alter @vtune[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e12 * imag((v(vtune_drive) - v(vtune)) / 1k / v(vtune)) / (2 * pi * 1e6)
echo "c_vtune_high_pf = $&c"

* EACH BIT HIGH, WITH ITS SWITCH ON
alterparam tune=0.9
alterparam code2=1
reset
alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e12 * imag((v(b2_drive) - v(b2)) / 1k / v(b2)) / (2 * pi * 1e6)
echo "c_b2_pf = $&c"
alter @vb2[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e12 * imag((v(b1_drive) - v(b1)) / 1k / v(b1)) / (2 * pi * 1e6)
echo "c_b1_pf = $&c"
alter @vb1[acmag] = 0
alter @vb0[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e12 * imag((v(b0_drive) - v(b0)) / 1k / v(b0)) / (2 * pi * 1e6)
echo "c_b0_pf = $&c"
.endc
.end
