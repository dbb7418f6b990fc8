.subckt cavlo_varactor TP TN VTUNE VSS

* INVERSION-MODE VARACTORS
* 48 um x 0.5 um a side. The area sets the swing at ff_hot, where the device is
* still partly inverted at VTUNE = 1.5 V, and 0.5 um keeps the channel short.
xvp VTUNE TP VTUNE VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xvn VTUNE TN VTUNE VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* RF GROUND ON VTUNE
* The varactors draw a 2f common-mode current into VTUNE, so an open pin would let its
* driver set the frequency. 5.9 pF is 14 times their 0.41 pF at full inversion.
xct VTUNE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=30 m=6

.ends cavlo_varactor
