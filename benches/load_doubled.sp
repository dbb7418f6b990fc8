* Cavlo supply power with the divider load's tail current doubled
.include ../ip/cavlo_core.spice
.include ../ip/cavlo.spice
.include cavlo_divider_load.spice
.include fixture.spice

.control
set num_threads=1
save i(vdd) i(vddl) v(vdd) v(vddl)
tran 5p 180n 0 5p
let ip = -i(vdd)*v(vdd)*1e3
let load = -i(vddl)*v(vddl)*1e3
meas tran total_mw avg ip from=120n to=179n
meas tran load_mw avg load from=120n to=179n

* The load's tail transistor doubled through its multiplier
alter m.xload.xtail.msky130_fd_pr__nfet_01v8 m = 2
tran 5p 180n 0 5p
let ip = -i(vdd)*v(vdd)*1e3
let load = -i(vddl)*v(vddl)*1e3
meas tran total_doubled_mw avg ip from=120n to=179n
meas tran load_doubled_mw avg load from=120n to=179n
.endc
.end
