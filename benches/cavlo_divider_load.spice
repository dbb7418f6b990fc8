.subckt cavlo_divider_load VDDL VSS INP INN OUTP OUTN

* BIAS
xrtail VDDL tail_bias VSS sky130_fd_pr__res_high_po w=0.35 l=49 ; about 20 uA into the diode
xdiode tail_bias tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xrgate VDDL gate_bias VSS sky130_fd_pr__res_high_po w=0.35 l=36 ; about 20 uA
xgate gate_bias gate_bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long and narrow, VT plus 0.25 V puts the tail 0.3 V above VSS

* INPUT COUPLING
* The bottom plate faces the driving side, so its parasitic loads the buffer and not the gate.
xcinp INP gate_p sky130_fd_pr__cap_mim_m3_1 w=10 l=5 ; 100 fF against 22 fF of gate
xcinn INN gate_n sky130_fd_pr__cap_mim_m3_1 w=10 l=5
cp_inp INP VSS 8f ; bottom plate to substrate
cp_inn INN VSS 8f ; bottom plate to substrate
xrbp gate_bias gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=19 ; 20 kohm, corner far below 2.4 GHz
xrbn gate_bias gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=19

* PAIR
xinp OUTN gate_p tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; switches fully on 0.15 V
xinn OUTP gate_n tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xtail tail tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=40 ad=5.8 as=6.09 pd=51.6 ps=52.18 ; 20 x diode, 0.4 mA
xloadp VDDL OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=1.6 ; about 1 kohm, 0.4 V for the full tail
xloadn VDDL OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=1.6

* WIRING
cw_outp OUTP VSS 5f ; local
cw_outn OUTN VSS 5f ; local
cw_tail tail VSS 3f ; local

.ends cavlo_divider_load
