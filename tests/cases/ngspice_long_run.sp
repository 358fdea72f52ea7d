* ngspice_long_run.sp   transient far longer than any backstop in the tests
* ----------------------------------------------------------------------------

V1 A 0 SIN(0 1 1G)
R1 A B 1k
C1 B 0 1p

.tran 1p 1m
.meas tran vmax MAX v(b)
.end
