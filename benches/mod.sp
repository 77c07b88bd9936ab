mod: whole modulator on transistors, residue and power
* =============================================================================
* mod.sp   Residue of the second integrator and power, 160 cycles
* =============================================================================

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* A -3 dBFS tone at 2.5 kHz sweeps the stage-1 codes over the record.
.param tone_hz      = 2500
.param tone_vpk     = 0.8496
.param reset_cycles = 8
.param cycles       = 160
.include sources.inc
.include ../cells/quant2.spice
.include ../cells/flash3.spice
.include ../cells/mash.spice

xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst d1 d2 d3 t1 t2 t3 t4 t5 t6 t7 mash

* Trapezoidal steps take 40% fewer iterations here than gear. The residue is
* a charge balance over 160 cycles, and at the default reltol the simulator's
* own charge error reads as 0.8% of an LSB, so reltol is tightened.
.options klu method=trap reltol=3e-4
.save v(xdut.ph1) v(xdut.ph1e) v(xdut.ph2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.botp1) v(xdut.xint1.botp2) v(xdut.xint1.botp3)
+ v(xdut.xint1.botn1) v(xdut.xint1.botn2) v(xdut.xint1.botn3) v(xdut.xint1.topp) v(xdut.xint1.topn)
+ v(vrefp) v(vrefn) v(d1) v(d2) v(d3)
+ v(vdd) v(refp_s) v(refn_s) v(vcm_s) v(vcmi_s)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vvcmi)

.tran 100n {cycles*1.953125u} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.ph1e)
let ph2 = v(xdut.ph2)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let held = (v(xdut.xint1.botp1) + v(xdut.xint1.botp2) + v(xdut.xint1.botp3) - v(xdut.xint1.botn1) - v(xdut.xint1.botn2) - v(xdut.xint1.botn3))/3 - v(xdut.xint1.topp) + v(xdut.xint1.topn)
let vref = v(vrefp) - v(vrefn)
let v_vdd = v(vdd)
let i_vdd = i(vvdd)
let v_vrefp = v(refp_s)
let i_vrefp = i(vvrefp)
let v_vrefn = v(refn_s)
let i_vrefn = i(vvrefn)
let v_vcm = v(vcm_s)
let i_vcm = i(vvcm)
let v_vcmi = v(vcmi_s)
let i_vcmi = i(vvcmi)
wrdata mod.dat ph1 ph1e ph2 x1 x2 held vref d1 d2 d3 v_vdd i_vdd v_vrefp i_vrefp v_vrefn i_vrefn v_vcm i_vcm v_vcmi i_vcmi
.endc
.end
