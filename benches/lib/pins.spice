* ==============================================================================
* pins.spice              static pin drivers and probes
* ==============================================================================
* Each pin is a CMOS driver on VDD: bit k of the select value (code + 0.5)
* times v(vdd), through 1 kOhm and onto 1 pF, so a high pin follows VDD
* (ripple and ramp included) and an edge takes about 1 ns. The selects are
* DC sources, so one dc sweep walks every code, each point starting from the
* solution of the one before.

* ------------------------------------------------------------------------------
* TRIM[5:0], code 32 unless a control script alters vtrim_sel
* ------------------------------------------------------------------------------
vtrim_sel trim_sel 0 dc 32.5
btrim0 trim0_drv 0 v = v(vdd) * (floor(v(trim_sel))      - 2 * floor(v(trim_sel) / 2))
btrim1 trim1_drv 0 v = v(vdd) * (floor(v(trim_sel) / 2)  - 2 * floor(v(trim_sel) / 4))
btrim2 trim2_drv 0 v = v(vdd) * (floor(v(trim_sel) / 4)  - 2 * floor(v(trim_sel) / 8))
btrim3 trim3_drv 0 v = v(vdd) * (floor(v(trim_sel) / 8)  - 2 * floor(v(trim_sel) / 16))
btrim4 trim4_drv 0 v = v(vdd) * (floor(v(trim_sel) / 16) - 2 * floor(v(trim_sel) / 32))
btrim5 trim5_drv 0 v = v(vdd) * (floor(v(trim_sel) / 32) - 2 * floor(v(trim_sel) / 64))
rtrim0 trim0_drv trim0 1k
rtrim1 trim1_drv trim1 1k
rtrim2 trim2_drv trim2 1k
rtrim3 trim3_drv trim3 1k
rtrim4 trim4_drv trim4 1k
rtrim5 trim5_drv trim5 1k
ctrim0 trim0 0 1p
ctrim1 trim1 0 1p
ctrim2 trim2 0 1p
ctrim3 trim3 0 1p
ctrim4 trim4 0 1p
ctrim5 trim5 0 1p

* ------------------------------------------------------------------------------
* CODE[2:0], code 0 unless a control script alters vcode_sel
* ------------------------------------------------------------------------------
vcode_sel code_sel 0 dc 0.5
bcode0 code0_drv 0 v = v(vdd) * (floor(v(code_sel))     - 2 * floor(v(code_sel) / 2))
bcode1 code1_drv 0 v = v(vdd) * (floor(v(code_sel) / 2) - 2 * floor(v(code_sel) / 4))
bcode2 code2_drv 0 v = v(vdd) * (floor(v(code_sel) / 4) - 2 * floor(v(code_sel) / 8))
rcode0 code0_drv code0 1k
rcode1 code1_drv code1 1k
rcode2 code2_drv code2 1k
ccode0 code0 0 1p
ccode1 code1 0 1p
ccode2 code2 0 1p

* ------------------------------------------------------------------------------
* VBG test pin
* ------------------------------------------------------------------------------
cvbg_pin vbg 0 2p
