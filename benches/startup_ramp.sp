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

* Ramp of tramp from 0 V, window of 40 us after its end
* The operating point takes the DC level (full VDD), while the transient
* starts from the ramp's 0 V.
VDD VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
.csparam ramp_end={tramp}
.csparam window_end={tramp + 40u}

* Convergence aid
* Without a shunt the cell's first operating point can run for minutes in
* gmin stepping at some corners, so every node carries 1e12 ohm to ground.
* A nodeset hurts here: it stalled the operating point at ss_hot.
.options rshunt=1e12

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let t_settle_us = 40
let final = 0

* Final value from the enabled operating point at full VDD
op
let final = v(vref)

* Time step 50 ns, which is the resolution of the settling time
tran 50n $&window_end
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
