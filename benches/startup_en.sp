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

* EN starts at en_level and rises to VDD at en_edge
.param en_level={vdd} en_edge=1
VEN EN 0 pulse({en_level} {vdd} {en_edge} 10n 10n 1 2)

.include $ROOT/benches/nodeset.inc

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let t_settle_us = 40
let vref_peak = 0
let final = 0

* Final value at the enabled operating point
.include $ROOT/benches/op_powerup.inc
.include $ROOT/benches/nodeset_take.inc
.include $ROOT/benches/op_sweep.inc
let final = op_vref

* Long-off state
* CA and CB are held only by off devices and were still moving after 20 us
* with EN low, which made the settling time depend on how long EN had been
* low. The disabled state is therefore a Newton operating point with EN
* low, started from the end of a short transient with EN low. A cell that
* ignores EN has started by then, so its operating point is the enabled one.
* With steps of 200 ns that transient failed at its first point in the copy
* without the start-up MSX, whose node SX then floats while EN is low.
alterparam en_level = 0
reset
tran 50n 20u uic
.include $ROOT/benches/nodeset_take.inc

* EN edge 1 us into a transient from that operating point, with a window
* of 40 us after it. Time step 20 ns, which is the resolution of the
* settling time.
alterparam en_edge = 1u
reset
tran 20n 41u
meas tran vref_edge find v(vref) at=1u
meas tran vref_max max v(vref) from=1u to=41u
let vref_end = v(vref)[length(time) - 1]

* Last sample outside the 1% band, from the edge, clamped at zero
let band = 0.01*abs(final)
let outside = abs(v(vref) - final) gt band
let settle = vecmax(outside*(time - 1u))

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
let vref_peak = vref_max
print t_settle_us vref_peak
.endc

.end
