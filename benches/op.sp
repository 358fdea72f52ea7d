* op.sp   largest HBT VCE and delta-VBE in the closed loop
* ----------------------------------------------------------------------------

* dvbe_equation, written by python3 -m pocogap size into the build folder
* and included by the sign-off configuration ([spice] include)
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

.include $ROOT/benches/nodeset.inc

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let vce_max = 10
let dvbe_error_pct = 100

* Operating point from the node set of a power-up
* Newton's operating point from ngspice's own start fails at some corners,
* so every named net starts from the end of a power-up with EN high.
.include $ROOT/benches/op_powerup.inc
.include $ROOT/benches/nodeset_take.inc
.include $ROOT/benches/op_sweep.inc
let vref_on = op_vref

* Loop devices
let vce_qa = v(xdut.ca)[op_last] - v(xdut.ea)[op_last]
let vce_qb = v(xdut.cb)[op_last] - v(xdut.eb)[op_last]
let vce_worst = vce_qa
if vce_qb gt vce_qa
  let vce_worst = vce_qb
end
let dvbe = v(xdut.eb)[op_last] - v(xdut.ea)[op_last]
let dvbe_error = 100*abs(dvbe - dvbe_target)/dvbe_target

* An operating point with VREF outside 1.15 V to 1.30 V is a dead cell or
* another state, and leaves both figures at their failing values.
if (vref_on ge 1.15) and (vref_on le 1.30)
  let vce_max = vce_worst
  let dvbe_error_pct = dvbe_error
end
print vce_max dvbe_error_pct
print vref_on vce_qa vce_qb dvbe
.endc

.end
