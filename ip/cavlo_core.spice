.subckt cavlo_core TP TN VDD VSS EN IREF VTUNE B2 B1 B0 NB
* Nets that benches probe (VGB, TAIL, GP, GN, SP2, REFGATE) are ports of the
* leaves, so they keep their names in the flat extracted core.
xtail VDD VSS EN IREF TAIL VGB NB REFGATE VCLAMP cavlo_tail
xpair TP TN VGB TAIL GP GN VSS cavlo_pair
xvar TP TN VTUNE VSS cavlo_varactor
xbank TP TN B2 B1 B0 SP2 VDD VSS VCLAMP REFGATE cavlo_bank
.ends cavlo_core
