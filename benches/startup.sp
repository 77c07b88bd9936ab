startup: supply ramp of the whole modulator, 160 cycles
* =============================================================================
* startup.sp   Power-up of the whole modulator
* =============================================================================
* Every source ramps with the supply over the same 10 us, so that no reference
* or input stands above VDD and forward-biases a PMOS switch's well. The clock
* starts once the ramp is over and rst is held for 8 cycles after that.

.param period = 1.953125u
.param edge   = 2n
.param ramp   = 10u
.param cycles = 160

* ---------------------------------------------------------------------------
* Ramped supply, references and common modes
* ---------------------------------------------------------------------------
Vvdd   vdd    0 pwl(0 0 {ramp} {vdd})
Vvrefp refp_s 0 pwl(0 0 {ramp} 1.65)
Vvrefn refn_s 0 pwl(0 0 {ramp} 0.15)
Vvcm   vcm_s  0 pwl(0 0 {ramp} 0.90)
Vvcmi  vcmi_s 0 pwl(0 0 {ramp} 0.60)
Rrefp  refp_s vrefp 20
Rrefn  refn_s vrefn 20
Rvcm   vcm_s  vcm   20
Rvcmi  vcmi_s vcmi  20
Crefp  vrefp  0 100n
Crefn  vrefn  0 100n
Cvcm   vcm    0 100n
Cvcmi  vcmi   0 100n
Ibias  ibias 0 pwl(0 0 {ramp} 5u)
Rbias  ibias 0 10meg

* ---------------------------------------------------------------------------
* Clock, reset and inputs
* ---------------------------------------------------------------------------
Vclk  clk_s 0 pulse(0 {vdd} {ramp} {edge} {edge} {period/2-edge} {period})
Rclk  clk_s clk 200
Vrst  rst_s 0 pwl(0 0 {ramp} {vdd} {ramp+8*period} {vdd} {ramp+8*period+edge} 0)
Rrst  rst_s rst 200
Vinp  inp_s 0 pwl(0 0 {ramp} 0.9)
Vinn  inn_s 0 pwl(0 0 {ramp} 0.9)
Rinp  inp_s inp 500
Rinn  inn_s inn 500

.include ../cells/quant2.spice
.include ../cells/flash3.spice
.include ../cells/mash.spice

xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst d1 d2 d3 t1 t2 t3 t4 t5 t6 t7 mash

* Trapezoidal steps take 40% fewer iterations here than gear. The settling time
* needs no charge balance, and bypass with a looser reltol halves the run while
* moving the figure by under 0.2 us at tt.
.options klu method=trap bypass=1 reltol=2e-3
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1e) v(xdut.ph2e)

.tran 100n {cycles*1.953125u} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
let cm1 = (v(xdut.x1p)+v(xdut.x1n))/2
let cm2 = (v(xdut.x2p)+v(xdut.x2n))/2
let ph1e = v(xdut.ph1e)
let ph2e = v(xdut.ph2e)
wrdata startup.dat ph1e ph2e cm1 cm2
.endc
.end
