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
* Without a shunt the cell's first operating point can run for minutes in
* gmin stepping at some corners, so every node carries 1e12 ohm to ground.
* A nodeset hurts here: it stalled the operating point at ss_hot.
.options rshunt=1e12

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
