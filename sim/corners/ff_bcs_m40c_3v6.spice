* ==============================================================================
* ff_bcs_m40c_3v6.spice     fast MOS with bcs passives, 3.6 V, -40 C
* ==============================================================================
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib   res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib   cap_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib   hbt_bcs
.temp -40
.param vdd=3.6
