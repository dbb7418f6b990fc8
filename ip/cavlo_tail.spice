.subckt cavlo_tail VDD VSS EN IREF TAIL VGB NB REFGATE VCLAMP TG PBIAS REFTOP ENB

* ENABLE
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pin is parked at VDD when disabled, so the reference current circulates outside the supply.
xclamp IREF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 uA with a small drop
xpassn IREF EN REFTOP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; pin near 1 V at ss_cold
xpassp IREF ENB REFTOP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xoffa REFTOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffr REFGATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg VGB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties 2 x 1.4 pF through 20 kohm
xoffp PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffd drive EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
xrc REFTOP REFGATE VSS sky130_fd_pr__res_high_po w=0.35 l=8 ; 0.17 V of cascode headroom at 20 uA
xrefc REFGATE REFTOP ref_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 2.5 uA/um, moderate inversion
xref ref_mid REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; two unit fingers, 5 um2, a 2.7% tail sigma in 16 seeded samples

* MIRROR GATE CHARGING
* The mirror gate carries about 2.5 pF, which 20 uA alone charges in about 100 ns.
* xcharge fills it until xsense, one unit finger, takes its pull-up current, a little below the final gate voltage.
xsense sense REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsenseup sense ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1 uA, long so it never holds xcharge on
xsenseoff sense ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcharge VDD sense REFGATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few hundred uA at the enable edge

* TAIL MIRROR
* The mirror is two halves of 50 unit fingers (5 um x 0.5 um), so the layout can put the reference between them
xtailc TAIL REFTOP tail_mid VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=200 ad=58 as=58.58 pd=458 ps=462.58 ; 50 x cascode
xtaila tail_mid TG VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08 ; 25 x reference
xtailb tail_mid TG VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08 ; 25 x reference, 1.0 mA in all

* PFET MIRROR
xsinkpc PBIAS REFTOP sinkp_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsinkp sinkp_mid REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one unit finger, 10 uA
xpref PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 8 um2 a device, so the PFET pair adds little to the buffer spread
xptop rep PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 12.5 uA for the replica
xpnb NB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 10 uA for the buffer diode

* BUFFER BIAS
* NB is a long device of its own, because the follower sinks see 0.6 V or more where the tail reference sees 0.2 V.
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; two buffer fingers

* REPLICA
xrep rep rep rep_src VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one pair finger at the pair's 2.5 uA/um
xrsrc rep_src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18 ; 0.38 V at tt, which keeps the tail between 0.33 and 0.58 V over the corners

* VGB FOLLOWER
xota ota_tail REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one unit finger, 10 uA
xinp drive rep ota_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; tail stays above 0.25 V at ss_cold
xinn ota_mir VGB ota_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xloadd ota_mir ota_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload drive ota_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass VGB drive VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a few hundred uA while the gate nodes charge
xbleed VGB REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 4 uA keeps xpass conducting
xcc drive VGB sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF Miller: 1% overshoot on the extracted core at tt, where 50 fF gave 10%

* BANK CLAMP
* The off bank slices' followers take their gate from one diode drop above VGB, about
* 1.7 V at tt and ff_hot. At the slow corners that drop would pass VDD, so the current
* source's pfet holds VCLAMP just under VDD instead. 3 uA charges VCLAMP's gates and
* wiring (about 0.1 pF) within the start-up chain, where 0.6 uA left the slices at VSS.
xclampp VCLAMP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 3 uA
xclampd VCLAMP VCLAMP VGB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=2.58 ps=3.87 ; a copy of one follower; 16 um lowers ss_cold's clamp below the swing

.ends cavlo_tail
