.subckt cavlo_inductor TP TN VDD

* LUMPED DIFFERENTIAL INDUCTOR
* The kit has no inductor, so this stays an ideal model outside the drawn core.
* 4.0 ohm in each half gives Q = 12.0 at 2.44 GHz.
l1 TP ctp 3.125n
r1 ctp VDD 4.0
l2 TN ctn 3.125n
r2 ctn VDD 4.0
.ends cavlo_inductor
