* trim.sp   least box drift over the 16 trim codes
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Trim levels, set by the search
.param trim0=0 trim1=0 trim2=0 trim3=1
VT0 TRIM0 0 {trim0*vdd}
VT1 TRIM1 0 {trim1*vdd}
VT2 TRIM2 0 {trim2*vdd}
VT3 TRIM3 0 {trim3*vdd}

* Convergence aid
* The cell's first operating point can run for minutes in gmin stepping, or
* land on a wrong branch, at some corners. The solver therefore starts near
* the enabled state, and every node carries 1e12 ohm to ground.
.options rshunt=1e12
.nodeset v(vref)=1.22 v(xdut.b)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45 v(xdut.vc)=2.2

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let drift_ppm = 1000
let best_code = -1
let vref_27 = 0
let code = 0

* One run keeps its mismatch sample across alterparam and reset.
while code lt 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  alterparam trim2 = $&bit2
  alterparam trim3 = $&bit3
  reset

* Temperature points as in the temp bench
  dc temp 27 27 1
  let vref_27 = v(vref)
  dc temp -40 125 5
  let span = vecmax(v(vref)) - vecmin(v(vref))

* A code whose VREF at 27 C lies outside 1.15 V to 1.30 V is not a candidate.
  if (vref_27 ge 1.15) and (vref_27 le 1.30)
    let drift = span/vref_27/165*1e6
    if drift lt drift_ppm
      let drift_ppm = drift
      let best_code = code
    end
  end
  let code = code + 1
end
print drift_ppm best_code
.endc

.end
