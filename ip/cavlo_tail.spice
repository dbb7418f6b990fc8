.subckt cavlo_tail VDD VSS EN IREF TAIL VGB NB

* ENABLE
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pin is parked at VDD when disabled, so the reference current circulates outside the supply.
xclamp IREF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 uA with a small drop
xpassn IREF EN ref_top VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; pin near 1 V at ss_cold
xpassp IREF enb ref_top VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xoffa ref_top enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffr ref_gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb NB enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg VGB enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties 2 x 1.4 pF through 20 kohm
xoffp pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffd drive EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
xrc ref_top ref_gate VSS sky130_fd_pr__res_high_po w=0.35 l=8 ; 0.17 V of cascode headroom at 20 uA
xrefc ref_gate ref_top ref_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 2.5 uA/um, moderate inversion
xref ref_mid ref_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; short L keeps the gate load small for start-up

* TAIL MIRROR
xtailc TAIL ref_top tail_mid VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=200 ad=58 as=58.58 pd=458 ps=462.58 ; 50 x cascode
xtail tail_mid ref_gate VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=200 ad=58 as=58.58 pd=458 ps=462.58 ; 50 x reference, 1.0 mA

* PFET MIRROR
xsinkpc pbias ref_top sinkp_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; two reference fingers, 6 uA
xsinkp sinkp_mid ref_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpref pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; L=0.5, so the ratio holds across VDS
xptop rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; 12.5 uA for the replica
xpnb NB pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 6 uA for the buffer diode

* BUFFER BIAS
* NB is a long device of its own, because the follower sinks see 0.6 V or more where the tail reference sees 0.2 V.
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one buffer finger

* REPLICA
xrep rep rep rep_src VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one pair finger at the pair's 2.5 uA/um
xrsrc rep_src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18 ; 0.38 V at tt, which keeps the tail between 0.33 and 0.58 V over the corners

* VGB FOLLOWER
xota ota_tail ref_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; about 8 uA
xinp drive rep ota_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; tail stays above 0.25 V at ss_cold
xinn ota_mir VGB ota_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xloadd ota_mir ota_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload drive ota_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass VGB drive VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a few hundred uA while the gate nodes charge
xbleed VGB ref_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps xpass conducting
xcc drive VGB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF Miller

* WIRING
cw_top ref_top VSS 5f ; mirror gate run
cw_gate ref_gate VSS 5f ; mirror gate run
cw_nb NB VSS 8f ; feed to the buffer
cw_tail TAIL VSS 10f ; wide tail strap
cw_vgb VGB VSS 5f ; feed to both gate resistors
cw_drive drive VSS 2f ; local

.ends cavlo_tail
