* line.sp   VREF change for VDD from 3.0 to 3.6 V
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VEN EN 0 {vdd}

* Only VDD moves, while EN and TRIM3 stay at the nominal supply
.param supply={vdd}
.csparam nominal={vdd}
VDD VDD 0 {supply}

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

.include $ROOT/benches/nodeset.inc

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let dvref_mv = 1000
let all_alive = 1
let vref_low = 10
let vref_high = -10

* One operating point for each supply level, the nominal first
* Each level takes its node set from its own power-up. From the nominal
* node set the operating point at 3.45 V failed on the schematic at tt.
foreach level $&nominal 3.0 3.15 3.45 3.6
  if $level ne $&nominal
    alterparam supply = $level
    reset
  end
.include $ROOT/benches/op_powerup.inc
.include $ROOT/benches/nodeset_take.inc
.include $ROOT/benches/op_sweep.inc
  if (op_vref lt 1.15) or (op_vref gt 1.30)
    let all_alive = 0
  end
  if op_vref lt vref_low
    let vref_low = op_vref
  end
  if op_vref gt vref_high
    let vref_high = op_vref
  end
end

* An operating point with VREF outside 1.15 V to 1.30 V at any level is a
* dead cell or another state, and leaves the change at its failing value.
if all_alive
  let dvref_mv = (vref_high - vref_low)*1e3
end
print dvref_mv
print vref_low vref_high
.endc

.end
