* ngspice_failed_measure.sp   measure that finds nothing, ngspice exits 0
* ----------------------------------------------------------------------------

.options itl1=200 itl2=100 itl4=20

V1 A 0 PULSE(0 1 0 1n 1n 1u 2u)
R1 A 0 1k

* V(A) never reaches 5 V
.tran 10n 1u
.meas tran tcross WHEN v(a)=5 CROSS=1
.meas tran vmax MAX v(a)

.end
