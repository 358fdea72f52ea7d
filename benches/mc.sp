* mc.sp   VREF of one mismatch sample at the corner's temperature
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

.include $ROOT/benches/nodeset.inc

.control
* Operating point from the node set of the sample's own power-up
.include $ROOT/benches/op_powerup.inc
.include $ROOT/benches/nodeset_take.inc
.include $ROOT/benches/op_sweep.inc
let vref = op_vref

* A sample whose operating point lies outside 1.15 V to 1.30 V is a dead
* cell or another state, so it prints a failing VREF of zero.
if (vref lt 1.15) or (vref gt 1.30)
  let vref = 0
end
print vref
.endc

.end
