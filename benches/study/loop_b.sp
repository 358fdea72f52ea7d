* loop_b.sp   phase margin with a Tian probe between divider and bases
* ----------------------------------------------------------------------------

* Run from this folder after python3 netlists.py CELLS: ngspice -b loop_b.sp

* Corner, sf_cold or tt
.lib corners.lib sf_cold
.option seed=1 klu
.include netlist/cells_bprobe.spice

* The divider's wire Rw3502 leaves net b for BD, so that the probe sits
* between the divider tap and the 288 HBT bases
xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 BD B brokaw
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
VPROBE BD B dc 0 ac 1
IPROBE 0 B dc 0 ac 0

* Convergence aid, as in the loop bench
.options rshunt=1e11
.nodeset v(vref)=1.22 v(b)=1.05 v(bd)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45
+ v(xdut.vc)=2.2

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let vref_on = 0
let tv = 0
let pm_deg = 0
let ugf_hz = 0

op
let vref_on = v(vref)

* Voltage injection
ac dec 50 1 1g
let tv = -v(bd)/v(b)

* Current injection into the bases
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 1g
let ti = -i(vprobe)/(1 + i(vprobe))

* Return ratio, positive at DC for negative feedback
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop_gain)
let phase = 180/pi*cph(loop_gain)
let gain_dc_db = db(loop_gain[0])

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
print vref_on gain_dc_db pm_deg ugf_hz
.endc

.end
