sampling: input sampling of the first integrator
* =============================================================================
* sampling.sp   Held-sample SNDR of integ1's input sampling
* =============================================================================
* rst stays high, so Ci1 is shorted and the OTA holds the top plates while the
* three units sample a -1 dBFS tone on bin 3 of 256 (6 kHz). The held sample is
* read across the units at the ph1e fall, where the top plates have opened and
* the bottom plates still track.

.param tone_hz      = 6000
.param tone_vpk     = 1.0695
.param reset_cycles = 1e6
.param cycles       = 266
.include sources.inc

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xclk vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat clkgen
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ d1 d2 d3 x1p x1n integ1
Iib  0 ib 2u
Rib  ib 0 10meg
Vd1  d1_s 0 {vdd}
Vd2  d2_s 0 {vdd}
Rd1  d1_s d1 200
Rd2  d2_s d2 200
Rd3  d3 0 200

* Next stages on x1 and the comparators on lat
xsum vdd 0 inp inn x1p x1n vcm vcm vcm ph1 ph1b ph2 ph2b sump sumn fsum
Clat lat 0 100f

* KLU, trapezoidal integration and device bypass run the record about twice as
* fast as gear at the same tolerances, and move the held SNDR by less than a
* quarter of its margin at every corner.
.options klu method=trap bypass=1 reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(ph1) v(ph1e) v(xdut.botp1) v(xdut.botp2) v(xdut.botp3) v(xdut.botn1) v(xdut.botn2) v(xdut.botn3) v(xdut.topp) v(xdut.topn)
.tran 100n {cycles*1.953125u} 0 100n

.control
run
set wr_singlescale
set wr_vecnames
let ph1 = v(ph1)
let ph1e = v(ph1e)
let held = (v(xdut.botp1) + v(xdut.botp2) + v(xdut.botp3) - v(xdut.botn1) - v(xdut.botn2) - v(xdut.botn3))/3 - v(xdut.topp) + v(xdut.topn)
wrdata sampling.dat ph1 ph1e held
.endc
.end
