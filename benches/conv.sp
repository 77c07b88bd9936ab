conv: whole modulator on transistors, 1024 scored samples
* =============================================================================
* conv.sp   Whole-circuit conversion of a -3 dBFS tone
* =============================================================================

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Tone on bin 3 of 1024 (1500 Hz) at -3 dBFS of 1.2 V peak differential.
.param tone_hz      = 1500
.param tone_vpk     = 0.8496
.param reset_cycles = 8
.param cycles       = 1160
.include sources.inc
.include ../cells/quant2.spice
.include ../cells/flash3.spice
.include ../cells/mash.spice

xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst d1 d2 d3 t1 t2 t3 t4 t5 t6 t7 mash

* Trapezoidal steps take 40% fewer iterations here than gear, and device
* bypass saves a fifth of the time on 1160 cycles
.options klu method=trap bypass=1
.save v(xdut.lat) v(d1) v(d2) v(d3) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

.tran 100n {cycles*1.953125u} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
let lat = v(xdut.lat)
wrdata conv.dat lat d1 d2 d3 t1 t2 t3 t4 t5 t6 t7
.endc
.end
