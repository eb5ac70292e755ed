* ==============================================================================
* ss_bcs_125c_2v7.spice     slow MOS with bcs passives, 2.7 V, 125 C
* ==============================================================================
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib   res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib   cap_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib   hbt_bcs
.temp 125
.param vdd=2.7
