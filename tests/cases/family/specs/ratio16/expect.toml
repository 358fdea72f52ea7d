outcome = "sized"
about   = "A 1:16 core needs G near 6.4, so R2 is about 12.8 units of an R1 of 4 units."
