* latch.sp   VREF return from the cell's second state, 2 pF load
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
CL VREF 0 2p

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* The second state
* Without the clamp MPC the cell holds a stable state with VREF and VC near
* VDD, both HBTs saturated and the mirror and collectors near half of VDD
* (3.21 V, 3.30 V, 1.67 V to 1.85 V at tt on the schematic). The operating
* point of the transient holds these nodes there, and the transient lets
* them go at time zero, so the cell starts from that state with EN high.
.ic v(vref)={vdd} v(xdut.vc)={vdd} v(xdut.xa)={0.5*vdd} v(xdut.xb)={0.5*vdd}
+ v(xdut.ca)={0.5*vdd} v(xdut.cb)={0.5*vdd}

* Convergence aid, as in startup_en
.options rshunt=1e12

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let t_return_us = 40

* Time step 20 ns, which is the resolution of the return time. The final
* value is VREF at the end of the run, which must have moved by no more
* than 1 mV over the last 10 us and lie inside the VREF window; a cell that
* stays in the second state ends near VDD and prints the run's length.
tran 20n 40u
meas tran vref_30 find v(vref) at=30u
meas tran vref_40 find v(vref) at=40u
let final = vref_40

* Last sample outside the 1% band, clamped at zero
let band = 0.01*abs(final)
let outside = abs(v(vref) - final) gt band
let back = vecmax(outside*time)

let alive = (final ge 1.15) and (final le 1.30)
let settled = abs(vref_40 - vref_30) le 1e-3
if alive and settled
  let t_return_us = back*1e6
end
print t_return_us
.endc

.end
