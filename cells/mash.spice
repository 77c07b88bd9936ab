* =============================================================================
* mash.spice   Top level of the MASH 2-0 modulator
* =============================================================================
* v1_0..v1_2 are the stage-1 thermometer bits (v1_0 the lowest threshold) and
* v2_0..v2_6 those of the stage-2 flash.

.subckt mash vdd vss inp inn vrefp vrefn vcm vcmi ibias clk rst
+ v1_0 v1_1 v1_2 v2_0 v2_1 v2_2 v2_3 v2_4 v2_5 v2_6

* ---------------------------------------------------------------------------
* Clocks and bias
* ---------------------------------------------------------------------------
xclk  vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat clkgen
xbias vdd vss ibias ib1 ib2 vbn bias

* ---------------------------------------------------------------------------
* Loop filter
* ---------------------------------------------------------------------------
xint1 vdd vss inp inn vrefp vrefn vcm vcmi ib1 rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ v1_0 v1_1 v1_2 x1p x1n integ1
xint2 vdd vss x1p x1n vcm vcmi ib2 rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb x2p x2n integ2
xsum  vdd vss inp inn x1p x1n x2p x2n vcm ph1 ph1b ph2 ph2b sump sumn fsum

* ---------------------------------------------------------------------------
* Quantizers and references
* ---------------------------------------------------------------------------
xladder vrefp vrefn vss p9 p6 p5 p3 mid n3 n5 n6 n9 ladder
xq2 vdd vss sump sumn p5 mid n5 vbn lat rst v1_0 v1_1 v1_2 quant2
xf3 vdd vss x2p x2n p9 p6 p3 mid n3 n6 n9 vbn lat rst v2_0 v2_1 v2_2 v2_3 v2_4 v2_5 v2_6 flash3

* ---------------------------------------------------------------------------
* Wire load estimates
* ---------------------------------------------------------------------------
* Routes between blocks, at about 0.1 fF/um of minimum-width metal 2.
cw_x1p  x1p  vss 20f
cw_x1n  x1n  vss 20f
cw_x2p  x2p  vss 20f
cw_x2n  x2n  vss 20f
cw_d1   v1_0 vss 10f
cw_d2   v1_1 vss 10f
cw_d3   v1_2 vss 10f
cw_p9   p9   vss 15f
cw_p6   p6   vss 15f
cw_p5   p5   vss 15f
cw_p3   p3   vss 15f
cw_mid  mid  vss 15f
cw_n3   n3   vss 15f
cw_n5   n5   vss 15f
cw_n6   n6   vss 15f
cw_n9   n9   vss 15f
cw_ph1  ph1  vss 40f
cw_ph1b ph1b vss 40f
cw_ph1e ph1e vss 30f
cw_ph1eb ph1eb vss 30f
cw_ph2  ph2  vss 40f
cw_ph2b ph2b vss 40f
cw_ph2e ph2e vss 30f
cw_ph2eb ph2eb vss 30f
cw_lat  lat  vss 30f
cw_vbn  vbn  vss 30f
.ends mash
