* SUPPLIES
* The divider load has its own supply, so the IP's power excludes it
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* CONTROLS THROUGH 1 KOHM, 100 PS EDGES
* Code 011 and 0.9 V is the 2.44 GHz setting at the typical corner
.param code2=0 code1=1 code0=1 tune=0.9
* en_low is the level before the edge, so an operating point can be taken enabled
.param en_low=0
ven en_drive 0 pwl(0 {en_low} 2n {en_low} 2.1n {vdd})
ren en_drive en 1k
vb2 b2_drive 0 {code2*vdd}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {code1*vdd}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {code0*vdd}
rb0 b0_drive b0 1k
vtune vtune_drive 0 {tune}
rtune vtune_drive vtune 1k

* REFERENCE CURRENT
iref vdd iref 20u
rref vdd iref 1meg
cref vdd iref 1p

xdut vdd 0 en iref vtune b2 b1 b0 outp outn cavlo
xload vddl 0 outp outn loadp loadn cavlo_divider_load

* START-UP KICKS
* The symmetric schematic makes no noise in a transient, so 10 mV differential
* kicks (7 fC into the tank) arrive every 20 ns from the EN edge until 102 ns.
.param kick=140u
ikick xdut.tn xdut.tp pwl(0 0 2n 0 2.05n {kick} 2.1n 0 22n 0 22.05n {kick} 22.1n 0
+ 42n 0 42.05n {kick} 42.1n 0 62n 0 62.05n {kick} 62.1n 0 82n 0 82.05n {kick} 82.1n 0
+ 102n 0 102.05n {kick} 102.1n 0)
