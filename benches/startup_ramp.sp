* startup_ramp.sp   VREF settling after a VDD ramp, EN tied to VDD
* ----------------------------------------------------------------------------

xdut VDD VSS VDD VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
CL VREF 0 2p

* Untrimmed, code 8, with TRIM3 riding on VDD like EN
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 VDD 0

* VDD held at full level for the final value, then altered to a ramp of
* tramp from 0 V with a window of 40 us after its end
VDD VDD 0 pwl(0 {vdd} {tramp} {vdd})
.csparam level={vdd}
.csparam ramp_end={tramp}
.csparam window_end={tramp + 40u}
.csparam step_max={max(50n, tramp/5000)}

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let t_settle_us = 40
let final = 0

* Final value from a power-up at full VDD
* Every node starts at zero. A power-up still moving by more than 1 mV over
* its last 20 us gives no final value. Only the settled value is read, so
* steps of up to 500 ns are taken, which gave final values within 2 uV of
* 50 ns steps at every corner for a third of the CPU time. Steps of 1 us
* left a ringing of up to 45 uV at 40 us.
tran 500n 60u uic
meas tran power_40 find v(vref) at=40u
meas tran power_60 find v(vref) at=60u
if abs(power_60 - power_40) le 1e-3
  let final = power_60
end
alter @vdd[pwl] = [ 0 0 $&ramp_end $&level ]

* Time step 50 ns, which is the resolution of the settling time. A slow
* ramp may take steps of up to tramp/5000 (200 ns at 1 ms), which gave the
* same figure at every corner and less than half the CPU time, so that the
* 1 ms runs no longer reach the bench's 5 minutes under load. Steps of 1 us
* failed at tt with a timestep too small at start-up.
tran 50n $&window_end 0 $&step_max uic
let vref_end = v(vref)[length(time) - 1]

* Last sample outside the 1% band, from the end of the ramp, clamped at zero
let band = 0.01*abs(final)
let outside = abs(v(vref) - final) gt band
let settle = vecmax(outside*(time - ramp_end))

* The window length stands for a dead cell or a VREF that ends the window
* outside the band.
let alive = (final ge 1.15) and (final le 1.30)
let settled = abs(vref_end - final) le band
if alive and settled
  let t_settle_us = 0
  if settle gt 0
    let t_settle_us = settle*1e6
  end
end
print t_settle_us
.endc

.end
