* supply.sp   VDD current with EN high and with EN low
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
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let idd_ua = 1000
let idd_off_na = 1e6
let vref_on = 0
let current_on = 0

op
let vref_on = v(vref)
let current_on = abs(i(vdd))

alter ven dc = 0
op
let current_off = abs(i(vdd))

* A cell whose enabled VREF lies outside 1.15 V to 1.30 V is taken as dead,
* and both currents keep their failing values.
if (vref_on ge 1.15) and (vref_on le 1.30)
  let idd_ua = current_on*1e6
  let idd_off_na = current_off*1e9
end
print idd_ua idd_off_na
.endc

.end
