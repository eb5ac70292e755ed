* ==============================================================================
* addend_ref.spice        addend-ref top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Whole IP with the buffer loop opened at the inverting input
* ------------------------------------------------------------------------------
* fb is fbdiv's tap and inn the buffer's inverting input. addend_ref joins
* them; the stability testbench injects between them.
.subckt addend_ref_loop vdd vss code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ trim5 vout vbg fb inn

xcore   vdd vss vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias  bgr_core
xladder vbg vss t5 t6 t7 t8 t9 t10 t11                          ladder
xdec    vdd vss code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+       selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7         dec3to8
xmux    vdd vss t5 t6 t7 t8 t9 t10 t11 vbg sel0 sel1 sel2 sel3 sel4 sel5 sel6
+       sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vsel mux8
xbuffer vdd vss ibias vsel inn bout                             buffer
xfbdiv  bout fb vss                                             fbdiv
xpad    vdd vss bout vout                                       pad_out

* wire load estimate
cw_vbg   vbg   vss 20f
cw_vsel  vsel  vss 10f
cw_ibias ibias vss 10f
cw_bout  bout  vss 20f
cw_fb    fb    vss 10f
.ends addend_ref_loop

* ------------------------------------------------------------------------------
* addend_ref
* ------------------------------------------------------------------------------
.subckt addend_ref vdd vss code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5
+ vout vbg
xip vdd vss code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg fb fb
+   addend_ref_loop
.ends addend_ref
