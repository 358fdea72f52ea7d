* mc.sp   VREF of one mismatch sample at the corner's temperature
* ----------------------------------------------------------------------------

* Former transient form of the mc bench as of commit 1e89fb0, kept to
* compare its figures at tt with the operating-point form.

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

.control
* The operating point comes from a power-up with EN high: every node starts
* at zero and the start-up brings the cell up. A Newton operating point of a
* mismatch sample can fall back to a transient operating point that runs for
* minutes, while this takes seconds.
tran 50n 30u uic
meas tran vref_20 find v(vref) at=20u
meas tran vref_30 find v(vref) at=30u
let vref = vref_30

* A sample still moving by more than 1 mV over the last 10 us has not
* settled, so it prints a failing VREF.
if abs(vref - vref_20) gt 1e-3
  let vref = 0
end
print vref
.endc

.end
