* load_step.sp   VREF ringing after a 0.5 uA load step
* ----------------------------------------------------------------------------

* Run from this folder after python3 netlists.py CELLS: ngspice -b load_step.sp

* Corner, sf_cold or tt
.lib corners.lib sf_cold
.option seed=1 klu
.include netlist/cells.spice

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

* Load step, held off past the power-up
.param t_step=100u i_step=0.5u
ILOAD VREF 0 pulse(0 {i_step} {t_step} 1n 1n 1 2)

.include ../nodeset.inc

.control
* Node set from a power-up, then the step at 10 us of a run that starts
* from the operating point
tran 200n 30u uic
alterparam t_step = 10u
.include ../nodeset_take.inc

* The third extremum of the ring is 1 uV to 25 uV, so the step run
* tightens the tolerance from the default 1e-3. The power-up keeps the
* default, because the deck failed at tt with 1e-5 throughout.
option reltol=1e-5
tran 1n 40u 0 5n

* Final value 30 us after the step, and the drift over the 5 us before it.
* The deviation is taken from the vectors in mV, because meas keeps only
* seven digits of a result and VREF itself would lose the third extremum.
* The run leaves its operating point by about 1 uV over its first 3 us.
let final = v(vref)[length(time) - 1]
let deviation = (v(vref) - final)*1e3
meas tran start_mv find deviation at=5u
meas tran pre_mv find deviation at=9.99u
let drift_pre_uv = (pre_mv - start_mv)*1e3

* Dip, overshoot and undershoot about the final value
meas tran t_up when deviation=0 rise=1 td=10u
meas tran t_down when deviation=0 fall=1 td=$&t_up
let t_last = t_down + 2u
meas tran dip min deviation from=10u to=$&t_up
meas tran over max deviation from=$&t_up to=$&t_down
meas tran under min deviation from=$&t_down to=$&t_last
meas tran t_over max_at deviation from=$&t_up to=$&t_down
meas tran t_under min_at deviation from=$&t_down to=$&t_last
let dip_mv = -dip
let over_mv = over
let under_mv = -under

* Equivalent second-order loop
* Successive extrema of a damped ring lie half a period apart, and each is
* r = exp(-pi zeta / sqrt(1 - zeta^2)) times the one before, so
* zeta = -ln r / sqrt(pi^2 + ln^2 r). For T(s) = wn^2 / (s (s + 2 zeta wn))
* the crossover is wc = wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2) and the
* margin is atan(2 zeta wn / wc).
let ratio_first = over_mv/dip_mv
let ratio_second = under_mv/over_mv
let zeta_first = -ln(ratio_first)/sqrt(pi^2 + ln(ratio_first)^2)
let zeta_second = -ln(ratio_second)/sqrt(pi^2 + ln(ratio_second)^2)
let shape_first = sqrt(sqrt(1 + 4*zeta_first^4) - 2*zeta_first^2)
let shape_second = sqrt(sqrt(1 + 4*zeta_second^4) - 2*zeta_second^2)
let pm_first_deg = 180/pi*atan(2*zeta_first/shape_first)
let pm_second_deg = 180/pi*atan(2*zeta_second/shape_second)
let ring_hz = 1/(2*(t_under - t_over))
let cross_hz = ring_hz/sqrt(1 - zeta_second^2)*shape_second
print drift_pre_uv dip_mv over_mv under_mv
print zeta_first pm_first_deg zeta_second pm_second_deg ring_hz cross_hz
.endc

.end
