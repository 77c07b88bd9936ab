OTA 1 loaded gain and loop margins with held CMFB
* =============================================================================
* ota1.sp   OTA 1 in a copy of integ1's network, loaded
* =============================================================================

* -----------------------------------------------------------------------------
* OTA and network
* -----------------------------------------------------------------------------
* Cs1 is three 333 fF units and Ci1 six, with integ1's top-plate switches.
* integ1 itself carries no wire loads, because it is simulated as drawn, so
* the estimates made before the drawing stand in here. The bottom-plate steps
* of 0.4 V move each output by 0.2 V.
.param period   = 1.953125u
.param scale    = 1
.param step     = 0.4
.param cs_side  = 12.75     cs_units = 3
.param ci_side  = 12.75     ci_units = 6
.param top1_w   = 1         top2_w   = 2
.param sum_wire = 10f       top_wire = 15f     out_wire = 20f

.include ota_sources.inc
.include ota_network.inc

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
.include next_stage.inc
Xnext   vddl 0 outp outn vcm vcmi vrefp vrefn ibias ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat x1_stage

.control
.include ota_loops.inc
.endc

.end
