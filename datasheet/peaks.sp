* Cavlo start-up at the two settings that the start-up bench leaves out
.include ../ip/cavlo_core.spice
.include ../ip/cavlo.spice
.include ../benches/cavlo_divider_load.spice
.include ../benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.tp) v(xdut.tn) v(iref) v(xdut.xcore.vgb) v(xdut.xcore.gp) v(xdut.xcore.tail) i(vdd) v(vtune) v(xdut.xcore.sp2) v(xdut.xcore.refgate) v(xdut.nb) v(b2)

* BANK 000, VTUNE 0.3 V
alterparam code2=0
alterparam code1=0
alterparam code0=0
alterparam tune=0.3
reset
tran 10p 300n 0 10p
wrdata peaks_000_0v3.txt v(en) v(xdut.tp) v(xdut.tn) v(iref) v(xdut.xcore.vgb) v(xdut.xcore.gp) v(xdut.xcore.tail) i(vdd) v(vtune) v(xdut.xcore.sp2) v(xdut.xcore.refgate) v(xdut.nb) v(b2)

* BANK 111, VTUNE 1.5 V
alterparam code2=1
alterparam code1=1
alterparam code0=1
alterparam tune=1.5
reset
tran 10p 300n 0 10p
wrdata peaks_111_1v5.txt v(en) v(xdut.tp) v(xdut.tn) v(iref) v(xdut.xcore.vgb) v(xdut.xcore.gp) v(xdut.xcore.tail) i(vdd) v(vtune) v(xdut.xcore.sp2) v(xdut.xcore.refgate) v(xdut.nb) v(b2)
.endc
.end
