* =============================================================================
* integ1_bench.inc   integ1 under test with its stimulus and holds
* =============================================================================
* Needs ota_sources.inc and the parameter move. Only integ1's ports and its
* labelled inner nets (sump, sumn, cmfb, topp, topn, botp1..3, botn1..3) are
* reached.

* -----------------------------------------------------------------------------
* Integrator under test
* -----------------------------------------------------------------------------
Xdut    vdd 0 inp inn vrefp vrefn vcm vcmi ib 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d1 d2 d3 x1p x1n integ1

* -----------------------------------------------------------------------------
* Input and code
* -----------------------------------------------------------------------------
* The code stays at +1/3, and an input of +0.5 V holds x1 still. Each side of
* the input then steps by move in cycles 21 to 24 and by -move in cycles 31 to
* 38, which moves x1 by 4 move and then by -8 move (to +0.8 V and -0.8 V for
* move = 0.2 V). The input moves in ph2, while the input switches are open.
Vinp    inps    0       pwl(0 1.15
+ {20*period+1.1u} 1.15 {20*period+1.105u} {1.15+move} {24*period+1.1u} {1.15+move} {24*period+1.105u} 1.15
+ {30*period+1.1u} 1.15 {30*period+1.105u} {1.15-move} {38*period+1.1u} {1.15-move} {38*period+1.105u} 1.15)
Vinn    inns    0       pwl(0 0.65
+ {20*period+1.1u} 0.65 {20*period+1.105u} {0.65-move} {24*period+1.1u} {0.65-move} {24*period+1.105u} 0.65
+ {30*period+1.1u} 0.65 {30*period+1.105u} {0.65+move} {38*period+1.1u} {0.65+move} {38*period+1.105u} 0.65)
Rinp    inps    inp     500
Rinn    inns    inn     500
Vd1     d1s     0       {vdd}
Vd2     d2s     0       {vdd}
Rd1     d1s     d1      200
Rd2     d2s     d2      200
Rd3     d3      0       200

* -----------------------------------------------------------------------------
* Holds
* -----------------------------------------------------------------------------
* The summing nodes and cmfb have no DC path. The holds make no noise.
Vhsp    hsp     0       dc 0.6
Vhsn    hsn     0       dc 0.6
Vhcm    hcm     0       dc 0.6
Rhsp    hsp     xdut.sump 1g noisy=0
Rhsn    hsn     xdut.sumn 1g noisy=0
Rhcm    hcm     xdut.cmfb 1g noisy=0

* -----------------------------------------------------------------------------
* Starting point
* -----------------------------------------------------------------------------
* An ideal common-mode loop, connected only for a first operating point,
* finds the cmfb voltage the settling run starts from.
Eini    eini    0       vol='v(ib) + 50*((v(x1p) + v(x1n))/2 - 0.9)'
Rini    eini    xdut.cmfb 1e15
