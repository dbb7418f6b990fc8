* Cavlo amplitude loop driven alone: detector error against a sine swing on the tank pins
.include ../ip/cavlo_tail.spice
.include ../ip/cavlo_level.spice

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k

* REFERENCE CURRENT
iref vdd iref 20u
rref vdd iref 1meg
cref vdd iref 1p

* BIAS CELL
* The tail cell gives the mirror gates and carries the tail mirror on TG. Its output
* sits at the pair's source level, and VGB sees the two gate resistors' plates.
xtail vdd 0 en iref tail vgb nb refgate vclamp tg pbias reftop enb cavlo_tail
vtail tail 0 0.4
cvgb vgb 0 2.8p

* TANK DRIVE
* A differential sine around VDD, the tank's DC level. At resonance the tank is
* about 1 kohm across, much higher than the followers' load, so 20 ohm a side
* stands for a stiff tank.
.param swing=0.5 f0=2.44g
vtp tp_drive 0 sin({vdd} {swing/2} {f0} 0 0 0)
vtn tn_drive 0 sin({vdd} {swing/2} {f0} 0 0 180)
rtp tp_drive tp 20
rtn tn_drive tn 20

xdut tp tn vdd 0 en enb refgate reftop pbias tg hold target repl cavlo_level

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(target) v(repl) v(hold)
alterparam swing=0.35
reset
tran 10p 200n 0 10p
wrdata level_0.35.txt v(target) v(repl) v(hold)

alterparam swing=0.45
reset
tran 10p 200n 0 10p
wrdata level_0.45.txt v(target) v(repl) v(hold)

alterparam swing=0.55
reset
tran 10p 200n 0 10p
wrdata level_0.55.txt v(target) v(repl) v(hold)

alterparam swing=0.65
reset
tran 10p 200n 0 10p
wrdata level_0.65.txt v(target) v(repl) v(hold)
.endc
.end
