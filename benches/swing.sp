swing: OTA output excursions of the whole modulator at -1 dBFS
* =============================================================================
* swing.sp   OTA output extremes at -1 dBFS, 100 cycles
* =============================================================================

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* A -1 dBFS tone at 6 kHz passes both of its peaks within the record.
.param tone_hz      = 6000
.param tone_vpk     = 1.0695
.param reset_cycles = 8
.param cycles       = 100
.include sources.inc
.include ../cells/quant2.spice
.include ../cells/flash3.spice
.include ../cells/mash.spice

xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst d1 d2 d3 t1 t2 t3 t4 t5 t6 t7 mash

* Trapezoidal steps take 40% fewer iterations here than gear
.options klu method=trap
.save v(rst) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.tran 100n {cycles*1.953125u} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
let rst = v(rst)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
wrdata swing.dat rst x1p x1n x2p x2n
.endc
.end
