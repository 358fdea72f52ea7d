* temp.sp   VREF at 27 C and box drift over temperature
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
* A sweep from -40 C without a nodeset can follow a wrong branch at the ff
* corners, and without a shunt its first point can run for minutes in gmin
* stepping, so the solver starts near the enabled state and every node
* carries 1e12 ohm to ground.
.options rshunt=1e12
.nodeset v(vref)=1.22 v(xdut.b)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45 v(xdut.vc)=2.2

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let vref_27 = 0
let drift_ppm = 1000

* 27 C lies off the 5 C grid, so it gets its own point
dc temp 27 27 1
let vref_27 = v(vref)

dc temp -40 125 5
let span = vecmax(v(vref)) - vecmin(v(vref))

* A cell whose VREF at 27 C lies outside 1.15 V to 1.30 V is taken as dead,
* and the drift keeps its failing value of 1000 ppm/C.
if (vref_27 ge 1.15) and (vref_27 le 1.30)
  let drift_ppm = span/vref_27/165*1e6
end
print vref_27 drift_ppm
.endc

.end
