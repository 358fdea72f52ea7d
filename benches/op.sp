* op.sp   largest HBT VCE and delta-VBE in the closed loop
* ----------------------------------------------------------------------------

* dvbe_equation, written by python3 -m pocogap size
.include $ROOT/build/brokaw/core_dvbe.inc
.csparam dvbe_target={dvbe_equation}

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
let vce_max = 10
let dvbe_error_pct = 100

op
let vce_qa = v(xdut.ca) - v(xdut.ea)
let vce_qb = v(xdut.cb) - v(xdut.eb)
let vce_worst = vce_qa
if vce_qb gt vce_qa
  let vce_worst = vce_qb
end
let dvbe = v(xdut.eb) - v(xdut.ea)
let dvbe_error = 100*abs(dvbe - dvbe_target)/dvbe_target

* A cell whose VREF lies outside 1.15 V to 1.30 V is taken as dead, and both
* figures keep their failing values.
if (v(vref) ge 1.15) and (v(vref) le 1.30)
  let vce_max = vce_worst
  let dvbe_error_pct = dvbe_error
end
print vce_max dvbe_error_pct
print vce_qa vce_qb dvbe
.endc

.end
