* =============================================================================
* sources.inc   Bench supplies, references, clock and tone for the modulator
* =============================================================================
* Needs the parameters tone_hz, tone_vpk (differential peak) and reset_cycles.

.param period = 1.953125u
.param edge   = 2n

* ---------------------------------------------------------------------------
* Supply, references and common modes
* ---------------------------------------------------------------------------
Vvdd   vdd    0 {vdd}
Vvrefp refp_s 0 1.65
Vvrefn refn_s 0 0.15
Vvcm   vcm_s  0 0.90
Vvcmi  vcmi_s 0 0.60
Rrefp  refp_s vrefp 20
Rrefn  refn_s vrefn 20
Rvcm   vcm_s  vcm   20
Rvcmi  vcmi_s vcmi  20
Crefp  vrefp  0 100n
Crefn  vrefn  0 100n
Cvcm   vcm    0 100n
Cvcmi  vcmi   0 100n

* ---------------------------------------------------------------------------
* Bias current
* ---------------------------------------------------------------------------
Ibias  ibias 0 5u
Rbias  ibias 0 10meg

* ---------------------------------------------------------------------------
* Clock, reset and input tone
* ---------------------------------------------------------------------------
Vclk  clk_s 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Rclk  clk_s clk 200
Vrst  rst_s 0 pwl(0 {vdd} {reset_cycles*period} {vdd} {reset_cycles*period+edge} 0)
Rrst  rst_s rst 200
Vinp  inp_s 0 sin(0.9 {tone_vpk/2} {tone_hz} 0 0 0)
Vinn  inn_s 0 sin(0.9 {-tone_vpk/2} {tone_hz} 0 0 0)
Rinp  inp_s inp 500
Rinn  inn_s inn 500
