OTA 2 loaded gain and loop margins with held CMFB
* =============================================================================
* ota2.sp   OTA 2 in a copy of integ2's network, loaded
* =============================================================================

* -----------------------------------------------------------------------------
* OTA and network
* -----------------------------------------------------------------------------
* Cs2 is 250 fF and Ci2 333 fF, with integ2's top-plate switches and wire
* loads. The bottom-plate steps of 0.2664 V move each output by 0.2 V.
.param period   = 1.953125u
.param scale    = 0.3333
.param step     = 0.2664
.param cs_side  = 11.03     cs_units = 1
.param ci_side  = 12.75     ci_units = 1
.param top1_w   = 0.42      top2_w   = 1
.param sum_wire = 5f        top_wire = 0       out_wire = 20f

.include ota_sources.inc
.include ota_network.inc

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
.include next_stage.inc
Xnext   vddl 0 outp outn vcm vcmi vrefp vrefn ibias ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat x2_stage

.control
.include ota_loops.inc
.endc

.end
