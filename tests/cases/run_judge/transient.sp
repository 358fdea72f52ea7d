* transient.sp   base step that the transient cannot follow
* ----------------------------------------------------------------------------

* models of the typical corner
.options itl4=1 reltol=1e-9 abstol=1e-18 vntol=1e-12

XQ1 C B 0 0 npn13G2 Nx=1
VC C 0 1
BB B 0 V = time > 1u ? 0.95 : 0.3

.control
tran 1n 2u
print v(b)[1]
.endc

.end
