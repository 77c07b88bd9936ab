noise_check: seeded OTA noise against the referral of the noise estimate
* =============================================================================
* noise_check.sp   integ1 with a seeded source at OTA 1's input
* =============================================================================
* Runs on the copy of integ1 that make noise-check writes, whose OTA input is
* split into xdut.gate and xdut.sump. x1 carries no next stage, because in ph2
* it sees only open switches there. The OTA's gate charge follows the source,
* so the charge kept on the summing node is fitted with a parasitic on each
* side of it.

.param period = 1.953125u
.param move   = 0
.include ota_sources.inc
.include integ1_bench.inc
.include charge_probe.inc

* -----------------------------------------------------------------------------
* Seeded source
* -----------------------------------------------------------------------------
* A unit Gaussian, a new value every 10 ns, that Enoise scales to the density
* at OTA 1's input read by .noise. The 10 ns recurs in the control code and in
* mash.noise.
Vunit   unit    0       dc 0 ac 1 trrandom(2 10n 0 1 0)
Enoise  xdut.gate xdut.sump unit 0 0

* -----------------------------------------------------------------------------
* Integrating capacitance
* -----------------------------------------------------------------------------
* Six units of integ1, read by AC for the charge kept on the summing node.
Vci     cix     0       dc 0 ac 0
XCi1    cix     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCi2    cix     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCi3    cix     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCi4    cix     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCi5    cix     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCi6    cix     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75

.control
.include noise_held.inc

* -----------------------------------------------------------------------------
* Noise with each device's share
* -----------------------------------------------------------------------------
* inoise_spectrum is referred to Enoise's output, the OTA's input. Point 86
* of the sweep is 199.5 kHz, above the flicker corner and inside the loop.
alter @enoise[gain] = 1
save all
noise v(q) vunit dec 20 10 10g 1
setplot previous
set noiseplot = $curplot
set filetype = binary
write check_noise.raw
let density = inoise_spectrum[86]
let sigma   = density/sqrt(2*10n)
print density sigma

* -----------------------------------------------------------------------------
* Integrating capacitance
* -----------------------------------------------------------------------------
setplot $held2
alter @vci[acmag] = 1
ac lin 1 1meg 1meg
let integrating_cap = real(mag(i(vci))/(2*pi*frequency))
alter @vci[acmag] = 0
set capplot2 = $curplot

* -----------------------------------------------------------------------------
* Seeded transient
* -----------------------------------------------------------------------------
* 20 cycles to settle and 257 to read. The source's power spreads to 100 MHz,
* well past the loop bandwidth.
setplot $noiseplot
alter @enoise[gain] = sigma
save v(xdut.sump) v(xdut.sumn) v(xdut.gate) v(x1p) v(x1n)
tran 10n 541.015625u
let vsum = v(xdut.sump) - v(xdut.sumn)
let vn   = v(xdut.gate) - v(xdut.sump)
let x1   = v(x1p) - v(x1n)
let ci   = {$capplot2}.integrating_cap*unitvec(length(x1))
let cs   = {$held2}.sampling_cap*unitvec(length(x1))
let sd   = {$noiseplot}.sigma*unitvec(length(x1))
set wr_singlescale
set wr_vecnames
wrdata check_tran.dat vsum vn x1 ci cs sd
.endc
.end
