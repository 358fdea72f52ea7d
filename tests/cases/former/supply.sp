* supply.sp   VDD current with EN high and with EN low
* ----------------------------------------------------------------------------

* Former transient form of the supply bench as of commit 1e89fb0, kept to
* compare its figures at tt with the operating-point form. It also prints
* the mean current over the last 20 us, which that commit did not.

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
let idd_ua = 1000
let idd_off_na = 1e6
let vref_on = 0
let current_on = 0
let current_off = 0
let settled = 0
let idd_window_ua = 0

* Enabled current from a power-up
* Every node starts at zero with VDD and EN at their full level. A Newton
* operating point fell back to a transient one at some corners and read
* about half the current at ff_cold.
tran 50n 60u uic
meas tran power_40 find v(vref) at=40u
meas tran power_60 find v(vref) at=60u
let settled = abs(power_60 - power_40) le 1e-3
let vref_on = power_60
let current_on = abs(i(vdd)[length(time) - 1])
meas tran current_window avg i(vdd) from=40u to=60u
let idd_window_ua = abs(current_window)*1e6

* Disabled current
* With EN low from t = 0 the cell never starts, but VDD's step couples
* charge onto the inner nodes, which leaks away with a time constant of
* about 250 us and reads several nA at 60 us. The current is taken as the
* mean over the last 100 us of a 1 ms run, where that tail has died out.
alter ven dc = 0
tran 200n 1m uic
meas tran current_mean avg i(vdd) from=900u to=1m
let current_off = abs(current_mean)

* A power-up still moving by more than 1 mV over its last 20 us, or a VREF
* outside 1.15 V to 1.30 V, leaves both currents at their failing values.
if settled and (vref_on ge 1.15) and (vref_on le 1.30)
  let idd_ua = current_on*1e6
  let idd_off_na = current_off*1e9
end
print idd_ua idd_off_na idd_window_ua
.endc

.end
