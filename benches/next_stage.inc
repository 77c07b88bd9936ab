* =============================================================================
* next_stage.inc   Cells that load x1 and x2 in the modulator
* =============================================================================
* Cells that the configuration lists are dropped from these includes and
* supplied by it. ota.spice stays for integ2, because a drawn integ1 comes
* flattened and no longer carries the ota subcircuit.
.include ../cells/ota.spice
.include ../cells/integ2.spice
.include ../cells/fsum.spice
.include ../cells/comp.spice
.include ../cells/quant2.spice
.include ../cells/flash3.spice
.include ../cells/ladder.spice
.include ../cells/bias.spice

* -----------------------------------------------------------------------------
* Loads of x1
* -----------------------------------------------------------------------------
* integ2 samples x1 and fsum takes it with weight 4 onto the quantizer's sum
* node. The input and x2 branches of fsum sit at VCM. The bias cell feeds
* integ2 and the comparators, and its OTA 1 output idles at vdd.
.subckt x1_stage vdd vss x1p x1n vcm vcmi vrefp vrefn ibias ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat
Xint2   vdd vss x1p x1n vcm vcmi ib2 vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb x2p x2n integ2
Xsum    vdd vss vcm vcm x1p x1n vcm vcm vcm ph1 ph1b ph2 ph2b sump sumn fsum
Xbias   vdd vss ibias ib1 ib2 vbn bias
Xladder vrefp vrefn vss p9 p6 p5 p3 mid n3 n5 n6 n9 ladder
Xq2     vdd vss sump sumn p5 mid n5 vbn lat vss d1 d2 d3 quant2
Cwp     x1p     vss     20f                                                                            $ wire load estimate, route between blocks
Cwn     x1n     vss     20f                                                                            $ wire load estimate, route between blocks
.ends x1_stage

* -----------------------------------------------------------------------------
* Loads of x2
* -----------------------------------------------------------------------------
* fsum takes x2 with weight 8/3, and the seven flash comparators decide on it.
* Both OTA outputs of the bias cell idle at vdd.
.subckt x2_stage vdd vss x2p x2n vcm vcmi vrefp vrefn ibias ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat
Xsum    vdd vss vcm vcm vcm vcm x2p x2n vcm ph1 ph1b ph2 ph2b sump sumn fsum
Xbias   vdd vss ibias ib1 ib2 vbn bias
Xladder vrefp vrefn vss p9 p6 p5 p3 mid n3 n5 n6 n9 ladder
Xq2     vdd vss sump sumn p5 mid n5 vbn lat vss d1 d2 d3 quant2
Xf3     vdd vss x2p x2n p9 p6 p3 mid n3 n6 n9 vbn lat vss t1 t2 t3 t4 t5 t6 t7 flash3
Cwp     x2p     vss     20f                                                                            $ wire load estimate, route between blocks
Cwn     x2n     vss     20f                                                                            $ wire load estimate, route between blocks
.ends x2_stage
