brokaw: complete Brokaw reference
=================================

1 Design
--------

brokaw is the complete Brokaw reference around brokaw_core. An sg13_hv_pmos
mirror (MPA, MPB) loads the two HBT branches through the sg13_hv_nmos
cascodes MCA and MCB, whose common gate VC is set by MP4 into the diode MNB,
whose source sits on VSENSE, so that both collectors rest near VREF, about
0.18 V above VB. VSENSE is joined to VREF at the next level, and taking the
bias from the sense side keeps every path of the loop through the point
where the loop-gain bench breaks it (Section 6). The clamp MPC holds VC below XA plus one PMOS threshold,
which removes a latched high state. The mirror output XB drives the common-source
second stage MP2, which sources VREF against the sink MN2 (biased by MP3 and
MN3) and the divider Ra, Rb that feeds VB back to the core. The loop is
compensated by a cap_cmim from XB to CZ with the nulling resistor RZ from CZ
to VREF. EN low pulls XA and XB to VDD, VREF, NB and VC to VSS, and holds
the start-up off. The start-up MSX injects current from XB into VC through
MSE while XA is high, which holds only while the mirror carries no current.
At the working point MSX and MPC carry less than 1e-20 A.

The cell has more than one DC state, so the clamp and the start-up were
added after simulation showed the extra states. Without MPC an operating
point at tt settled at VREF = 3.21 V with both HBTs saturated, and a 20 uA
pulse that pulled VREF down returned it there, so the state is a stable
latch. With MPC, a 60 uA pulse that lifted VREF to about 4 V left the cell
at its working point at tt, ss_cold and ff_cold. Without a start-up the cell
rests with every current at zero. A first start-up that injected current
from VDD into VC through a source follower on XA was too weak at ss_cold
(VREF stopped near 0.45 V) and upset ngspice's DC solutions, so the
start-up pulls XB instead, which turns on MP2 and lifts VREF and VC at once.
These runs were exploratory decks of the cell outside the tool, made before
the description was written.

R2 runs from the core's EA through its fixed units to ER, then through one
odd section to T3 and through four trim sections to VSS. The trim sections
hold 1, 1/2, 1/4 and 1/8 of a unit (1, 2, 4 and 8 parallel units) and each is
bypassed by an sg13_hv_nmos switch while its bit is high, so that code 8
leaves 7/8 of a unit in circuit and the trim reaches both sides. Every
resistor of the cell is the core's rppd unit.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V supply and ground
   * - EN
     - input
     - high enables the reference
   * - VREF
     - output
     - reference output, force side
   * - VSENSE
     - input
     - top of Ra, joined to VREF at the next level
   * - TRIM0 to TRIM3
     - input
     - R2 trim code, untrimmed code 8

The device sizes are design choices of ``designs/brokaw.toml`` and are listed
in the following table. Every device is one kit instance with m = 1, except
MPA, MPB, MCA and MCB, which are drawn as two parallel instances of half the
width each, so that each pair interdigitates in common centroid (Section 5).

.. list-table::
   :header-rows: 1

   * - Devices
     - Kit device
     - W / L
     - Function
   * - MPA, MPB
     - sg13_hv_pmos
     - 10 um / 18 um
     - load mirror
   * - MCA, MCB
     - sg13_hv_nmos
     - 10 um / 2 um
     - collector cascodes
   * - MP4, MNB
     - sg13_hv_pmos, sg13_hv_nmos
     - 4 um / 18 um, 4 um / 2 um
     - cascode bias
   * - MPC
     - sg13_hv_pmos
     - 2 um / 1 um
     - clamp of VC
   * - MP3, MN3, MN2
     - sg13_hv_pmos, sg13_hv_nmos
     - 4 um / 18 um, 4 um / 4 um, 13 um / 4 um
     - output sink and its bias
   * - MP2
     - sg13_hv_pmos
     - 20 um / 2 um
     - second stage
   * - CC
     - cap_cmim
     - 40.8 um / 40.8 um
     - Miller capacitor
   * - CCA
     - cap_cmim
     - 20 um / 20 um
     - collector capacitor, CA to VSS
   * - MIP, MIN, MEA, MEB, MER, MEN, MEC
     - sg13_hv_pmos, sg13_hv_nmos
     - 1 um / 0.5 um
     - EN inverter and switches
   * - MSX, MSE
     - sg13_hv_nmos
     - 1 um / 1 um
     - start-up
   * - MT0 to MT3
     - sg13_hv_nmos
     - 32 um / 0.5 um, 4 fingers
     - trim switches

2 Sizing
--------

``python3 -m pocogap size`` sizes the core first ("brokaw_core: matched HBT
and resistor core", Section 2) and then runs steps 3, 6 and 4 of the method
on the whole cell. Every run is a
DC sweep of temperature from -40 C to 125 C in 5 C steps, with EN and TRIM3
on VDD, VSENSE joined to VREF and the trim at code 8, followed by a second
sweep from -40 C that ends at 27 C. An operating point taken at 27 C from
the node set falls back to gmin stepping, so 27 C is reached by continuation
from the cold end. Every deck carries ``.options rshunt=1e12`` and a node
set of VREF, B, XA, XB and VC, without which the first operating point runs
for minutes or lands on a wrong branch at some corners. The ngspice guard
fails a run that holds an error line, and it checks every point of both
sweeps for VB between 0.8 V and 1.3 V and for the drain currents of MCA and
MCB within 50% of the PTAT design current (2.5 uA at 27 C, scaled by
absolute temperature).

Step 3 moves R2 by secant steps from the value of step 2 until
VREF(125 C) - VREF(-40 C) is within 20 uV of zero at the typical corner. R2
is then the fixed units plus one rppd section of the unit's width cut to the
length that the search asks for. At most 8 sweeps are run, and a search that
needs more fails. The result is rounded to 0.01 unit, so that a small change
of the simulator cannot move a unit choice, and every locked corner is swept
at that value. Where the worst corner's box drift passes 80% of the drift
limit, R2 is moved again by secant steps until the two worst corners have the
same drift (within 0.2 ppm/C), and both values are kept.

Step 6 takes VB as VREF / (1 + Ra/Rb) at 27 C in step 3's deck and sets
Ra/Rb so that VREF is the design target of 1.225 V. Step 4 then realises R2,
Ra and Rb from whole units and one odd section of a/b units (a in series of
b in parallel, a and b up to 4), the way the chapter "Bandgap References"
describes after its Fig. 7-5. R2 may hold at most 16 units with the trim at
code 8. Rb is a whole number of units near its share of the divider current
of 4 uA, and Ra carries the odd section. Because the divider's Thevenin
resistance carries base current, the realised cell is swept again, and
where VREF at 27 C misses the target by more than 2 mV the divider is set
once more from that VREF. The realised cell is finally swept at every corner.

3 Results
---------

The figures of this section come from the run of ``make build`` on
2026-12-25, whose ngspice runs lie in ``build/brokaw/runs`` and whose report
is ``build/brokaw/sizing.md``. They are DC sweeps of the schematic, not of an
extracted layout. The cold and hot corners of one process differ only in
their temperature, which the sweep covers, so they give the same figures.

The resistors are listed in the following table. The rppd unit measures
2.2 um by 46.31 um (5475 ohm).

.. list-table::
   :header-rows: 1

   * - Resistor
     - Sections
     - Units
   * - R2 at zero difference, step 3
     - 4 sweeps
     - 15.88 (86.9 kohm), against 16.15 from step 2 (+1.7%)
   * - R2 realised, step 4
     - 14 fixed, 1/1 odd, 7/8 trim at code 8
     - 15.875 (86.9 kohm), residual -0.005
   * - Ra
     - 8 whole, 3/4 odd (12 units)
     - 8.75
   * - Rb
     - 48 whole
     - 48
   * - RZ
     - 7 whole
     - 7

VB at 27 C was 1.03604 V, so Ra/Rb was set to 0.18238 (realised 0.18229).
The realised cell gave VREF = 1.2248 V at 27 C at the typical corner, 0.23 mV
below the target, so the divider was not corrected. The worst corner at
15.88 units was fs_hot with 39.97 ppm/C, below 80% of the 60 ppm/C limit, so
R2 was not re-centred.

The realised cell gave the figures of the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF at 27 C
     - Box drift, -40 C to 125 C
   * - tt
     - 1.2248 V
     - 13.89 ppm/C
   * - ss_cold, ss_hot
     - 1.2315 V
     - 21.20 ppm/C
   * - ff_cold, ff_hot
     - 1.2207 V
     - 23.83 ppm/C
   * - sf_cold
     - 1.2378 V
     - 36.05 ppm/C
   * - fs_hot
     - 1.2144 V
     - 40.31 ppm/C

The spread budget of the whole cell was worked again at 125 C with the sized
figures (G = 7.938, VB = 1.0355 V, MPA at 0.550 V of overdrive at 27 C). Its
terms are listed in the following table. The mirror's gm/I is taken as
2/Vov = 3.64 /V, while MPA gave 3.36 /V in the same run.

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma/mean at 125 C
   * - HBT area, k = 32
     - 0.559%
   * - R2/R1 ratio
     - 0.053%
   * - Load mirror
     - 0.110%
   * - Divider
     - 0.010%
   * - Total
     - 0.572% (limit 0.833%)

4 Sign-off on the schematic
---------------------------

The benches of the sign-off measure the schematic until the cell is drawn
(the items ROW/schematic of ``signoff run``). The whole run of
``signoff run signoff/brokaw.toml`` on 2026-12-25, on the netlist that
``make build`` wrote, gave the figures of the following table, each the
worst over the seven locked corners (40 samples a corner for the spread).
Its last line was SIGNOFF OPEN, with every open item in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Range over the corners
     - Status
   * - vref_27
     - 1.15 V to 1.30 V
     - 1.2378 V (sf_cold)
     - 1.2144 V to 1.2378 V
     - met
   * - drift
     - 60 ppm/C
     - 40.31 ppm/C (fs_hot)
     - 13.89 to 40.31 ppm/C
     - met
   * - supply_current
     - 25 uA
     - 18.08 uA (ff_hot)
     - 10.00 to 18.08 uA
     - met
   * - settling
     - 10 us
     - 2.67 us (ss_cold)
     - 1.92 to 2.67 us
     - met
   * - phase_margin
     - 45 deg
     - 52.2 deg (sf_cold)
     - 52.2 to 65.3 deg
     - met
   * - mc_spread
     - sigma/mean 0.833%
     - 0.578% (ff_hot)
     - 0.342% to 0.578%
     - met
   * - hbt_vce
     - 1.5 V
     - 0.898 V (sf_cold)
     - 0.617 to 0.898 V
     - met
   * - dvbe_error
     - 2%
     - 0.555% (tt)
     - tt only
     - met
   * - ramp_start
     - 10 us
     - 2.21 us (fs_hot, 10 us ramp)
     - 0 to 2.21 us
     - met
   * - psrr_10k (stretch)
     - 40 dB
     - 27.4 dB (ss_hot)
     - 27.4 to 31.1 dB
     - missed
   * - drift_trimmed (stretch)
     - 20 ppm/C
     - 15.43 ppm/C (fs_hot, code 5)
     - 11.65 to 15.43 ppm/C
     - met
   * - shutdown_current (stretch)
     - 100 nA
     - 1.18 nA (ff_hot)
     - 0.00005 to 1.18 nA
     - met
   * - line_regulation (stretch)
     - 3 mV
     - 0.201 mV (ff_hot)
     - 0.019 to 0.201 mV
     - met

The best trim codes were 8 (tt), 10 (ss), 7 (ff), 11 (sf_cold) and 5
(fs_hot), so the trim is used on both sides of code 8. The dvbe_error row
is judged at tt only, where the equation holds, and the op bench reads 22%
to 36% at the cold and hot corners because delta-VBE is proportional to
absolute temperature.

The run took 6.1 minutes of wall time and 42 CPU minutes on 8 cores, of
which the 120 Monte Carlo runs, the 7 trim searches and the 14 ramp runs
are the largest part.

5 Monte Carlo
-------------

``make mc`` runs the mc bench with 500 samples at each of the three corners
of the spread row and prints the report of ``pocogap mc-report``. Its run of
2026-12-25 gave the figures of the following table. It was made before MNB's
source moved from VREF to VSENSE, which the mc bench joins, so the circuit it
simulated is the same. The analytic figure is
the budget of Section 3 at each corner's temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma/mean
     - 3 sigma/mean
     - Analytic sigma/mean
     - Monte Carlo over analytic
   * - tt (27 C)
     - 1.22468 V
     - 0.462%
     - 1.39%
     - 0.431%
     - 1.072
   * - ss_cold (-40 C)
     - 1.22999 V
     - 0.356%
     - 1.07%
     - 0.335%
     - 1.063
   * - ff_hot (125 C)
     - 1.21907 V
     - 0.624%
     - 1.87%
     - 0.572%
     - 1.091

The mirror term of the budget was held against a Monte Carlo in which only
the hv MOS models carry mismatch (``tests/test_mirror_mc.py``, 40 samples,
seeds 1 to 40, tt at 27 C). The Monte Carlo gave sigma/mean 0.0792% against
0.0772% for the mirror term, with gm/I of MPA taken from the sized
description (3.36 /V).

6 Benches and convergence
-------------------------

ngspice's Newton operating point of this cell is not reliable. At several
corners it ran for minutes in gmin stepping or fell back to a transient
operating point, whose figures were wrong (6.2 uA of supply current at
ff_cold against 12.6 uA after a power-up). The benches therefore take every
DC figure from a power-up transient: every node starts at zero with VDD and
EN at their full level, the start-up brings the cell up within about 5 us, and a figure is taken at 60 us only if VREF moved
by less than 1 mV over the last 20 us. The mc, supply, op, line, startup_en,
startup_ramp and psrr benches work that way. The temp and trim benches sweep
temperature from -40 C with a node set of VREF, B, XA, XB and VC and
``.options rshunt=1e12``, which converged at all seven corners, and the trim
search alters controlled trim sources between the 16 codes, so each code
starts from the last solution and the mismatch sample is kept.

The loop bench cannot avoid a Newton operating point, because its AC
analyses linearise the cell, and each AC analysis solves its own. It carries
the shunt and the node set of the sweeps, without which its operating point
ran past the bench's minutes at ss_hot, ff_hot and sf_cold.

The first version of the cell took MNB's source from VREF. An inner loop
then ran from VREF through VC and the collectors back to XB and MP2, which
the Tian probe between VREF and VSENSE does not break, so the bench measured
the return ratio of the outer loop alone. It read a negative return ratio at
low frequency at five corners and printed its failing 0 there (63.9 deg and
74.2 deg at ff_hot and fs_hot). At tt a voltage injection gave -7000 at 1 Hz,
while a 20 ms transient with a 1 uA pulse into VREF left VREF at
1.224773 V, so the working point itself was stable. With MNB's source on
VSENSE the probe breaks every path, the DC operating point is unchanged
(VREF and VSENSE are joined in every other bench), and the margins of
Section 4 were read at all seven corners.

The supply rejection at 10 kHz (stretch) lies 9 to 13 dB short. With one
dominant pole and a unity-gain frequency of 235 kHz to 368 kHz, the loop
gain at 10 kHz is only about 27 dB to 31 dB, which is close to the measured
rejection. The Miller capacitor, which ties XB to VREF rather than to VDD,
is the usual cause of such a limit in a two-stage loop, but that was not
separated by simulation.

7 Caveats
---------

At k = 32 each QB instance carries about 10 nA and each QA instance about
78 nA, which puts VBE of QB between 0.37 V and 0.66 V over temperature,
mostly below the model's stated range of 0.65 V to 0.96 V ("brokaw_core:
matched HBT and resistor core", Section 4). The branch current is the knob
that would move the devices back into the range.

The figures of this document are those of the schematic. Wiring resistance
and capacitance are not in them, and the cell is not drawn yet.

