* ladder.sp: ladder, decoder and mux at the 1.2 V code over temperature
* ==============================================================================
* ladder.sp               model block run: tap ratio at the 1.2 V code
* ==============================================================================
* VBG is held at the core's value, so VSEL/VBG is the tap ratio with the
* mux's on-resistance and the seven off gates' leakage. A source stands in
* for the core because VBG is shunt regulated and this run is DC only.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
vvbg vbg 0 dc @VBG@
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder
xdec vdd 0 code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+    selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 dec3to8
xmux vdd 0 t5 t6 t7 t8 t9 t10 t11 vbg sel0 sel1 sel2 sel3 sel4 sel5 sel6
+    sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vsel mux8

cw_vsel vsel 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let output_code = 1
.endc
.include @ROOT@/benches/lib/code.spice

.control
option method=gear reltol=1e-4
dc temp -40 125 5
let ratio = v(vsel) / v(vbg)
wrdata ladder.dat ratio
.endc
.end
