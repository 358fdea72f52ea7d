* line.sp   VREF change for VDD from 3.0 to 3.6 V
* ----------------------------------------------------------------------------

* Former transient form of the line bench as of commit 1e89fb0, kept to
* compare its figures at tt with the operating-point form. Only its print
* line differs from that commit.

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* Nominal supply
.csparam nominal={vdd}

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let dvref_mv = 1000
let vref_on = 0
let vref_low = 10
let vref_high = -10
let all_settled = 1

* One power-up for each supply level
* Every run starts from zero with VDD at its level, while EN and TRIM3 stay
* at the nominal supply. The nominal level runs first and decides whether
* the cell is alive.
alter vdd dc = $&nominal
tran 50n 60u uic
meas tran power_40 find v(vref) at=40u
meas tran power_60 find v(vref) at=60u
let vref_on = power_60
let vref_low = power_60
let vref_high = power_60
if abs(power_60 - power_40) gt 1e-3
  let all_settled = 0
end

foreach level 3.0 3.15 3.45 3.6
  alter vdd dc = $level
  tran 50n 60u uic
  meas tran power_40 find v(vref) at=40u
  meas tran power_60 find v(vref) at=60u
  if abs(power_60 - power_40) gt 1e-3
    let all_settled = 0
  end
  if power_60 lt vref_low
    let vref_low = power_60
  end
  if power_60 gt vref_high
    let vref_high = power_60
  end
end

* A power-up still moving by more than 1 mV over its last 20 us, or a VREF
* at the nominal supply outside 1.15 V to 1.30 V, leaves the change at its
* failing value of 1000 mV.
if all_settled and (vref_on ge 1.15) and (vref_on le 1.30)
  let dvref_mv = (vref_high - vref_low)*1e3
end
print dvref_mv vref_on vref_low vref_high
.endc

.end
