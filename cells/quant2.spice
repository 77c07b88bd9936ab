* =============================================================================
* quant2.spice   Stage-1 quantizer, three comparators on the sum node
* =============================================================================

.subckt quant2 vdd vss sump sumn p5 mid n5 vbn lat rst d1 d2 d3

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------

* d1 above -117 mV, d2 above 0, d3 above +117 mV
Xd1 vdd vss sump sumn n5  p5  vbn lat rst d1 d1b comp
Xd2 vdd vss sump sumn mid mid vbn lat rst d2 d2b comp
Xd3 vdd vss sump sumn p5  n5  vbn lat rst d3 d3b comp

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* Estimates for routes across the three comparators (about 60 um each)

Cwsump sump vss 5f
Cwsumn sumn vss 5f
Cwlat  lat  vss 6f
Cwrst  rst  vss 6f
Cwvbn  vbn  vss 6f
Cwp5   p5   vss 5f
Cwmid  mid  vss 5f
Cwn5   n5   vss 5f

.ends quant2
