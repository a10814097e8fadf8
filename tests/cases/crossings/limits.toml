# ==============================================================================
# limits.toml   Rows of the crossing report's test configuration
# ==============================================================================

[[spec]]
name   = "iq"
figure = "iq.iq_ua"
max    = 60
unit   = "uA"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 50
unit   = "deg"
at     = {cload = ["20p", "80p"]}

[[spec]]
name   = "vout"
figure = "dc.vout"
min    = 2.425
max    = 2.575
unit   = "V"

[[spec]]
name    = "vout_mismatch"
figure  = "dc.vout"
min     = 2.425
max     = 2.575
unit    = "V"
samples = 40

[[spec]]
name    = "psrr_stretch"
figure  = "psrr.psrr_20meg_db"
max     = -50
unit    = "dB"
stretch = true
