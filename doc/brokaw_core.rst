brokaw_core: matched HBT and resistor core
==========================================

1 Design
--------

brokaw_core is the matched heart of the Brokaw reference. QA holds k
npn13G2 instances and QB holds 8k instances of the same Nx = 1 device, so
the emitter ratio N is 8. Their bases are joined at B. R1 lies in the QB
emitter, between EB and EA, and R2 runs from the joined emitter node EA to
VSS, so that VB = VBE(QA) + G dVBE with G = 2 R2/R1 once the collector
currents are made equal by the amplifier of the full reference. The core
holds the fixed units of R2, from EA to the port ER, and the full reference
completes R2 from ER to VSS with its odd and trim sections. Every HBT is
its own instance, because the kit draws one area factor per instance and only
separate instances average the mismatch.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
     - Layer of the pin
   * - CA
     - collectors of the QA instances
     - Metal4
   * - CB
     - collectors of the QB instances
     - Metal4
   * - B
     - bases of all QA and QB instances (VB)
     - Metal4
   * - EA
     - QA emitters, top of R2, bottom of R1
     - Metal4
   * - ER
     - low end of R2's fixed units, where the full reference adds the odd
       and trim sections of R2
     - Metal4
   * - EB
     - QB emitters, top of R1
     - Metal4
   * - VSS
     - ground, substrate, guard ring and every dummy
     - Metal1

2 Sizing
--------

The cell is sized by ``python3 -m pocogap size``, which runs the steps 0, 1,
2 and 5 of the method for the core, then the steps 3, 6 and 4 on the full
reference (datasheet "brokaw: complete Brokaw reference", Section 2), and writes the sizing report
``build/brokaw/sizing.md`` with every intermediate figure. The figures of the following table come from
the run of ``make build`` on 2026-12-25, whose ngspice runs lie in
``build/brokaw/runs``, on the kit's typical models.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - QA instances k
     - 32
   * - QB instances 8k
     - 256
   * - Current per branch at 27 C
     - 2.5 uA
   * - NF of npn13G2, read from the kit
     - 1.018
   * - dVBE by the sizing equation, NF kT/q ln 8 at 27 C
     - 54.753 mV
   * - dVBE by the plain form, kT/q ln 8 at 27 C
     - 53.785 mV
   * - dVBE simulated on the balanced pair at 27 C
     - 55.036 mV (equation -0.51%, plain form -2.27%)
   * - G = 2 R2/R1 from the VBE slope, unrounded
     - 8.075
   * - rppd unit section
     - w 2.2 um, l 46.31 um, 5475 ohm
   * - R1
     - 4 units, 21.90 kohm
   * - R2 of step 2
     - 16 units, 87.60 kohm
   * - R2 fixed units in the core, from step 4
     - 14 units, 76.65 kohm
   * - Analytic sigma/mean of VB at 125 C, HBT term
     - 0.564%
   * - Analytic sigma/mean of VB at 125 C, R2/R1 term
     - 0.053%
   * - Analytic sigma/mean of VB at 125 C, both terms
     - 0.566% (target 0.70%, the band of the spread row; k = 16 gives 0.770%)

Step 2 rounds R2 to 16 whole units, so R2/R1 is 4.0 against the unrounded
4.04. The temperature sweep of the whole cell (step 3) then set R2 to 15.88
units, which the full reference realises as the 14 fixed units of the core,
one odd unit from ER to T3 and 7/8 of a unit of trim at code 8, 15.875 units
in all (R2/R1 of 3.97).

The analytic spread was compared with a 40-sample ngspice Monte Carlo of the
generated pair at k = 4 (``tests/test_mismatch_mc.py``, seed 1, kit mismatch
libraries). The Monte Carlo gave 1.232% against 1.136% at 27 C and 1.635%
against 1.485% at 125 C, ratios of 1.085 and 1.101.

3 Layout
--------

The HBT array is a grid of 18 rows by 20 columns: 16 by 18 active sites,
with the 32 QA instances spread point-symmetrically among the 256 QB
instances, and one ring of 72 dummy npn13G2 with every terminal on VSS. Every
npn13G2 is placed in R0. A tie strip runs under every device row and a closed
ptap guard ring surrounds the cell, all on VSS in Metal1. The resistor row
below the array holds 20 rppd unit sections: a dummy at each end, 7 R2 units,
the 4 R1 units and 7 more R2 units, so that R1 and R2 share one centroid.
Each device row carries Metal3 tracks for CA, CB, B, EA and EB, and the
resistor row carries the tracks of EA, EB and ER, all joined by Metal4
trunks over the left dummy column.

The cell measures 134.55 um by 205.15 um (LEF SIZE). The sign-off run of
2026-12-25 with the port ER gave 27603 um2 and 1472 fF of wiring
capacitance.

4 Caveat
--------

At k = 32 each QB instance carries about 10 nA and each QA instance about
78 nA. An ngspice operating point of the generated netlist, with the core_dvbe
loop and typical models, run on 2026-12-25 outside the sign-off, gave VBE(QB)
of 0.658 V at -40 C, 0.543 V at 27 C and 0.367 V at 125 C, and VBE(QA) of
0.700 V, 0.598 V and 0.442 V. Most of this lies below the model's stated VBE
range of 0.65 V to 0.96 V, so the model is used outside the range its
makers state. The branch current is the knob that would move the devices
back into the range.

5 Sign-off
----------

The whole run of ``signoff run signoff/brokaw.toml`` on 2026-12-25, with the
port ER and the 14 fixed R2 units, gave the results of the following table for
brokaw_core. Its last line was SIGNOFF
OPEN, only because of the rows of the full reference listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lock, rebuilt
     - pass (4 committed views equal to the build)
   * - drc
     - pass, no violation of the kit's deck
   * - lvs
     - pass
   * - pex
     - pass, capacitance only (parasitics "c")
   * - lef
     - pass, 7 pins, all metal under a PIN or OBS
   * - core_dvbe_error, extracted netlist, tt
     - 0.528% (limit 2.0%)

Two planted faults show that the checks of the core can fail. Each is a
patch under ``tests/faults/`` that the sign-off applies to a copy of the
project, and both are listed in the following table. That run caught both.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - plain_equation
     - the equation written for the bench is kT/q ln 8, without NF
     - core_dvbe_error, by about 2.3%
   * - core_half_qb
     - QB is placed with half of its instances, a 1:4 pair
     - the build, because step 1 of the sizing simulates the drawn pair and
       finds the equation off by about 33% (1 - ln 4/ln 8)
