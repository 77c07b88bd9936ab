* =============================================================================
* ladder.spice   Reference ladder with decoupled quantizer taps
* =============================================================================

.subckt ladder vrefp vrefn vss p9 p6 p5 p3 mid n3 n5 n6 n9

* -----------------------------------------------------------------------------
* Segments
* -----------------------------------------------------------------------------
* Counted upward from vrefn. Every segment has its head (r0) on the upper node,
* so the head resistance adds equally to all of them.

* upper half
XR128 vrefp  tap127 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR127 tap127 tap126 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR126 tap126 tap125 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR125 tap125 tap124 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR124 tap124 tap123 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR123 tap123 tap122 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR122 tap122 tap121 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR121 tap121 tap120 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR120 tap120 tap119 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR119 tap119 tap118 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR118 tap118 tap117 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR117 tap117 tap116 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR116 tap116 tap115 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR115 tap115 tap114 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR114 tap114 tap113 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR113 tap113 tap112 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR112 tap112 tap111 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR111 tap111 tap110 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR110 tap110 tap109 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR109 tap109 tap108 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR108 tap108 tap107 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR107 tap107 tap106 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR106 tap106 tap105 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR105 tap105 tap104 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR104 tap104 tap103 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR103 tap103 tap102 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR102 tap102 tap101 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR101 tap101 tap100 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR100 tap100 tap099 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR099 tap099 tap098 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR098 tap098 tap097 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR097 tap097 tap096 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR096 tap096 tap095 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR095 tap095 tap094 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR094 tap094 tap093 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR093 tap093 tap092 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR092 tap092 tap091 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR091 tap091 tap090 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR090 tap090 tap089 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR089 tap089 tap088 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR088 tap088 tap087 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR087 tap087 tap086 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR086 tap086 tap085 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR085 tap085 tap084 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR084 tap084 tap083 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR083 tap083 tap082 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR082 tap082 tap081 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR081 tap081 tap080 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR080 tap080 tap079 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR079 tap079 tap078 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR078 tap078 tap077 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR077 tap077 tap076 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR076 tap076 tap075 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR075 tap075 tap074 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR074 tap074 p9     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR073 p9     tap072 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR072 tap072 tap071 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR071 tap071 p6     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR070 p6     p5     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR069 p5     tap068 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR068 tap068 p3     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR067 p3     tap066 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR066 tap066 tap065 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR065 tap065 mid    vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all

* lower half
XR064 mid    tap063 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR063 tap063 tap062 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR062 tap062 n3     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR061 n3     tap060 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR060 tap060 n5     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR059 n5     n6     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR058 n6     tap057 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR057 tap057 tap056 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR056 tap056 n9     vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR055 n9     tap054 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR054 tap054 tap053 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR053 tap053 tap052 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR052 tap052 tap051 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR051 tap051 tap050 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR050 tap050 tap049 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR049 tap049 tap048 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR048 tap048 tap047 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR047 tap047 tap046 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR046 tap046 tap045 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR045 tap045 tap044 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR044 tap044 tap043 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR043 tap043 tap042 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR042 tap042 tap041 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR041 tap041 tap040 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR040 tap040 tap039 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR039 tap039 tap038 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR038 tap038 tap037 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR037 tap037 tap036 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR036 tap036 tap035 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR035 tap035 tap034 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR034 tap034 tap033 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR033 tap033 tap032 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR032 tap032 tap031 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR031 tap031 tap030 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR030 tap030 tap029 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR029 tap029 tap028 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR028 tap028 tap027 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR027 tap027 tap026 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR026 tap026 tap025 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR025 tap025 tap024 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR024 tap024 tap023 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR023 tap023 tap022 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR022 tap022 tap021 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR021 tap021 tap020 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR020 tap020 tap019 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR019 tap019 tap018 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR018 tap018 tap017 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR017 tap017 tap016 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR016 tap016 tap015 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR015 tap015 tap014 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR014 tap014 tap013 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR013 tap013 tap012 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR012 tap012 tap011 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR011 tap011 tap010 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR010 tap010 tap009 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR009 tap009 tap008 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR008 tap008 tap007 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR007 tap007 tap006 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR006 tap006 tap005 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR005 tap005 tap004 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR004 tap004 tap003 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR003 tap003 tap002 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR002 tap002 tap001 vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all
XR001 tap001 vrefn  vss sky130_fd_pr__res_high_po w=1 l=5.2 $ 2.07 kohm, 265 kohm in all

* -----------------------------------------------------------------------------
* Tap decoupling
* -----------------------------------------------------------------------------
* About 1 pF on each tap keeps the comparators' kickback and the ladder's
* 66 kohm source resistance from moving the thresholds.

XCP9   p9   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCP6   p6   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCP5   p5   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCP3   p3   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCMID  mid  vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCN3   n3   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCN5   n5   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCN6   n6   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCN9   n9   vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

.ends ladder
