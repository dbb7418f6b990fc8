.subckt cavlo_core TP TN VDD VSS EN IREF VTUNE B2 B1 B0 NB
xtail VDD VSS EN IREF TAIL VGB NB cavlo_tail
xpair TP TN VGB TAIL VSS cavlo_pair
xvar TP TN VTUNE VSS cavlo_varactor
xbank TP TN B2 B1 B0 VDD VSS cavlo_bank
.ends cavlo_core
