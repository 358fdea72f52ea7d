* trim.sp   least box drift over the 16 trim codes
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Trim levels follow VDD, with gains set by the search
ET0 TRIM0 0 VDD 0 0
ET1 TRIM1 0 VDD 0 0
ET2 TRIM2 0 VDD 0 0
ET3 TRIM3 0 VDD 0 1

.include $ROOT/benches/nodeset.inc

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let drift_ppm = 1000
let best_code = -1
let code = 0

* Node set from a power-up at -40 C, code 8
* Every code's sweep starts with Newton at -40 C from this node set. From a
* power-up at the corner temperature, most codes at tt needed gmin stepping
* there and one found no operating point. The reset in the include restores
* the corner temperature, and each sweep sets its own.
option temp=-40
tran 200n 30u uic
.include $ROOT/benches/nodeset_take.inc

* Codes
* The trim sources are altered after the reset, which would undo them.
while code lt 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alter @et0[gain] = $&bit0
  alter @et1[gain] = $&bit1
  alter @et2[gain] = $&bit2
  alter @et3[gain] = $&bit3

* Temperature points as in the temp bench, with 27 C taken between the
* 25 C and 30 C points of the sweep
  dc temp -40 125 5
  let vref_27 = v(vref)[13] + 0.4*(v(vref)[14] - v(vref)[13])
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
