# ==============================================================================
# crossings.toml   Two crossings for the crossing report's tests
# ==============================================================================

include = "limits.toml"

[[corner]]
name    = "ss_hot_highvin_bcs"
process = "ss"
vdd     = 3.6
temp    = 125
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "sf_cold_lowvin"
process = "sf"
vdd     = 2.9
temp    = -40
