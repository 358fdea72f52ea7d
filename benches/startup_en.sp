* startup_en.sp   VREF settling after the EN edge, 2 pF load
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
CL VREF 0 2p

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* EN held high for the power-up, then altered to a low level with an edge
* at 20 us and a window of 40 us after it
VEN EN 0 pulse({vdd} {vdd} 20u 10n 10n 1 2)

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

* Final value from the enabled operating point
* The operating point is found by a power-up with EN high, every node from
* zero. A Newton operating point failed at ss_cold and ff_cold and fell back
* to a transient operating point, which ngspice takes with EN at its
* initial level, so it returned the dead cell. A power-up still moving by
* more than 1 mV over its last 20 us gives no final value.
tran 50n 60u uic
meas tran power_40 find v(vref) at=40u
meas tran power_60 find v(vref) at=60u
if abs(power_60 - power_40) le 1e-3
  let final = power_60
end
let level = v(vdd)[0]
alter @ven[pulse] = [ 0 $&level 20u 10n 10n 1 2 ]

* The disabled state is reached by a transient as well: every node from
* zero with VDD present and EN low for 20 us, then the edge. An operating
* point with EN low finds the off state easily, but where EN does nothing
* it must find the enabled cell, and on the extracted netlist it failed
* (sf_cold, en_ignored fault). 20 us is twice the settling row's limit, so
* a cell that ignores EN and meets that row has settled before the edge.
* Time step 20 ns, which is the resolution of the settling time
tran 20n 60u uic
meas tran vref_edge find v(vref) at=20u
let vref_end = v(vref)[length(time) - 1]

* Last sample outside the 1% band, from the edge, clamped at zero
let band = 0.01*abs(final)
let outside = abs(v(vref) - final) gt band
let settle = vecmax(outside*(time - 20u))

* The window length stands for a dead cell, a dead EN, or a VREF that ends
* the window outside the band.
let alive = (final ge 1.15) and (final le 1.30)
let enabled = vref_edge le 0.05*final
let settled = abs(vref_end - final) le band
if alive and enabled and settled
  let t_settle_us = 0
  if settle gt 0
    let t_settle_us = settle*1e6
  end
end
print t_settle_us
.endc

.end
