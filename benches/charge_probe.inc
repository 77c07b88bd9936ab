* =============================================================================
* charge_probe.inc   Charge that leaves integ1's units, over Cs1
* =============================================================================
* Reads only integ1's labelled top and bottom plates.

* -----------------------------------------------------------------------------
* Charge probe
* -----------------------------------------------------------------------------
* q is the top plates' difference, scaled by 1 + Cpt/Cs1 once Cpt is known,
* less the mean of the bottom plates' difference.
Etop    q       q1      xdut.topp  xdut.topn  1
Ebot1   q1      q2      xdut.botn1 xdut.botp1 0.333333333
Ebot2   q2      q3      xdut.botn2 xdut.botp2 0.333333333
Ebot3   q3      0       xdut.botn3 xdut.botp3 0.333333333

* -----------------------------------------------------------------------------
* Sampling capacitance
* -----------------------------------------------------------------------------
* Three units of integ1, read by AC at this corner for the ph1 kT/C term.
Vcs     csx     0       dc 0 ac 0
XCu1    csx     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCu2    csx     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCu3    csx     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
