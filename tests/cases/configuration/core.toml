# ==============================================================================
# core.toml               small configuration for the corner tests
# ==============================================================================
include = "limits.toml"

[library]
cells     = ["bgr_core", "ladder"]
schematic = "spice/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name    = "trim"
command = "python3 -m addend.trim"
cell    = "bgr_core"

[[bench]]
name = "core_start"
deck = "benches/core_start.sp"
post = "python3 -m addend.post core_start"

[[bench]]
name = "function"
deck = "benches/function.sp"
post = "python3 -m addend.post function"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"
post = "python3 -m addend.post psrr"

[[bench]]
name = "stability"
deck = "benches/stability.sp"
post = "python3 -m addend.post stability"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 -m addend.post noise"
