# ----------------------------------------------------------------------------
# mc_limits.toml   corners and spread row for the mc-report tests
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.3
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.3
temp    = 125

[[corner]]
name    = "sf_cold"
process = "sf"
vdd     = 3.3
temp    = -40

[[spec]]
name      = "mc_spread"
cell      = "brokaw"
figure    = "mc.vref"
samples   = 40
statistic = "sigma/mean"
max       = 0.008333

[[spec]]
name   = "vref_27"
cell   = "brokaw"
figure = "temp.vref_27"
min    = 1.15
max    = 1.30
