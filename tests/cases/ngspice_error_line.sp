* ngspice_error_line.sp   instance of a subcircuit that is not defined
* ----------------------------------------------------------------------------

X1 A 0 nosuchcell
V1 A 0 1

.control
op
print v(a)
.endc

.end
