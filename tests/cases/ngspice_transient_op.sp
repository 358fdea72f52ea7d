* ngspice_transient_op.sp   operating point found only by a transient run
* ----------------------------------------------------------------------------

* models of the typical corner

* No direct Newton, gmin or source stepping, so ngspice falls back to its
* transient operating point, which converges and exits 0.
.options noopiter gminsteps=0 srcsteps=0

XQ1 C B 0 0 npn13G2 Nx=1
VC C 0 1
IB 0 B 100n

.control
op
let vb = v(b)
print vb
.endc

.end
