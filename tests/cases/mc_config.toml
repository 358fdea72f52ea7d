# ----------------------------------------------------------------------------
# mc_config.toml   configuration with a per-sample row of mc.vref
# ----------------------------------------------------------------------------

include = "tests/cases/mc_limits.toml"

[[spec]]
name    = "mc_samples"
cell    = "brokaw"
figure  = "mc.vref"
samples = 40
stretch = true
min     = 0
unit    = "V"
