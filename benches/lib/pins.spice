* ==============================================================================
* pins.spice              static pin drivers and probes
* ==============================================================================
* Each pin is pulled to its rail through 1 kOhm, the other side is open
* (1 TOhm). The control scripts move the two resistors with alter, so a
* high pin follows VDD as a CMOS driver would, ripple and ramp included.

* ------------------------------------------------------------------------------
* TRIM[5:0]
* ------------------------------------------------------------------------------
rtrim0_up trim0 vdd 1e12
rtrim0_dn trim0 0   1k
rtrim1_up trim1 vdd 1e12
rtrim1_dn trim1 0   1k
rtrim2_up trim2 vdd 1e12
rtrim2_dn trim2 0   1k
rtrim3_up trim3 vdd 1e12
rtrim3_dn trim3 0   1k
rtrim4_up trim4 vdd 1e12
rtrim4_dn trim4 0   1k
rtrim5_up trim5 vdd 1k
rtrim5_dn trim5 0   1e12

* ------------------------------------------------------------------------------
* CODE[2:0]
* ------------------------------------------------------------------------------
rcode0_up code0 vdd 1e12
rcode0_dn code0 0   1k
rcode1_up code1 vdd 1e12
rcode1_dn code1 0   1k
rcode2_up code2 vdd 1e12
rcode2_dn code2 0   1k

* ------------------------------------------------------------------------------
* VBG test pin and temperature probe
* ------------------------------------------------------------------------------
cvbg_pin vbg 0 2p
btemp temp_probe 0 v=temper
