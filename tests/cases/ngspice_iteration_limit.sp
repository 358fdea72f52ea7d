* ngspice_iteration_limit.sp   operating point beyond tiny iteration limits
* ----------------------------------------------------------------------------

* models of the typical corner
.options itl1=3 itl6=2 gminsteps=2 srcsteps=2

* Steep ideal loop on the base of one npn13G2
XQ1 C B 0 0 npn13G2 Nx=1
VC C 0 1
BB B 0 V = 0.5 + 0.5*tanh(1e6*(-i(VC) - 1e-6)/1e-6)

.control
op
print v(b)
.endc

.end
