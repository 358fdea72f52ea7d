* ngspice_missing_vector.sp   print of a vector the circuit does not have
* ----------------------------------------------------------------------------

* ngspice warns that the vector is not available, prints nothing for it
* and exits 0.
V1 A 0 1
R1 A 0 1k

.control
op
print v(nosuch)
.endc

.end
