.subckt cavlo VDD VSS EN IREF VTUNE B2 B1 B0 OUTP OUTN
xcore TP TN VDD VSS EN IREF VTUNE B2 B1 B0 NB cavlo_core
xind TP TN VDD cavlo_inductor
xbuf VDD VSS TP TN NB OUTP OUTN cavlo_buffer
.ends cavlo
