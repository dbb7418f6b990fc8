* Cavlo band code switched while the oscillator runs at VTUNE 0.4 V
.include ../ip/cavlo_core.spice
.include ../ip/cavlo.spice
.include cavlo_divider_load.spice
.include fixture.spice

* BAND CODE STEPS
* The fixture holds each bit at a fixed level behind 1 kohm, so a current of VDD / 1 kohm
* into a bit node moves it by VDD, exactly as a stepped source behind the same resistor would.
* Code 011 until 450 ns, 111 from 450 ns, 011 from 550 ns, 100 from 1170 ns, 011 from 1270 ns
.param bit_step={vdd/1000}
ib2 0 b2 pwl(0 0 450n 0 450.1n {bit_step} 550n {bit_step} 550.1n 0
+ 1170n 0 1170.1n {bit_step} 1270n {bit_step} 1270.1n 0)
ib1 b1 0 pwl(0 0 1170n 0 1170.1n {bit_step} 1270n {bit_step} 1270.1n 0)
ib0 b0 0 pwl(0 0 1170n 0 1170.1n {bit_step} 1270n {bit_step} 1270.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(b2) v(b1) v(b0)
alterparam tune=0.4
reset
tran 10p 1885n 0 10p
wrdata band_switch.txt v(xdut.tp) v(xdut.tn) v(b2) v(b1) v(b0)
.endc
.end
