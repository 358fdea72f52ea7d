* op.sp   largest HBT VCE and delta-VBE in the closed loop
* ----------------------------------------------------------------------------

* Former transient form of the op bench as of commit 1e89fb0, kept to
* compare its figures at tt with the operating-point form.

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

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let vce_max = 10
let dvbe_error_pct = 100

* Operating point from a power-up
* Every node starts at zero with VDD and EN at their full level, and the
* node voltages are read at the end of the run.
tran 50n 60u uic
meas tran power_40 find v(vref) at=40u
meas tran power_60 find v(vref) at=60u
let settled = abs(power_60 - power_40) le 1e-3
let last = length(time) - 1

* Loop devices
let vce_qa = v(xdut.ca)[last] - v(xdut.ea)[last]
let vce_qb = v(xdut.cb)[last] - v(xdut.eb)[last]
let vce_worst = vce_qa
if vce_qb gt vce_qa
  let vce_worst = vce_qb
end
let dvbe = v(xdut.eb)[last] - v(xdut.ea)[last]
let dvbe_error = 100*abs(dvbe - dvbe_target)/dvbe_target

* A power-up still moving by more than 1 mV over its last 20 us, or a VREF
* outside 1.15 V to 1.30 V, leaves both figures at their failing values.
if settled and (power_60 ge 1.15) and (power_60 le 1.30)
  let vce_max = vce_worst
  let dvbe_error_pct = dvbe_error
end
print vce_max dvbe_error_pct
print vce_qa vce_qb dvbe
.endc

.end
