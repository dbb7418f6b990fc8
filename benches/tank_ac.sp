* Cavlo tank resistance at bank 000 and 111 with the pair disabled
.include ../ip/cavlo_core.spice
.include ../ip/cavlo.spice
.include cavlo_divider_load.spice
.include fixture.spice
iac xdut.tn xdut.tp dc 0 ac 1

.control
set num_threads=1
* BANK 000
alterparam code2=0
alterparam code1=0
alterparam code0=0
reset
ac lin 1201 1.8g 3.3g
let y = 1/(v(xdut.tp)-v(xdut.tn))
let b = imag(y)
let g = real(y)
meas ac f0_000 when b=0 cross=1
meas ac g_000 find g at=f0_000
let rp_000_ohm = 1/g_000
echo "rp_000_ohm = $&rp_000_ohm"

* BANK 111
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
ac lin 1201 1.8g 3.3g
let y = 1/(v(xdut.tp)-v(xdut.tn))
let b = imag(y)
let g = real(y)
meas ac f0_111 when b=0 cross=1
meas ac g_111 find g at=f0_111
let rp_111_ohm = 1/g_111
echo "rp_111_ohm = $&rp_111_ohm"
.endc
.end
