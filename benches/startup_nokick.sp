* Cavlo start-up at bank 111 and 0.3 V with the kicks removed
.include ../ip/cavlo_core.spice
.include ../ip/cavlo.spice
.include cavlo_divider_load.spice
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.tp) v(xdut.tn)
alterparam kick=0
alterparam code2=1
alterparam tune=0.3
reset
tran 10p 300n 0 10p
wrdata startup_nokick.txt v(en) v(xdut.tp) v(xdut.tn)
.endc
.end
