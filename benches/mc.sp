* mc.sp   VREF of one mismatch sample at the corner's temperature
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* Convergence aid
* The cell's first operating point can run for minutes in gmin stepping, or
* land on a wrong branch, at some corners. The solver therefore starts near
* the enabled state, and every node carries 1e12 ohm to ground.
.options rshunt=1e12
.nodeset v(vref)=1.22 v(xdut.b)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45 v(xdut.vc)=2.2

.control
op
print vref
.endc

.end
