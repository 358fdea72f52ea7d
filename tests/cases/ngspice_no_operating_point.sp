* ngspice_no_operating_point.sp   operating point with no solution at all
* ----------------------------------------------------------------------------

* Only the transient operating point is left to ngspice, and it cannot
* settle, because V(B) = V(B) + 1 has no root.
.options noopiter gminsteps=0 srcsteps=0

V1 A 0 1
R1 A B 1k
B1 B 0 V = v(b) + 1

.control
op
.endc

.end
