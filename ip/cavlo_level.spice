.subckt cavlo_level TP TN VDD VSS EN ENB REFGATE REFTOP PBIAS TG HOLD TARGET REPL

* PEAK DETECTOR
* The followers ride on the tank's peaks, and the replica on its DC level at VDD, so
* TARGET - REPL is a share of the swing less the target, whatever the process does to VGS.
xdp VDD TP HOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; small, so each tank node carries little, and 2 um2 for matching
xdn VDD TN HOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xch HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 4 mV of 2f ripple at 5 uA

* TARGET
* The taps 3 um either side of TARGET mark the dead band, about 20 mV of error or a tenth of the swing.
xrta HOLD tup VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; about 75 mV from HOLD to TARGET at 5 uA with xrtb, which sets the swing
xrtb tup TARGET VSS sky130_fd_pr__res_high_po w=0.35 l=3
xrtc TARGET tdn VSS sky130_fd_pr__res_high_po w=0.35 l=3
xstc tdn REFTOP stm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascoded like the tail mirror, so the target current keeps its ratio over VDD
xst stm REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half a mirror unit, 5 uA

* REPLICA
xrep VDD VDD REPL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; a quarter of the followers' density, which cancels most of the detector's own spread over the corners
xsrc REPL REFTOP srm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr srm REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 2.5 uA

* ARMING
xapre arm EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xasink arm REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ends the arming early in start-up
xcarm arm VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xatg REFGATE arm TG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TG rides on the reference's fast charger until armed
xcl VDD vb vc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the integrator at the edge of stealing, so it never winds up below it
xvcoff vc ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TIMER
* After the timer TG is held, because a loop that stayed fast would pass its own noise at 1 MHz.
xtpre timer EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsink timer REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.4 uA into 0.3 pF: TG is held about 400 ns after the error enters the band
xctm timer VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xi1n slow timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so the slow ramp draws little crossover current
xi1p slow timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n fast slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p fast slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* TAIL GATE REFERENCE
* While fast, TG is the gate of a copy of the reference diode, and the loop steals part of
* its current. With nothing stolen the tail carries the full 1.0 mA, so start-up is as before.
xtgp tgd PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 20 uA, the reference current, so TG equals REFGATE with no steal
xtgd tgd tgd VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; two mirror units like the reference, 1:50 to the tail
xsg tgd fast TG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens at the handover and leaves TG on the mirror's 2.5 pF
xsgd TG slow TG VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half-size dummy takes back the switch's channel charge

* LARGE-ERROR PATH
xqa tgd TARGET qtail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:2 with xqb, a third of its tail at balance, nearly all of it 0.1 V above
xqb VDD REPL qtail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt qtail REFGATE qts VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA, half the reference current, for the start-up overshoot
xqts qts fast VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATING PATH
xia ip1 TARGET itail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for a low offset, in weak inversion for headroom at ss_cold
xib ip2 REPL itail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xit itail REFGATE its VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 2.4 uA
xits its fast VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xil1 ip1 ip1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long mirrors for a low systematic offset
xil2 ip2 ip2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiu vc ip1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xio in ip2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1 in in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long mirrors for a low systematic offset
xin2 vc in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz vc vz VSS sky130_fd_pr__res_high_po w=0.35 l=52 ; zero near the envelope's own pole, about 15 MHz
xcc vz VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, for a settling time constant near 20 ns at tt
xpd tgd vc pds VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with xrpd, about 30 uS, which keeps the loop gain alike over the settings
xrpd pds VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29

* INTEGRATOR FLOOR
xbp vb PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 1 uA
xb2 vb vb vbm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 vbm vbm vbs VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; three times xpd at 1 uA, so the floor steals about 0.3 uA
xrb vbs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.7 ; a third of xrpd

* DEAD BAND
* Either comparator recharges the timer when the error leaves the band, so a change of band,
* a collapse or the held TG's drift reopens the fast loop. Inside the band neither draws.
xca1 ca1 tdn catail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca2 cao REPL catail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcat catail REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.2 uA
xcal1 ca1 ca1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcal2 cao ca1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcain cai cao VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaip cai cao VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcau timer cai VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; far stronger than the timer's sink
xcb1 cb1 REPL cbtail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2 cbo tup cbtail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbt cbtail REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbl1 cb1 cb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbl2 cbo cb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbin cbi cbo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbip cbi cbo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbu timer cbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cavlo_level
