.subckt cavlo_bank TP TN B2 B1 B0 SP2 VDD VSS VCLAMP REFGATE

* FIXED CAPACITANCE
* Two anti-parallel plates keep the top and bottom plate loads equal on TP and TN.
* 6.6 um leaves room for the drawn core's wiring, about 86 fF across the tank at tt.
xcfa TP TN sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xcfb TN TP sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* BIT 0, 28 FF DIFFERENTIAL
* 56 fF plates in series give 28 fF across the tank when the switch is on
xc0p TP sp0 sky130_fd_pr__cap_mim_m3_1 w=5.74 l=5.74
xc0n TN sn0 sky130_fd_pr__cap_mim_m3_1 w=5.74 l=5.74
* 22 um keeps the switch near 30 ohm, a slice Q above 60
xs0 sp0 B0 sn0 VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
xd0a sp0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0b sn0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OFF-STATE BIAS
* A follower from VDD with its gate at VCLAMP clamps an off slice's terminals from below,
* through a switch that opens while the slice is on, and a 0.2 uA copy of the tail mirror
* holds them down. The swing pumps each terminal up until its troughs sit near the clamp
* (0.63 to 0.90 V settled at code 000 and 1.5 V), so the off switch sees the clamp and
* twice the swing from its gate instead of VDD and the swing. The follower conducts only
* at the troughs.
* Each side has its own inverter, so neither gate line crosses the switch.
xi0an bn0a B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0ap bn0a B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw0a m0a bn0a sp0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wider than minimum, so the follower and not the switch sets the trough current
xk0a VDD VCLAMP m0a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=2.58 ps=3.87 ; below threshold at the sink current, strong at a trough below the clamp
xl0a sp0 REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.2 uA, 1/48 of a mirror unit: settles a slice in 100 ns, 200 kohm at rest
xi0bn bn0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0bp bn0b B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw0b m0b bn0b sn0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk0b VDD VCLAMP m0b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=2.58 ps=3.87
xl0b sn0 REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1, 56 FF DIFFERENTIAL
xc1p TP sp1 sky130_fd_pr__cap_mim_m3_1 w=8.18 l=8.18
xc1n TN sn1 sky130_fd_pr__cap_mim_m3_1 w=8.18 l=8.18
xs1 sp1 B1 sn1 VSS sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9
xd1a sp1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1b sn1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1an bn1a B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1ap bn1a B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1a m1a bn1a sp1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1a VDD VCLAMP m1a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=2.58 ps=3.87
xl1a sp1 REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1bn bn1b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1bp bn1b B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1b m1b bn1b sn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1b VDD VCLAMP m1b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=2.58 ps=3.87
xl1b sn1 REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2, 112 FF DIFFERENTIAL
xc2p TP SP2 sky130_fd_pr__cap_mim_m3_1 w=11.63 l=11.63
xc2n TN sn2 sky130_fd_pr__cap_mim_m3_1 w=11.63 l=11.63
* 88 um for about 7 ohm, which keeps the largest slice's Q above 60
xs2 SP2 B2 sn2 VSS sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=16 ad=12.76 as=14.355 pd=92.64 ps=104.22
xd2a SP2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2b sn2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2an bn2a B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2ap bn2a B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2a m2a bn2a SP2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2a VDD VCLAMP m2a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=2.58 ps=3.87
xl2a SP2 REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2bn bn2b B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2bp bn2b B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2b m2b bn2b sn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2b VDD VCLAMP m2b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=2.58 ps=3.87
xl2b sn2 REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RF GROUND ON THE BITS
* A switch's gate carries the tank's 2f common mode, so each bit gets a plate to VSS
* on both sides of the core, sized by the room in the column beside its slice.
* 1.26 pF on B2 is five times its switch's gate, and B1 (0.70 pF) and B0 (1.15 pF) hold larger ratios to their smaller switches.
xcd2 B2 VSS sky130_fd_pr__cap_mim_m3_1 w=13.8 l=22.4 m=2
xcd1 B1 VSS sky130_fd_pr__cap_mim_m3_1 w=13.8 l=12.4 m=2
xcd0 B0 VSS sky130_fd_pr__cap_mim_m3_1 w=13.8 l=20.4 m=2

.ends cavlo_bank
