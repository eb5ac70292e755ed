# ==============================================================================
# crossing.toml           one crossing corner for the corner tests
# ==============================================================================
[[corner]]
name    = "ss_bcs_m40c_2v7"
process = "ss"
vdd     = 2.7
temp    = -40
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
