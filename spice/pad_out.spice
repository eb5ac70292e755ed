* ==============================================================================
* pad_out.spice             output pad, series resistor and clamps
* ==============================================================================
.subckt pad_out vdd vss in pad

xrs   in   pad  vss rppd w=1u l=77u                    $ 20 kOhm isolates the load capacitance
xmnc  pad  vss  vss vss sg13_hv_nmos w=20u l=0.6u ng=4 $ gate-grounded clamp to vss
xmpc  pad  vdd  vdd vdd sg13_hv_pmos w=20u l=0.6u ng=4 $ gate-to-vdd clamp to vdd

* ------------------------------------------------------------------------------
* Pad estimate
* ------------------------------------------------------------------------------
cpad  pad  vss 0.4p                                    $ bond pad and wiring estimate

.ends pad_out
