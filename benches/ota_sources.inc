* =============================================================================
* ota_sources.inc   Supplies, references, bias and held phases
* =============================================================================
* Needs the parameter period.

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
* Vdd feeds the OTA under test alone, so its current is the OTA's own. The
* next-stage cells run from Vddl, and their bias cell takes the modulator's
* 5 uA at ibias.
Vdd     vdd     0       {vdd}
Vddl    vddl    0       {vdd}
Vcmsrc  vcmsrc  0       0.9
Rcm     vcmsrc  vcm     20
Ccm     vcm     0       100n
Vcmisrc vcmisrc 0       0.6
Rcmi    vcmisrc vcmi    20
Ccmi    vcmi    0       100n
Vrpsrc  vrpsrc  0       1.65
Rrp     vrpsrc  vrefp   20
Crp     vrefp   0       100n
Vrnsrc  vrnsrc  0       0.15
Rrn     vrnsrc  vrefn   20
Crn     vrefn   0       100n
Iib     vddl    ib      2u
Rib     vddl    ib      10meg
Ibias   ibias   0       5u
Rbias   ibias   0       10meg

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* ph1e and ph2e fall 5 ns ahead of ph1 and ph2, and lat rises at the ph1e
* fall. The dc values hold ph2 for the operating points; the control code
* swaps them to hold ph1. lat stays low in every held analysis, because a
* latched StrongARM leaves inner nodes that only leakage defines, which sent
* each point of a DC sweep into gmin stepping, while the comparators'
* preamplifiers load x2 alike in both states.
Vph1    ph1s    0       dc 0     pulse(0 {vdd} 2n 2n 2n 960n {period})
Vph1b   ph1bs   0       dc {vdd} pulse({vdd} 0 2n 2n 2n 960n {period})
Vph1e   ph1es   0       dc 0     pulse(0 {vdd} 2n 2n 2n 955n {period})
Vph1eb  ph1ebs  0       dc {vdd} pulse({vdd} 0 2n 2n 2n 955n {period})
Vph2    ph2s    0       dc {vdd} pulse(0 {vdd} 980n 2n 2n 960n {period})
Vph2b   ph2bs   0       dc 0     pulse({vdd} 0 980n 2n 2n 960n {period})
Vph2e   ph2es   0       dc {vdd} pulse(0 {vdd} 980n 2n 2n 955n {period})
Vph2eb  ph2ebs  0       dc 0     pulse({vdd} 0 980n 2n 2n 955n {period})
Vlat    lats    0       dc 0     pulse(0 {vdd} 959n 2n 2n 984n {period})
Rph1    ph1s    ph1     200
Rph1b   ph1bs   ph1b    200
Rph1e   ph1es   ph1e    200
Rph1eb  ph1ebs  ph1eb   200
Rph2    ph2s    ph2     200
Rph2b   ph2bs   ph2b    200
Rph2e   ph2es   ph2e    200
Rph2eb  ph2ebs  ph2eb   200
Rlat    lats    lat     200
