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

.include $ROOT/benches/nodeset.inc

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let vref_27 = 0
let drift_ppm = 1000

* Node set from a power-up at -40 C
* Both sweeps start with Newton at the cold end, where the unbiased npn13G2
* dummies do not end its first iteration in NaN (op_powerup.inc), and carry
* the solution point by point.
option temp=-40
tran 200n 30u uic
.include $ROOT/benches/nodeset_take.inc

* 27 C lies off the 5 C grid, so it ends a sweep of its own from -40 C in
* four steps of 16.75 C, whose last point must be the fifth. Newton at -45 C
* took gmin stepping at four corners.
dc temp -40 27 16.75
let last = length(v(vref)) - 1
if last eq 4
  let vref_27 = v(vref)[last]
end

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
