outcome = "sized"
about   = "A cell started at 4 uA per branch is sized, and the sizing may lower the current to 2.5 uA."
