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

.include $ROOT/benches/nodeset.inc

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let idd_ua = 1000
let idd_off_na = 1e6
let vref_on = 0
let current_on = 0

* Enabled current at the operating point
* The last point of a power-up rings by a few percent with the time step,
* so the power-up only gives the node set.
.include $ROOT/benches/op_powerup.inc
.include $ROOT/benches/nodeset_take.inc
.include $ROOT/benches/op_sweep.inc
let vref_on = op_vref
let current_on = abs(i(vdd)[op_last])

* Disabled current
* With EN low from t = 0 the cell never starts, but VDD's step couples
* charge onto the inner nodes, which leaks away with a time constant of
* about 250 us and reads several nA at 60 us. The current is taken as the
* mean over the last 100 us of a 1 ms run, where that tail has died out.
alter ven dc = 0
tran 200n 1m uic
meas tran current_mean avg i(vdd) from=900u to=1m
let current_off = abs(current_mean)

* An operating point with VREF outside 1.15 V to 1.30 V is a dead cell or
* another state, and leaves both currents at their failing values.
if (vref_on ge 1.15) and (vref_on le 1.30)
  let idd_ua = current_on*1e6
  let idd_off_na = current_off*1e9
end
print idd_ua idd_off_na
.endc

.end
