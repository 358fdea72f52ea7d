outcome = "refused"
row     = "mc_spread"
about   = "A spread of 0.2% sigma/mean lies beyond k = 64 and is refused before the long sweeps."
