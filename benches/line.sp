* line.sp   VREF change for VDD from 3.0 to 3.6 V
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

* Nominal supply, for the sweeps
.csparam nominal={vdd}

* Convergence aid
* Without a shunt the cell's first operating point can run for minutes in
* gmin stepping at some corners, so every node carries 1e12 ohm to ground.
* A nodeset hurts here: it stalled the operating point at ss_hot.
.options rshunt=1e12

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let dvref_mv = 1000
let vref_on = 0
let vref_low = 0
let vref_high = 0

op
let vref_on = v(vref)

* Both halves start at the nominal supply, where the operating point was
* found, and run outward. EN and TRIM3 stay at the nominal supply.
dc vdd $&nominal 3.0 -0.01
let vref_low = vecmin(v(vref))
let vref_high = vecmax(v(vref))
dc vdd $&nominal 3.6 0.01
if vecmin(v(vref)) lt vref_low
  let vref_low = vecmin(v(vref))
end
if vecmax(v(vref)) gt vref_high
  let vref_high = vecmax(v(vref))
end

* A cell whose VREF at the nominal supply lies outside 1.15 V to 1.30 V is
* taken as dead, and the change keeps its failing value of 1000 mV.
if (vref_on ge 1.15) and (vref_on le 1.30)
  let dvref_mv = (vref_high - vref_low)*1e3
end
print dvref_mv
.endc

.end
