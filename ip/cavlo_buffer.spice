.subckt cavlo_buffer VDD VSS TP TN NB OUTP OUTN

* FOLLOWERS
xfolp VDD TP OUTP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; 1.5 uA/um, weak inversion keeps the output at 0.75 V or more at ss_cold
xfoln VDD TN OUTN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* SINKS
xsinkp OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 ; 20 fingers of the NB diode, 0.15 mA
xsinkn OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* WIRING
cw_outp OUTP VSS 5f ; run to the divider
cw_outn OUTN VSS 5f ; run to the divider

.ends cavlo_buffer
