* psrr.sp   supply rejection of VREF at 10 kHz
* ----------------------------------------------------------------------------

* Former transient form of the psrr bench as of commit 1e89fb0, kept to
* compare its figures at tt with the operating-point form.

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD SUPPLY {vdd}
VEN EN 0 {vdd}
CL VREF 0 2p

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* Ripple in series with VDD, 10 kHz from 60 us, amplitude altered from 0
VRIPPLE SUPPLY 0 sin(0 0 10k 60u 0)

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let psrr_10k_db = 0
let vref_on = 0
let settled = 0
let quiet = 0

* Quiet power-up
* Every node starts at zero with VDD and EN at their full level. The run
* goes on for three periods past the power-up so that its VREF can be taken
* from the rippled run point by point.
tran 50n 360u uic
meas tran power_40 find v(vref) at=40u
meas tran power_60 find v(vref) at=60u
let settled = abs(power_60 - power_40) le 1e-3
let vref_on = power_60
linearize v(vref)
let quiet = v(vref)

* Rippled power-up
* The same run with 10 mV of ripple. Both runs are put on one 50 ns grid
* and subtracted, so a slow tail of the power-up drops out of the ripple.
alter @vripple[sin] = [ 0 10m 10k 60u 0 ]
tran 50n 360u uic
linearize v(vref)
let ripple = v(vref) - quiet

* Amplitude over the last two whole periods
* The first period after the ripple starts is left for the cell to settle.
let window = time ge 160u
let amplitude = (vecmax(ripple*window) - vecmin(ripple*window))/2

* A power-up still moving by more than 1 mV over its last 20 us, or a VREF
* outside 1.15 V to 1.30 V, leaves the rejection at its failing value of
* 0 dB.
if settled and (vref_on ge 1.15) and (vref_on le 1.30) and (amplitude gt 0)
  let psrr_10k_db = 20*log10(10m/amplitude)
end
print psrr_10k_db
.endc

.end
