* Cavlo VGB driver: load step while the oscillator runs
.include ../ip/cavlo_core.spice
.include ../ip/cavlo.spice
.include cavlo_divider_load.spice
.include fixture.spice

* 20 uA drawn from VGB from 200 ns, about a tenth of what the driver gives at start-up
istep xdut.xcore.vgb 0 pwl(0 0 200n 0 200.1n 20u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.vgb)
tran 10p 320n 0 10p
wrdata vgb_step.txt v(xdut.xcore.vgb)
.endc
.end
