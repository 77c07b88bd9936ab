noise: input-referred noise estimate of the first integrator
* =============================================================================
* noise.sp   Noise of integ1's ph2 network, held CMFB
* =============================================================================
* integ1 settles in a clocked run with a still x1 and is then held in ph2,
* ph2e closed, for one .noise. Its output is the charge that leaves with the
* units when ph2e opens, over Cs1, which is the error of that cycle's sample
* referred to the input.

.param period = 1.953125u
.param move   = 0
.include ota_sources.inc
.include next_stage.inc
.include integ1_bench.inc
.include charge_probe.inc

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
Xnext   vddl 0 x1p x1n vcm vcmi vrefp vrefn ibias ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat x1_stage

.control
.include noise_held.inc

* -----------------------------------------------------------------------------
* Noise of the held ph2 network
* -----------------------------------------------------------------------------
save all
noise v(q) vinp dec 20 10 10g
setplot previous
let density  = onoise_spectrum
let cap      = {$held2}.sampling_cap*unitvec(length(density))
let ratio    = {$held2}.top_ratio*unitvec(length(density))
let hold_met = {$held2}.cm_hold_error_mv le 10
set wr_singlescale
set wr_vecnames
* A held common mode more than 10 mV from the settled one describes another
* operating point, so no spectrum is written and the estimate fails.
if hold_met
  wrdata noise.dat density cap ratio
end
.endc
.end
