# ----------------------------------------------------------------------------
# config.toml   stand-in sign-off configuration with one row of its own
# ----------------------------------------------------------------------------

# Written by hand for the tests of the family report.

[[spec]]
name    = "latch"
cell    = "brokaw"
figure  = "latch.t_return_us"
max     = 10
unit    = "us"

[[spec]]
name    = "mc_samples"
cell    = "brokaw"
figure  = "mc.vref"
samples = 40
min     = 1.15
max     = 1.30
unit    = "V"
stretch = true
