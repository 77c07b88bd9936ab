* =============================================================================
* flash3.spice   Stage-2 flash, seven comparators on x2
* =============================================================================

.subckt flash3 vdd vss x2p x2n p9 p6 p3 mid n3 n6 n9 vbn lat rst t1 t2 t3 t4 t5 t6 t7

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------

* t1 to t7 above -3 to +3 LSB2
Xt1 vdd vss x2p x2n n9  p9  vbn lat rst t1 t1b comp
Xt2 vdd vss x2p x2n n6  p6  vbn lat rst t2 t2b comp
Xt3 vdd vss x2p x2n n3  p3  vbn lat rst t3 t3b comp
Xt4 vdd vss x2p x2n mid mid vbn lat rst t4 t4b comp
Xt5 vdd vss x2p x2n p3  n3  vbn lat rst t5 t5b comp
Xt6 vdd vss x2p x2n p6  n6  vbn lat rst t6 t6b comp
Xt7 vdd vss x2p x2n p9  n9  vbn lat rst t7 t7b comp

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* Estimates for routes across the seven comparators (about 140 um each)

Cwx2p x2p vss 12f
Cwx2n x2n vss 12f
Cwlat lat vss 14f
Cwrst rst vss 14f
Cwvbn vbn vss 14f
Cwp9  p9  vss 5f
Cwp6  p6  vss 5f
Cwp3  p3  vss 5f
Cwmid mid vss 5f
Cwn3  n3  vss 5f
Cwn6  n6  vss 5f
Cwn9  n9  vss 5f

.ends flash3
