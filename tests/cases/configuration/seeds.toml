# ==============================================================================
# seeds.toml              small seeded configuration for the corner tests
# ==============================================================================
include = ["core.toml", "crossing.toml"]

[[spec]]
name    = "core_start_seeds"
about   = "Core settling, ten seeds"
figure  = "core_start.settle_us"
max     = 50
unit    = "us"
samples = 10
corners = ["ss_bcs_m40c_2v7"]
at      = {ramp = ["10u"]}
