* psrr.sp   supply rejection of VREF at 10 kHz
* ----------------------------------------------------------------------------

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD SUPPLY {vdd}
VEN EN 0 {vdd}
CL VREF 0 2p

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* Ripple in series with VDD only, EN and TRIM3 stay quiet
VRIPPLE SUPPLY 0 dc 0 ac 1

.include $ROOT/benches/nodeset.inc

.control
* Vectors made before the first analysis sit in the constant plot, which
* every later analysis can read.
let psrr_10k_db = 0
let vref_on = 0

* Operating point from the node set of a power-up
.include $ROOT/benches/op_powerup.inc
.include $ROOT/benches/nodeset_take.inc
.include $ROOT/benches/op_sweep.inc
let vref_on = op_vref

* Small-signal gain from VDD to VREF
* The AC analysis solves its own operating point at the corner's
* temperature, which takes gmin stepping at tt and the hot corners, so its
* node set is taken again from the sweep's last point. From the power-up's
* node set at 0 C that stepping failed on the schematic at fs_hot.
.include $ROOT/benches/nodeset_take.inc
ac lin 1 10k 10k
let gain = mag(v(vref))

* An operating point with VREF outside 1.15 V to 1.30 V is a dead cell or
* another state, and leaves the rejection at its failing value of 0 dB.
if (vref_on ge 1.15) and (vref_on le 1.30) and (gain gt 0)
  let psrr_10k_db = -20*log10(gain)
end
print psrr_10k_db
.endc

.end
