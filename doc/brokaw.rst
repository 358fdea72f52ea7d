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
where the loop-gain bench breaks it (Section 7). The clamp MPC holds VC below XA plus one PMOS threshold,
which removes a latched high state. The mirror output XB drives the common-source
second stage MP2, which sources VREF against the sink MN2 (biased by MP3 and
MN3) and the divider Ra, Rb that feeds VB back to the core. The loop is
compensated by a cap_cmim from XB to CZ with the nulling resistor RZ from CZ
to VREF. A second cap_cmim, CCA, from QA's collector CA to VSS balances the
224 extra collector-substrate junctions on QB's collector (Section 5). EN low pulls XA and XB to VDD, VREF, NB and VC to VSS, and holds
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

The second state is a design fault, and the latch bench of the sign-off
starts the cell from it at every locked corner: VREF and VC held at VDD and
XA, XB, CA and CB at half of VDD through the operating point, then let go
with EN high. VREF must come back to within 1% of its final value inside
the settling row's 10 us. Without MPC the cell stays at VREF = 3.19 V to
3.23 V at all seven corners (schematic of 2026-12-26); the planted fault
clamp_removed (Section 9) is that cell.

MPC clamps VC at XA plus its own VSG. In the second state XA is low and
MP4's whole current flows into MPC (on a 5 uA cell at tt with the 2 um
clamp: MPA 10.4 uA, MP4 and MPC 3.9 uA each, VC 1.25 V above XA), so a
narrow clamp needs a large VSG and leaves VC high enough to hold the
state. A cell sized at twice the
project's branch current (5 uA), the schematic of the sizing's step 3 with
the 2 um clamp, stayed in the second state at six of the seven corners. The least MPC width that removed the
state at all seven corners was found by bisection on the schematic of
2026-12-26, on the project's cell with R1 and R2 lengthened or shortened in
proportion to the current (exploratory decks, a 12 us run from the state
above, "stays" meaning VREF above 2 V at its end); the other devices kept
their sizes. It is given in the following table with the width that the
design file's rule gives.

.. list-table::
   :header-rows: 1

   * - Branch current
     - Least MPC width
     - Corner that set it
     - Width drawn
     - Ratio
   * - 1.5 uA
     - none stays at 0.3 um
     - -
     - 2 um
     - -
   * - 2.0 uA
     - 0.60 um to 0.64 um
     - fs_hot
     - 2 um
     - 3.1
   * - 2.5 uA
     - 1.10 um to 1.19 um
     - fs_hot
     - 2 um
     - 1.7
   * - 3.0 uA
     - 1.88 um to 2.03 um
     - fs_hot
     - 3.46 um
     - 1.7
   * - 3.5 uA
     - 2.75 um to 2.97 um
     - fs_hot
     - 5.49 um
     - 1.8
   * - 4.0 uA
     - 4.36 um to 4.70 um
     - fs_hot
     - 8.2 um
     - 1.7
   * - 5.0 uA
     - 8.67 um to 9.36 um
     - fs_hot
     - 16 um
     - 1.7

As a second simulation of the table, the schematic that the sizing's step
3 simulated at 5 uA (its own R1, R2 and divider, not the scaled copy), with
the clamp widened, stayed in the second
state at fs_hot with an 8 um clamp and left it at every corner with 10 um
and 12 um, which agrees with the bisection's 8.67 um to 9.36 um.

At the least branch current of the project's design file, 2.0 uA, a cell
sized with R2 allowed up to 20 units (the project's limit of 16 units cannot
realise the 16.12 units needed there, so the sizing refuses that point) and
the 2 um clamp came back from the second state at every corner after
extraction, in 1.94 us to 4.87 us (``signoff sim`` of the latch bench on
2026-12-26).

The least width rises as about the cube of the current, so the design file
sizes MPC from the branch current: 2 um up to 2.5 uA and
2 um x (I / 2.5 uA)^3 above, rounded up to 10 nm. The start-up MSX and MSE
grow in proportion to the current above 2.5 uA, which keeps their current
density. The ratio column is the drawn width over the upper end of the
bisection's interval. The sizing's refusal of a sweep point that stays on a
second state (Section 2) remains the sizing's own guard.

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
width each, so that each pair interdigitates in common centroid (Section 4).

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
     - 2 um / 1 um, wider above 2.5 uA per branch (below)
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
     - 1 um / 1 um, wider above 2.5 uA per branch (below)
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
judges a run by its outcome. It fails a run that holds an error line, that
falls back to a transient operating point, or whose failed gmin or source
stepping is not followed by a completed step of the same operating point,
and every table must hold exactly the rows of its sweep, each finite. A
dynamic gmin stepping that fails and is followed by true gmin stepping that
completes is not a failure. The guard then checks every point of both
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
of 4 uA, and Ra carries the odd section. Only pairs whose units place in the
two divider rows are taken (an even number of whole units of each resistor,
and rungs of an even number of parallel units in Ra's odd section). Because
the divider's Thevenin resistance carries base current, the realised cell is
swept again, and where VREF at 27 C misses the target by more than 2 mV the
divider is set once more from that VREF. The realised cell is finally swept
at every corner.

The sizing then predicts every row that a DC run can show from the final
sweeps of the realised cell at trim code 8, the code that every untrimmed
bench reads: vref_27 and drift at every corner, supply_current at each
corner's own temperature, hbt_vce as the largest VCE of any npn13G2 over the
sweep, the two delta-VBE errors at the typical corner, and mc_spread from the
budget at the hottest corner. Each prediction must lie inside a guard band,
because the sign-off judges the extracted cell. The band takes off each limit
the largest shift from schematic to extraction of the sign-off run of
2026-12-25 (3 mV of VREF, 5 ppm/C of drift, 0.6 uA of supply current, 10 mV of
VCE and 0.1 point of each delta-VBE error), and the spread band is 0.84 of
its limit, the budget target of 0.70% against 0.833%. The drift band also
sets the re-centring of step 3, which starts at 80% of it.

Where a prediction lies outside its band, the sizing tries up to four other
realisations of R2 within 0.3 unit for drift, re-centres the divider up to
twice for VREF, and sizes again from step 0 with the next k for spread or a
lower branch current for supply, down to ``branch_current_min`` of the
design file, six sizings in all. The trim code is never moved. When no knob
is left, the sizing is refused with one message that names the row, the
figure, the limit and the corner, and no description is written.

A sweep point whose MCA or MCB current lies outside 50% of its PTAT value, or
whose VREF lies more than 0.1 V from the median of the sweep, is run again on
its own from the node voltages of its converged neighbour, the colder one
first. A point that stays on that state refuses the sizing with its
temperature and VREF, as a second state of the cell.

3 Results
---------

The figures of this section come from the run of ``make build`` on
2026-12-26, whose ngspice runs lie in ``build/brokaw/runs`` and whose report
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

VB at 27 C was 1.03608 V, so Ra/Rb was set to 0.18235 (realised 0.18229).
The realised cell gave VREF = 1.2248 V at 27 C at the typical corner, 0.23 mV
below the target, so the divider was not corrected. The worst corner at
15.88 units was fs_hot with 39.82 ppm/C, below 80% of the 55 ppm/C band, so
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

The predicted rows were held once against the sign-off run of 2026-12-25
(Section 5) as a second simulation of each figure. The predictions come from
the same run of ``make build`` (Section 10 of its sizing report, and
``build/brokaw/prediction.json``), and the supply current of the corners that
are not the worst was read from the tables of its final sweeps. Every
predicted row lay inside its band, and no knob was moved. The figures are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Row, corner
     - Predicted
     - Sign-off, schematic
     - Sign-off, extracted
   * - vref_27, tt
     - 1.2248 V
     - n.c.
     - 1.2272 V
   * - vref_27, sf_cold
     - 1.2378 V
     - 1.2378 V
     - 1.2405 V
   * - vref_27, fs_hot
     - 1.2144 V
     - 1.2144 V
     - 1.2166 V
   * - drift, sf_cold
     - 36.05 ppm/C
     - 36.05 ppm/C
     - 41.00 ppm/C
   * - drift, fs_hot
     - 40.31 ppm/C
     - 40.31 ppm/C
     - 36.63 ppm/C
   * - supply_current, tt
     - 13.45 uA
     - 13.77 uA
     - 13.42 uA
   * - supply_current, ss_cold
     - 10.36 uA
     - 9.87 uA
     - 10.04 uA
   * - supply_current, ff_hot
     - 18.33 uA
     - 18.62 uA
     - 18.16 uA
   * - supply_current, fs_hot
     - 15.01 uA
     - 15.26 uA
     - 15.10 uA
   * - hbt_vce, sf_cold
     - 0.898 V
     - 0.898 V
     - 0.899 V
   * - dvbe_error, tt
     - 0.571%
     - 0.555%
     - 0.555%
   * - core_dvbe_error, tt
     - 0.514%
     - 0.528%
     - 0.528%
   * - mc_spread, ff_hot
     - 0.572% (budget)
     - 0.576% (40 samples)
     - 0.656% (40 samples)

VREF and drift agree with the sign-off's schematic to the last digit, and
hbt_vce to 1 mV. The predicted supply current lies between 0.5 uA above and
0.3 uA below the sign-off's schematic, and from 0.32 uA above to 0.09 uA
below the extracted figure, inside the 0.6 uA of its band. The sizing's
sweep leaves out the shorted dummy devices of the drawn cell, which the
sign-off's schematic holds, and the difference has not been traced further.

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

4 Layout
--------

``make build`` draws brokaw from the sized description in ``klayout -zz``
with the kit's SG13_dev PCells, and places brokaw_core as it is drawn on its
own. The cell measures 302.05 um by 290.44 um (87,727 um2, the
brokaw.area_um2 figure of the sign-off run of Section 5). The following
picture is made from the GDS by ``make picture``.

.. image:: brokaw_floorplan.png
   :width: 600

The blocks are listed in the following table. The layout code holds one
file for each kind (``pocogap/layout``): the HBT array and its resistor row
(``core.py``), MOS rows (``mos.py``), resistor rows (``resistors.py``),
capacitors (``capacitor.py``), channels and levels (``routing.py``) and the
cell assembly (``assembly.py``).

.. list-table::
   :header-rows: 1

   * - Block
     - Content, left to right
     - Size (um)
   * - core
     - brokaw_core, HBT array with R1 and the fixed units of R2
     - 134.6 x 205.2
   * - trim
     - dummy, the 16 trim and odd units of R2 in mirror order, dummy, dummy,
       RZ (7 units), dummy
     - 91.0 x 48.5
   * - divider_0, divider_1
     - dummy, 10 units of Ra among 24 of Rb, dummy, each row symmetric
     - 121.6 x 48.5
   * - nmos_trim
     - dummy, MT3, MT2, MT1, MT0, dummy
     - 27.0 x 12.1
   * - nmos_cascode
     - dummy, MNB, MCA, MCB, MCB, MCA, dummy
     - 23.1 x 9.1
   * - nmos_sink
     - dummy, MN3, MN2, MIN, MER, MEN, MEC, dummy
     - 24.6 x 17.1
   * - nmos_startup
     - dummy, MSX, MSE, dummy
     - 10.2 x 5.0
   * - pmos_mirror
     - dummy, MP4, MPA, MPB, MPB, MPA, MP3, dummy
     - 154.8 x 10.6
   * - pmos_output
     - dummy, MP2, MPC, MIP, MEA, MEB, dummy
     - 16.8 x 25.6
   * - CC, CCA
     - cap_cmim, 40.8 um and 20 um square
     - 42.0 x 48.1, 21.2 x 27.3

The mirror and the cascodes are split into two parts of 5 um each and
interdigitated as ABBA, and every MOS row ends in a dummy of its neighbour's
size with all terminals on its rail (VDD for PMOS, VSS for NMOS). Ra and Rb
share two rows with one centroid each: the whole units of Ra take the outer
Ra places, the parallel units of its odd section the inner ones, and every
row is symmetric about its centre. The trim units sit beside the core's
fixed units of R2, at the same height, and the trim order is symmetric as
well. Every resistor row ends in a dummy unit with both ends on VSS. No HBT
is rotated, and no instance carries m or Nx above 1. The start-up sits in
the corner farthest from the HBT array.

One closed ptap ring surrounds the cell and is tied to the core's own ring
by two Metal1 straps. Every MOS row has its own tie ring, p+ on VSS for NMOS
and n+ on VDD in the row's NWell for PMOS, so that every N+ area outside a
well lies within a few micrometres of a substrate tie.

Each block brings its nets out as Metal2 stubs at its top and bottom edges,
and the core as its Metal4 trunks. The stubs meet Metal3 tracks in the
channel beside the block, with the nets that rise from below on the lower
tracks, and a net that spans channels or leaves the cell climbs a Metal4
riser in the strip between the resistor column and the core. The ports end
as Metal4 pins of 0.8 um by 2 um on the top edge, from left to right VDD,
VSS, EN, VREF, VSENSE and TRIM0 to TRIM3 at a pitch of 1.4 um, each labelled
with datatype 25. VREF and VSENSE run on separate risers from the output
stage and from the top of Ra.

Every track is 0.3 um of Metal3 and every riser 0.8 um of Metal4, with
0.088 ohm per square in the kit's Magic extraction rules. The supply current
is at most 18.2 uA (Section 5), so the supply and ground lines keep these
widths: the longest supply path, about 300 um of track and riser, comes to
roughly 90 ohm from the sheet resistance and drops under 2 mV. The current
density was not compared with the kit's electromigration rules.

5 Sign-off
----------

``signoff run signoff/brokaw.toml`` measures every row on the netlist that
Magic extracts from the GDS with wire resistance and capacitance
(``parasitics = "rc"``), at every locked corner. The whole run of
2026-12-25 at 20:43 passed lock, rebuilt, lef, lvs, drc, pex, spec (11 of
11 items) and faults (6 of 6, Section 9), and ended with SIGNOFF PASS. It
took 19.2 minutes of wall time and 92 CPU minutes on 8 cores, 9.0 minutes
of it in the fault copies. brokaw.area_um2 was 87,727 um2.

The whole run of 2026-12-26 at 08:02, after the latch row and the
clamp_removed fault were added, passed every check with spec 12 of 12 and
faults 7 of 7, and ended with SIGNOFF PASS. It took 32.9 minutes of wall
time and 107 CPU minutes on 8 cores, while a second whole run (the family
case of the datasheet "brokaw: family of specifications") shared the
cores. The latch row's figures below come from it. Every other extracted
figure of that run equals the table's to the last digit shown, except the
stretch row psrr_10k at ss_cold and sf_cold, where ngspice ran past the
bench's minutes while the cores were shared and gave no figure (the other
five corners equal the table's).

The following table gives every row after extraction at every corner,
beside the schematic of the same design. The extracted figures are those of
that run; every figure but settling equals that of the whole run of
2026-12-25 at 17:50, made before the startup_en bench reached the disabled
state by a transient (Section 7), which moved the extracted settling by
0.38 us at most (4.94 us to 4.56 us at ss_cold). The schematic figures come from ``signoff sim --schematic`` runs
of every bench on 2026-12-25, made with ngspice's default solver because
the temp bench's operating point at ss_cold failed on the schematic with
KLU. The spread row holds sigma/mean of 40 samples in percent. On the
schematic the temp bench's operating point converged only at the ff, sf and
fs corners and the loop bench's at five corners (n.c. in the table), even
with the default solver and three times the minutes, while every run on the
extracted netlist converged. The sizing sweeps of Section 3 run the same
kind of sweep on the schematic without the shorted dummy devices, and they
converged at every corner (13.89 ppm/C at tt and 21.20 ppm/C at the ss
corners).

.. list-table::
   :header-rows: 1

   * - Row
     - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - vref_27 (V, limit 1.15 to 1.30 V)
     - extracted
     - 1.2272
     - 1.2337
     - 1.2337
     - 1.2234
     - 1.2234
     - 1.2405
     - 1.2166
   * - 
     - schematic
     - n.c.
     - n.c.
     - n.c.
     - 1.2207
     - 1.2207
     - 1.2378
     - 1.2144
   * - drift (ppm/C, limit 60)
     - extracted
     - 13.21
     - 25.38
     - 25.38
     - 19.66
     - 19.66
     - 41.00
     - 36.63
   * - 
     - schematic
     - n.c.
     - n.c.
     - n.c.
     - 23.83
     - 23.83
     - 36.05
     - 40.31
   * - supply_current (uA, limit 25)
     - extracted
     - 13.42
     - 10.04
     - 14.81
     - 12.66
     - 18.16
     - 12.31
     - 15.10
   * - 
     - schematic
     - 13.77
     - 9.87
     - 15.30
     - 12.07
     - 18.62
     - 12.14
     - 15.26
   * - settling (us, limit 10)
     - extracted
     - 2.14
     - 4.56
     - 2.27
     - 2.49
     - 1.58
     - 3.25
     - 2.13
   * - 
     - schematic
     - 1.43
     - 5.88
     - 2.21
     - 2.01
     - 1.68
     - 2.69
     - 1.89
   * - phase_margin (deg, limit 45 (least))
     - extracted
     - 64.2
     - 69.8
     - 69.0
     - 57.1
     - 56.0
     - 55.0
     - 70.6
   * - 
     - schematic
     - 73.5
     - 78.2
     - 77.5
     - 67.6
     - n.c.
     - 65.8
     - n.c.
   * - mc_spread (%, limit 0.833)
     - extracted
     - 0.487
     - 0.375
     - -
     - -
     - 0.656
     - -
     - -
   * - 
     - schematic
     - 0.434
     - 0.340
     - -
     - -
     - 0.576
     - -
     - -
   * - hbt_vce (V, limit 1.5)
     - extracted
     - 0.787
     - 0.894
     - 0.640
     - 0.887
     - 0.626
     - 0.899
     - 0.617
   * - 
     - schematic
     - 0.786
     - 0.893
     - 0.639
     - 0.886
     - 0.625
     - 0.898
     - 0.617
   * - dvbe_error (%, limit 2)
     - extracted
     - 0.555
     - -
     - -
     - -
     - -
     - -
     - -
   * - 
     - schematic
     - 0.555
     - -
     - -
     - -
     - -
     - -
     - -
   * - ramp_start (us, limit 10), 10 us ramp
     - extracted
     - 0.76
     - 1.23
     - 1.06
     - 0.47
     - 1.26
     - 0.47
     - 1.96
   * - 
     - schematic
     - 1.02
     - 1.48
     - 1.57
     - 0.62
     - 0.56
     - 0.57
     - 2.86
   * - ramp_start (us, limit 10), 1 ms ramp
     - extracted
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 
     - schematic
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - latch (us, limit 10, project row)
     - extracted
     - 2.17
     - 2.89
     - 3.45
     - 2.22
     - 3.42
     - 2.12
     - 4.37
   * - 
     - schematic
     - 2.86
     - 3.32
     - 4.25
     - 1.82
     - 2.64
     - 1.66
     - 5.15
   * - core_dvbe_error (%, limit 2)
     - extracted
     - 0.528
     - -
     - -
     - -
     - -
     - -
     - -
   * - 
     - schematic
     - 0.528
     - -
     - -
     - -
     - -
     - -
     - -
   * - psrr_10k (dB, limit 40 (least, stretch))
     - extracted
     - 29.0
     - 27.5
     - 27.2
     - 30.9
     - 30.7
     - 30.9
     - 27.3
   * - 
     - schematic
     - 29.2
     - 27.6
     - 27.4
     - 31.1
     - 30.9
     - 31.1
     - 27.4
   * - drift_trimmed (ppm/C, limit 20 (stretch))
     - extracted
     - 13.21
     - 14.75
     - 14.75
     - 12.43
     - 12.43
     - 12.64
     - 14.54
   * - 
     - schematic
     - 13.89
     - 14.99
     - 14.99
     - 11.88
     - 11.88
     - 11.65
     - 15.43
   * - shutdown_current (nA, limit 100 (stretch))
     - extracted
     - 0.003
     - 0.001
     - 0.308
     - 0.011
     - 0.899
     - 0.003
     - 0.507
   * - 
     - schematic
     - 0.006
     - 0.000
     - 0.315
     - 0.031
     - 1.183
     - 0.005
     - 0.530
   * - line_regulation (mV, limit 3 (stretch))
     - extracted
     - 0.003
     - 0.002
     - 0.026
     - 0.004
     - 0.201
     - 0.002
     - 0.044
   * - 
     - schematic
     - 0.022
     - 0.039
     - 0.023
     - 0.038
     - 0.196
     - 0.041
     - 0.043

The first extracted run of the cell, before CCA was added, read a phase
margin of 40.7 deg at sf_cold and 43.0 deg at ff_cold, against 52.2 deg on
the schematic. Lumped capacitors to VSS of the size that the extraction gave
each net were added to the schematic one at a time at sf_cold. The 529 fF
of CB alone took the margin to 33.6 deg and the 568 fF of EB to 44.3 deg,
while the 411 fF of CA raised it to 62.5 deg, and the other nets (B, XA, XB,
VC, VREF, VSENSE, NB, CZ, EA) moved it by 3.6 deg at most. The cause is the
pole at QB's collector, which carries the collector-substrate junctions of
256 HBTs against 32 on CA. CCA moves the pole of QA's collector towards it.
Its size was chosen on the extracted netlist, with the capacitor's side
changed in that netlist, as listed in the following table.

.. list-table::
   :header-rows: 1

   * - CCA side
     - Margin sf_cold
     - Margin ff_cold
     - Margin ff_hot
     - Settling ss_cold
     - Settling sf_cold
   * - none
     - 40.7 deg
     - 43.0 deg
     - 42.1 deg
     - 3.25 us
     - 3.47 us
   * - 14 um
     - 48.2 deg
     - 50.4 deg
     - 49.4 deg
     - 3.22 us
     - 2.95 us
   * - 17 um
     - 51.4 deg
     - 53.5 deg
     - 52.5 deg
     - 3.56 us
     - 3.10 us
   * - 20 um
     - 55.0 deg
     - 57.1 deg
     - 56.1 deg
     - 4.95 us
     - 3.38 us
   * - 23 um
     - 59.1 deg
     - 61.2 deg
     - 60.1 deg
     - 7.55 us
     - 3.84 us
   * - 26 um
     - 63.6 deg
     - 65.7 deg
     - 64.6 deg
     - 12.29 us
     - 4.84 us

A larger CCA holds the start-up longer near VREF = 0.7 V at ss_cold, where
CA charges slowly, so 20 um (0.6 pF) was taken. The runs without CCA are
those of the first extracted run; the others are single bench runs of the
loop and startup_en decks of a later run.

6 Monte Carlo
-------------

``make mc`` runs the mc bench with 500 samples at each of the three corners
of the spread row and prints the report of ``pocogap mc-report``. Its run of
2026-12-25 gave the figures of the following table. It was made before MNB's
source moved from VREF to VSENSE, which the mc bench joins, so the circuit it
simulated is the same. It ran on the schematic, before the cell was drawn,
and CCA, added since, does not move a DC figure. The analytic figure is
the budget of Section 3 at each corner's temperature. After extraction the
40 samples of the sign-off gave 0.487% (tt), 0.375% (ss_cold) and 0.656%
(ff_hot), against 0.434%, 0.340% and 0.576% for the same seeds on the
schematic (Section 5). A 500-sample run after extraction was not made.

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

7 Benches and convergence
-------------------------

ngspice's Newton operating point of this cell is not reliable. At several
corners it ran for minutes in gmin stepping or fell back to a transient
operating point, whose figures were wrong (6.2 uA of supply current at
ff_cold against 12.6 uA after a power-up). The benches therefore take every
DC figure from a power-up transient: every node starts at zero with VDD and
EN at their full level, the start-up brings the cell up within about 5 us, and a figure is taken at 60 us only if VREF moved
by less than 1 mV over the last 20 us. The mc, supply, op, line, startup_en,
startup_ramp and psrr benches work that way. The startup_en bench reaches
the disabled state by a transient as well: after the power-up that gives
the final value, a second run starts every node from zero with VDD present
and EN low, and the EN edge comes at 20 us. Its first form took the
disabled state from a Newton operating point with EN low, which is easy
for a cell that EN turns off, but which failed at sf_cold on the extracted
netlist of the en_ignored fault (Section 9), where that point is the
enabled cell. 20 us is twice the settling row's limit, so a cell that
ignores EN and meets that row is settled at the edge. On the schematic the
new form gave the same settling figures as the old one to 0.01 us at every
corner (``signoff sim --schematic`` of startup_en, 2026-12-25, default
solver). The temp and trim benches sweep
temperature from -40 C with a node set of VREF, B, XA, XB and VC and
``.options rshunt=1e12``, which converged at all seven corners, and the trim
search alters controlled trim sources between the 16 codes, so each code
starts from the last solution and the mismatch sample is kept.

The loop bench cannot avoid a Newton operating point, because its AC
analyses linearise the cell, and each AC analysis solves its own. It carries
the node set of the sweeps and a shunt of 1e11 ohm on every node. On the
schematic 1e12 ohm was enough, but on the extracted netlist the operating
point at ff_hot and fs_hot ended in NaN at an HBT's thermal node (first in
the gmin and source stepping, then in the transient fallback), while
1e11 ohm converged at all seven corners. At tt, where both converge, the
margin moved from 64.06 deg to 64.11 deg. ngspice's own transient operating
point (``optran``) was tried as well and rejected, because the AC analyses
that followed it read a return ratio of the wrong sign at tt.

The extracted netlist holds about 3,600 wire resistors and 2,400
capacitors. With ngspice's default sparse solver the first whole run took
20 minutes of wall time and 139 CPU minutes, the 1 ms ramps ran past their
5 minutes and the psrr runs past their 2 minutes, and the loop bench spent
up to 490 s in gmin stepping at ff_hot. The cost was the solver, not the
number of runs or the time step: with ``options = "klu"`` in the
configuration the same startup_en run at tt took 19 s instead of 76 s with
the same figure to 7 digits, and the loop run at ff_hot 17 s instead of
490 s. Every bench was compared once at tt with both solvers on the same
extracted netlist, as listed in the following table. No corner, sample or
time step was cut.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - KLU
     - Default solver
     - Difference
   * - core_dvbe
     - core_dvbe_error
     - 0.5277273 %
     - 0.527728 %
     - 0.00013%
   * - temp
     - vref_27
     - 1.22724 V
     - 1.227239 V
     - 3.3e-05%
   * - temp
     - drift
     - 13.21218 ppm/C
     - 13.21286 ppm/C
     - 0.0051%
   * - supply
     - supply_current
     - 13.41696 uA
     - 13.41698 uA
     - 0.00016%
   * - supply
     - shutdown_current
     - 0.003464157 nA
     - 0.003448126 nA
     - 0.46%
   * - startup_en
     - settling
     - 2.190805 us
     - 2.190805 us
     - 7.3e-08%
   * - startup_ramp
     - ramp_start (tramp=10u)
     - 0.76 us
     - 0.76 us
     - none
   * - startup_ramp
     - ramp_start (tramp=1m)
     - 0 us
     - 0 us
     - none
   * - op
     - hbt_vce
     - 0.7873532 V
     - 0.787354 V
     - 9.5e-05%
   * - op
     - dvbe_error
     - 0.5553032 %
     - 0.5553022 %
     - 0.00017%
   * - psrr
     - psrr_10k
     - 29.00175 dB
     - 29.00503 dB
     - 0.011%
   * - trim
     - drift_trimmed
     - 13.2122 ppm/C
     - 13.21289 ppm/C
     - 0.0052%
   * - line
     - line_regulation
     - 0.003 mV
     - 0.002 mV
     - 0.001 mV, the figure's print step
   * - mc
     - mc_samples (sample 1)
     - 1.235772 V
     - 1.235772 V
     - none
   * - mc
     - mc_samples (sample 2)
     - 1.219835 V
     - 1.219835 V
     - none
   * - mc
     - mc_samples (sample 3)
     - 1.221887 V
     - 1.221887 V
     - none
   * - mc
     - mc_samples (sample 4)
     - 1.231788 V
     - 1.231788 V
     - none
   * - loop
     - phase_margin (ff_hot, first extracted netlist)
     - 42.06024 deg
     - 42.06229 deg
     - 0.0049%

A substrate ring around each resistor row was tried as well. It tied the
rppd bodies to VSS through a few ohm rather than through the substrate, but
its extracted network raised the resistor count to about 4,700 and slowed
the transients past their minutes (startup_en at tt stalled in its power-up
for over 4 minutes), so the rows were drawn without it again.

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
Section 5 were read at all seven corners.

The supply rejection at 10 kHz (stretch) lies 9 to 13 dB short. With one
dominant pole and a unity-gain frequency of 235 kHz to 368 kHz, the loop
gain at 10 kHz is only about 27 dB to 31 dB, which is close to the measured
rejection. The Miller capacitor, which ties XB to VREF rather than to VDD,
is the usual cause of such a limit in a two-stage loop, but that was not
separated by simulation.

Every sign-off run of ngspice is held to one thread (``set num_threads=1``
in the configuration). ngspice ran two threads by default on the machine
of 2026-12-26, which doubled the CPU time without shortening a run
(startup_ramp at tt with the 10 us ramp: 21.1 s of wall time and 40.9 s of
CPU with two threads, 21.4 s and 21.3 s with one, the same 0.76 us), and the
CI run of that day took 195 CPU minutes with two threads.

The bench time-outs were set on a faster machine. On the machine of
2026-12-26 the clean startup_en run at tt took 45.8 s of CPU against 19 s
before, and the power-up of the en_ignored copy at ss_cold alone took 341 s
of CPU (2,435 steps at about 140 ms each, against about 16 ms on the clean
cell), past the bench's 4 minutes, so the fault was judged no catch. The
startup_en bench now has 8 minutes. The figures are unchanged.

The 1 ms ramp of startup_ramp takes time steps of up to 200 ns (tramp/5000),
while the 10 us ramp keeps 50 ns. With 50 ns steps the 1 ms runs took 250 s
to 300 s of wall time each in the CI run of 2026-12-26, and the one at
ff_cold passed the bench's 5 minutes. On the extracted netlist of that run,
with eight runs at once, the 200 ns form gave 0 us at all seven corners, as
before, with 208 to 229 CPU seconds per run against 483 at ff_cold with
50 ns steps, and the 10 us ramp at tt read 0.76 us in both forms. Steps of
1 us failed at tt with a timestep too small at the start-up.

8 Caveats
---------

At k = 32 each QB instance carries about 10 nA and each QA instance about
78 nA, which puts VBE of QB between 0.37 V and 0.66 V over temperature,
mostly below the model's stated range of 0.65 V to 0.96 V ("brokaw_core:
matched HBT and resistor core", Section 4). The branch current is the knob
that would move the devices back into the range.

The extracted netlist that the sign-off simulates comes from Magic, which
gives the wires to an npn13G2 no resistance. The wire resistance of the
core's emitter and ground wiring is therefore not in the extracted figures;
its check against a hand calculation belongs to the KLayout RC extraction,
which is not built yet.

The loop bench breaks the loop between VREF and VSENSE and takes a negative
loop gain at DC for positive feedback, printing 0 deg. That reading holds
only while the sense side of the break has a positive DC resistance. MNB's
current into VSENSE rises with VSENSE (through the divider, the core and
MP4), against the divider's fixed 4 uA. On the project's cell the sense
side reads +2.0 Mohm at tt on the schematic (MNB 2.7 uA/V); on the family
case current_4u, sized at 3.51 uA, it reads about -1.5 Mohm (MNB 3.9 uA/V),
its current-injection ratio turns negative at DC (-5.7e4 at tt after
extraction), and the bench prints 0 deg at every corner while that cell
settles in 1.8 us to 4.0 us (datasheet "brokaw: family of specifications").
A cell sized at a higher branch current than the project's therefore needs
a phase-margin figure from a second method; this is not built yet.


9 Planted faults
----------------

The specification names three faults that the sign-off must catch, the
review of Release 3 added a fourth (finding 15, "Design review of the
plan", Section 1), and the second-state repair added clamp_removed, which
must fail the project's latch row (finding 26). Each is a patch under ``tests/faults/`` that the
sign-off applies to a copy of the project, rebuilds with ``make build`` and
measures after extraction at every locked corner, as a [[fault]] entry of
the sign-off configuration. Each patch changes the sized description, so
that the schematic and the layout of the copy change together. The patches
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - r2_unit_short
     - The core is drawn with one R2 unit fewer than the sizing chose, so R2
       at code 8 drops from 15.875 to 14.875 units.
     - spec:drift
   * - emitter_ratio_1
     - The core is drawn as a 1:1 pair, QB with 32 instances (k) in place
       of 256 (8k), while R1, R2 and the divider keep their sizes.
     - spec:vref_27
   * - startup_removed
     - The start-up device MSX is left out with its wiring; its series
       switch MSE stays, its source node SX then joined to nothing else.
     - spec:settling
   * - en_ignored
     - The gates of MEA and MEB (and MSE) are tied to VDD and those of MER,
       MEN and MEC to VSS, their enabled levels; the EN inverter stays.
     - spec:settling
   * - clamp_removed
     - The clamp MPC is left out of the written description and of its MOS
       row, with its wiring, after the sizing has run its own checks with
       it, so the copy builds.
     - spec:latch

``tests/test_faults.py`` applies each patch to a copy of the package and
compares the description that the copy writes for a fixed design point with
the project's own: R2 at code 8 drops by exactly one unit and nothing else
moves, QB holds exactly k instances with R1, R2 and the divider unchanged,
only MSX leaves the devices and its MOS row, only the gate nets of the
six EN switches change, and only MPC leaves the devices and its MOS row. After the sign-off, ``make fault-report`` reads the
run's report.json and fails when any [[fault]] entry has no item there or
an item that was not judged (an error or a void run).

The whole run of 2026-12-25 at 20:43 caught all four, each with a number at
every corner where it failed, as listed in the following table. No fault
gave a void run.

.. list-table::
   :header-rows: 1

   * - Fault and row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - r2_unit_short, drift (ppm/C, limit 60)
     - 97.2
     - 77.1
     - 77.1
     - 109.4
     - 109.4
     - 59.3
     - 127.7
   * - emitter_ratio_1, vref_27 (V, limit 1.15 to 1.30)
     - 0.722
     - 0.691
     - 0.691
     - 0.757
     - 0.757
     - 0.718
     - 0.729
   * - startup_removed, settling (us, limit 10)
     - 40
     - 40
     - 40
     - 40
     - 40
     - 40
     - 40
   * - en_ignored, settling (us, limit 10)
     - 40
     - 40
     - 40
     - 40
     - 40
     - 40
     - 40
   * - clamp_removed, latch (us, limit 10), run of 2026-12-26 at 08:02
     - 40
     - 40
     - 40
     - 40
     - 40
     - 40
     - 40

r2_unit_short misses the drift row at six corners and passes it at sf_cold
by 0.7 ppm/C; one corner is enough for a catch. Its VREF at 27 C fell from
1.2272 V to 1.1946 V at tt. By hand, one unit less lowers G = 2 R2/R1 by
0.5, so VB falls by 0.5 dVBE = 27.4 mV (dVBE 54.75 mV at 27 C) and VREF by
that times (Ra + Rb)/Rb = 56.75/48, 32.4 mV, against 32.6 mV in the run;
the slope of VB falls by 0.5 dVBE/T = 91 uV/K, which is 108 uV/K or
90 ppm/C of VREF, and a box-method drift of a straight line equals its
slope, so with the curvature of the clean cell (13.2 ppm/C) this accounts
for the 97.2 ppm/C at tt.

With a 1:1 pair there is no delta-VBE across R1, so the loop finds no PTAT
term and VREF stayed between 0.691 V and 0.757 V. Without MSX the power-up
that gives the final value ended with VREF at 2.27 V to 2.41 V, outside the
1.15 V to 1.30 V window, so startup_en printed its window length. With EN
ignored VREF at the EN edge lay within 1 uV of its final value at every
corner, above 5% of it, so the bench printed its window length as well.
Without MPC the cell stayed in its second state from the latch bench's
start at every corner, VREF ending near VDD outside the 1.15 V to 1.30 V
window, so the latch bench printed its run length of 40 us. The whole run
of 2026-12-26 at 08:02 judged all seven faults caught (``make
fault-report``).

The first whole run with these entries (2026-12-25, before the Makefile
change below) judged two of the four faults as errors, because their builds
failed: the kit's PCell library writes a preprocessed copy of each module
to the temporary folder under a fixed name and deletes it after loading,
and the four fault copies, built at once, deleted each other's copies. The
Makefile now gives each KLayout run of the build its own temporary folder
inside its build folder.

10 Own layout checks
--------------------

Extraction and LVS drop shorted dummies, and the kit's sign-off deck does
not report LU.b as a distance, so three checks of the project's own read
the GDS that the build has just written. ``make gds-checks`` runs each of
them on brokaw_core and on brokaw after the build and before the sign-off
(``python3 -m pocogap gds-check layout|lu_b|wide_metal``). Each prints its
figures and fails on a violation, a missing GDS or cell, a layer or a
description it cannot read. The checks are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Check
     - What it confirms
   * - layout
     - The HBT array holds every site of the description, its dummy ring
       is complete with C, B and E of every dummy on VSS, every rppd row
       and every MOS row ends in a dummy on its rail at both ends, and one
       closed ptap ring, contacted on all four sides and on VSS, encloses
       every device. Nets come from a flat extraction of the tap, poly,
       contact and metal layers, named by the labels of the checked cell.
   * - lu_b
     - The largest Euclidean distance from any point of N+ Activ in the
       p-well to a pSD tie, against 20 um. The layers are derived as in the
       kit's latch-up deck, which also counts the collector Activ of an
       npn13G2 as N+ and its Activ ring as a tie. The kit deck grows the
       ties in octagon steps and flags whole polygons; this check measures
       every point, so it is the stricter reading.
   * - wide_metal
     - The smallest spacing beside a line wider than the rule's width over
       a parallel run above the rule's length: Metal1 0.22 um (0.3 um,
       1 um), Metal2 to Metal5 0.24 um (0.39 um, 1 um), Metal1 to Metal5
       0.6 um (10 um, 10 um), TopMetal2 5 um (5 um, 50 um). The layer is
       measured against its wide part without shielding, so two wide lines
       facing each other and a notch between wide arms of one polygon
       count; the kit deck's shielded form of the same lines misses both.

Run by ``make gds-checks`` on the build of 2026-12-25, with the checks as
committed beside this section, both cells passed every check, with the figures
of the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - brokaw_core
     - brokaw
   * - HBT sites and dummies on VSS
     - 360 of 360, 72 of 72
     - 360 of 360, 72 of 72
   * - rppd row ends with dummies
     - 2 of 2
     - 8 of 8
   * - MOS row ends with dummies
     - none in the cell
     - 12 of 12
   * - Guard ring
     - closed, 380 of 380 devices inside
     - closed, 521 of 521 devices inside
   * - Farthest N+ Activ from a tie (limit 20 um)
     - 2.100 um
     - 7.155 um
   * - Smallest Metal1 spacing beside a wide line (limit 0.22 um)
     - none within 2.22 um
     - 0.400 um
   * - Smallest Metal4 spacing beside a wide line (limit 0.24 um)
     - 0.400 um
     - 0.400 um
   * - Smallest Metal5 spacing beside a wide line (limit 0.24 um)
     - no Metal5
     - 0.510 um

The LU.b figure of brokaw lies in the N+ area of an n row, whose tie ring
has a hole 14.31 um high, so the farthest points lie on the row's middle
line, 7.155 um from the ring by hand as well. Each check has pytest cases
on small test layouts written by a script in ``tests/cases/gds/``: cases
just inside and just past every limit and count on the 5 nm grid, two
violations in both orders, the broken rings and rows, unreadable inputs,
and one layout per distance check whose figure was worked out by hand.

The layout check counts a ring as closed when its ptap is connected at
all, since width is left to DRC, and it checks the dummies at the ends of
each row, not the two dummy units inside the trim row. Its flat net
extraction works around a fault of KLayout 0.30.12, which joined pins that
sat inside the holes of a large merged Metal1 polygon to that polygon's
net; the polygons are given to it unsplit.
