.subckt cavlo_core TP TN VDD VSS EN IREF VTUNE B2 B1 B0 NB
* Nets that benches probe (VGB, TAIL, GP, GN, SP2, REFGATE) are ports of the
* leaves, so they keep their names in the flat extracted core.
* The tail mirror's gate TG is tied to REFGATE here, which gives the fixed 1 mA tail.
* The amplitude loop that will drive TG instead is drawn as its own cell, cavlo_level.
xtail VDD VSS EN IREF TAIL VGB NB REFGATE VCLAMP REFGATE PBIAS REFTOP ENB cavlo_tail
xpair TP TN VGB TAIL GP GN VSS cavlo_pair
xvar TP TN VTUNE VSS cavlo_varactor
xbank TP TN B2 B1 B0 SP2 VDD VSS VCLAMP REFGATE cavlo_bank
.ends cavlo_core
