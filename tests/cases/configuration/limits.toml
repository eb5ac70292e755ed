# ==============================================================================
# limits.toml             rows and corners for the corner tests
# ==============================================================================
kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 2.7
temp    = -40

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.6
temp    = 125

[[spec]]
name    = "core_trim"
figure  = "trim.core_error_mv"
min     = -3.0
max     = 3.0
unit    = "mV"
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]
at      = {temp = 27, vdd = 3.3}

[[spec]]
name      = "trim_spread"
figure    = "trim.spread_mv"
unit      = "mV"
stretch   = true
samples   = 2
statistic = "3sigma"
corners   = ["tt", "slow_cold", "fast_hot"]
at        = {temp = 27, vdd = 3.3}

[[spec]]
name    = "function_typ"
figure  = "function.worst_err_pct"
max     = 0.25
unit    = "%"
corners = ["tt"]

[[spec]]
name   = "function_corners"
figure = "function.worst_err_pct"
max    = 1.0
unit   = "%"

[[spec]]
name   = "psrr"
figure = "psrr.psrr_1k_db"
min    = 46
unit   = "dB"

[[spec]]
name   = "buffer_pm"
figure = "stability.pm_deg"
min    = 50
unit   = "deg"
at     = {cload = ["0", "200p"], code = [0, 7]}

[[spec]]
name   = "core_start"
figure = "core_start.settle_us"
max    = 50
unit   = "us"
at     = {ramp = ["10u", "1m"]}

[[spec]]
name    = "noise"
figure  = "noise.vpp_uv"
max     = 40
unit    = "uVpp"
stretch = true

[[spec]]
name   = "model_match"
figure = "model.max_err_mv"
max    = 1.0
unit   = "mV"
