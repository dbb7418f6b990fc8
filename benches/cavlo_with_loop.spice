* The top level with the amplitude loop in place: the core's leaves with cavlo_level driving
* the tail mirror's gate TG. It keeps the top level's name so that the bench fixture
* instantiates it, and only the loop benches include it, in place of ip/cavlo.spice.
.subckt cavlo_core_loop TP TN VDD VSS EN IREF VTUNE B2 B1 B0 NB
xtail VDD VSS EN IREF TAIL VGB NB REFGATE VCLAMP TG PBIAS REFTOP ENB cavlo_tail
xlevel TP TN VDD VSS EN ENB REFGATE REFTOP PBIAS TG HOLD TARGET REPL cavlo_level
xpair TP TN VGB TAIL GP GN VSS cavlo_pair
xvar TP TN VTUNE VSS cavlo_varactor
xbank TP TN B2 B1 B0 SP2 VDD VSS VCLAMP REFGATE cavlo_bank
.ends cavlo_core_loop

.subckt cavlo VDD VSS EN IREF VTUNE B2 B1 B0 OUTP OUTN
xcore TP TN VDD VSS EN IREF VTUNE B2 B1 B0 NB cavlo_core_loop
xind TP TN VDD cavlo_inductor
xbuf VDD VSS TP TN NB OUTP OUTN cavlo_buffer
.ends cavlo
