* Cavlo with the amplitude loop in place: start-up, settling and hold at four settings
.include ../ip/cavlo_tail.spice
.include ../ip/cavlo_level.spice
.include ../ip/cavlo_pair.spice
.include ../ip/cavlo_varactor.spice
.include ../ip/cavlo_bank.spice
.include ../ip/cavlo_buffer.spice
.include ../ip/cavlo_inductor.spice
.include cavlo_with_loop.spice
.include cavlo_divider_load.spice
.include fixture.spice

* BAND CHANGE
* Each bit is pulled from VDD to 0 V at 700 ns when step is 1, through the fixture's 1 kohm.
.param step=0
ib2 b2 0 pwl(0 0 700n 0 700.1n {step*vdd/1000})
ib1 b1 0 pwl(0 0 700n 0 700.1n {step*vdd/1000})
ib0 b0 0 pwl(0 0 700n 0 700.1n {step*vdd/1000})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.xcore.gp) v(xdut.xcore.sp2) v(xdut.xcore.tg) v(xdut.xcore.target) v(xdut.xcore.repl) v(xdut.xcore.xlevel.fast) i(vdd)

* BANK 011, VTUNE 0.9 V
tran 10p 1000n 0 10p
wrdata loop_011_0.9.txt v(en) v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.xcore.gp) v(xdut.xcore.sp2) v(xdut.xcore.tg) v(xdut.xcore.target) v(xdut.xcore.repl) v(xdut.xcore.xlevel.fast) i(vdd)

* BANK 111, VTUNE 0.3 V
alterparam code2=1
alterparam tune=0.3
reset
tran 10p 1000n 0 10p
wrdata loop_111_0.3.txt v(en) v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.xcore.gp) v(xdut.xcore.sp2) v(xdut.xcore.tg) v(xdut.xcore.target) v(xdut.xcore.repl) v(xdut.xcore.xlevel.fast) i(vdd)

* BANK 000, VTUNE 0.3 V
alterparam code2=0
alterparam code1=0
alterparam code0=0
reset
tran 10p 1000n 0 10p
wrdata loop_000_0.3.txt v(en) v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.xcore.gp) v(xdut.xcore.sp2) v(xdut.xcore.tg) v(xdut.xcore.target) v(xdut.xcore.repl) v(xdut.xcore.xlevel.fast) i(vdd)

* BANK 000, VTUNE 1.5 V
alterparam tune=1.5
reset
tran 10p 1000n 0 10p
wrdata loop_000_1.5.txt v(en) v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.xcore.gp) v(xdut.xcore.sp2) v(xdut.xcore.tg) v(xdut.xcore.target) v(xdut.xcore.repl) v(xdut.xcore.xlevel.fast) i(vdd)

* BANK 111 AT 0.3 V, THEN 000 FROM 700 NS
alterparam code2=1
alterparam code1=1
alterparam code0=1
alterparam tune=0.3
alterparam step=1
reset
tran 10p 1600n 0 10p
wrdata loop_change.txt v(en) v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.xcore.gp) v(xdut.xcore.sp2) v(xdut.xcore.tg) v(xdut.xcore.target) v(xdut.xcore.repl) v(xdut.xcore.xlevel.fast) i(vdd)
.endc
.end
