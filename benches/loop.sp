* loop.sp   phase margin with a Tian probe between VREF and VSENSE
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
CL VREF 0 2p

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* Probe, closed at DC
VPROBE VREF VSENSE dc 0 ac 1
IPROBE 0 VSENSE dc 0 ac 0

* Convergence aid
* Each AC analysis solves its own operating point. Without a shunt and a
* nodeset near the enabled state it ran past the bench's minutes at ss_hot,
* ff_hot and sf_cold, so every node carries a shunt to ground and the
* solver starts near VREF, B, XA, XB and VC. On the extracted netlist a
* 1e12 ohm shunt still let the operating point at ff_hot end in NaN, while
* 1e11 ohm converged; it moved the margin at tt by less than 0.1 degree.
.options rshunt=1e11
.nodeset v(vref)=1.22 v(xdut.b)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45 v(xdut.vc)=2.2

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let pm_deg = 0
let ugf_hz = 0
let vref_on = 0
let tv = 0

op
let vref_on = v(vref)

* Voltage injection
ac dec 50 1 1g
let tv = -v(vref)/v(vsense)

* Current injection into VSENSE
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 1g
let ti = -i(vprobe)/(1 + i(vprobe))

* Return ratio, positive at DC for negative feedback
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)

* First fall through unity, interpolated on log gain
let points = length(gain)
let k = 1
let found = 0
while k < points
  if (found eq 0) and (gain[k] lt 1) and (gain[k-1] ge 1)
    let x = ln(gain[k-1])/(ln(gain[k-1]) - ln(gain[k]))
    let pm_deg = 180 + phase[k-1] + x*(phase[k] - phase[k-1])
    let ugf_hz = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^x
    let found = 1
  end
  let k = k + 1
end

* A dead cell, a loop that never crosses unity or a positive loop at DC
* keeps the failing margin of 0 degrees.
if (vref_on lt 1.15) or (vref_on gt 1.30) or (real(loop_gain[0]) le 0)
  let pm_deg = 0
end
print pm_deg ugf_hz
.endc

.end
