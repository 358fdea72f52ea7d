* psrr.sp   supply rejection of VREF at 10 kHz
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 dc {vdd} ac 1
VEN EN 0 {vdd}
CL VREF 0 2p

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* Convergence aid
* Without a shunt the cell's first operating point can run for minutes in
* gmin stepping at some corners, so every node carries 1e12 ohm to ground.
* A nodeset hurts here: it stalled the operating point at ss_hot.
.options rshunt=1e12

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let psrr_10k_db = 0
let vref_on = 0

op
let vref_on = v(vref)

ac lin 1 10k 10k
let rejection = -db(v(vref)/v(vdd))

* A cell whose enabled VREF lies outside 1.15 V to 1.30 V is taken as dead,
* and the rejection keeps its failing value of 0 dB.
if (vref_on ge 1.15) and (vref_on le 1.30)
  let psrr_10k_db = rejection
end
print psrr_10k_db
.endc

.end
