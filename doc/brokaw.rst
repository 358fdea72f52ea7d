brokaw: complete Brokaw reference
=================================

1 Design
--------

brokaw is the complete Brokaw reference around brokaw_core. An sg13_hv_pmos
mirror (MPA, MPB) loads the two HBT branches through the sg13_hv_nmos
cascodes MCA and MCB. Their common gate VC is set by MP4 into the diode MNB,
whose source sits on VSENSE, so that both collectors rest near VREF, about
0.18 V above VB. VSENSE is joined to VREF at the next level, and taking the
bias from the sense side keeps every path of the loop through the point
where the loop-gain bench breaks it (Section 7). The mirror output XB drives
the common-source second stage MP2, which sources VREF against the sink MN2
(biased by MP3 and MN3) and the divider Ra, Rb that feeds VB back to the
core. The loop is compensated by the cap_cmim CC from XB to CZ with the
nulling resistor RZ from CZ to VREF. A second cap_cmim, CCA, from QA's
collector CA to VSS balances the 224 extra collector-substrate junctions on
QB's collector (Section 5). EN low pulls XA and XB to VDD and VREF, NB and
VC to VSS, and holds the start-up off.

Besides its working point the cell has a state with every current at zero
and a second state with VREF near VDD. The start-up MSX leaves the first by
injecting current from XB into VC through MSE, which holds only while XA is
high, that is while the mirror carries no current. It turns on MP2, which
lifts VREF and VC at once. In the second state VREF and VC sit near VDD,
both HBTs are saturated and the mirror and collectors sit near half of VDD
(VREF 3.21 V at tt, exploratory decks of the schematic), and the state is a
stable latch. The clamp MPC holds VC below XA plus its own VSG, which
removes it, and the latch bench checks this at every corner (Section 7).
Without MPC the cell stays at VREF = 3.19 V to 3.23 V at all seven corners
(schematic of 2026-12-26), which is the planted fault clamp_removed
(Section 9). At the working point MSX and MPC carry less than 1e-20 A.

In the second state XA is low and MP4's whole current flows into MPC, so a
narrow clamp needs a large VSG and leaves VC high enough to hold the state
(on a 5 uA cell at tt with a 2 um clamp, MPA carries 10.4 uA, MP4 and MPC
3.9 uA each, and VC sits 1.25 V above XA). The least MPC width that removes
the state at all seven corners was found by bisection on the schematic of
2026-12-26 (exploratory decks). The project's cell was run at each branch
current with R1 and R2 rescaled for that current and every other device at
its size, for 12 us from the second state, and it stays when VREF ends above
2 V. The following table gives the least width beside the width that the
design file's rule draws, and the ratio of the drawn width to the upper end
of the interval.

==============  ====================  ==================  ===========  =====
Branch current  Least MPC width       Corner that set it  Width drawn  Ratio
==============  ====================  ==================  ===========  =====
1.5 uA          none stays at 0.3 um  -                   2 um         -
2.0 uA          0.60 um to 0.64 um    fs_hot              2 um         3.1
2.5 uA          1.10 um to 1.19 um    fs_hot              2 um         1.7
3.0 uA          1.88 um to 2.03 um    fs_hot              3.46 um      1.7
3.5 uA          2.75 um to 2.97 um    fs_hot              5.49 um      1.8
4.0 uA          4.36 um to 4.70 um    fs_hot              8.2 um       1.7
5.0 uA          8.67 um to 9.36 um    fs_hot              16 um        1.7
==============  ====================  ==================  ===========  =====

The least width rises as about the cube of the current, so the design file
sizes MPC as 2 um up to 2.5 uA per branch and as 2 um x (I / 2.5 uA)^3
above, rounded up to 10 nm. The start-up MSX and MSE grow in proportion to
the current above 2.5 uA, which keeps their current density. The schematic
that the sizing's step 3 simulated at 5 uA, with its own R1, R2 and divider,
stays in the second state at fs_hot with an 8 um clamp and leaves it at
every corner with 10 um and 12 um (exploratory decks). At 2.0 uA, the least
branch current of the design file, a cell sized with R2 allowed up to
20 units and the 2 um clamp came back from the second state at every corner
after extraction, in 1.94 us to 4.87 us (``signoff sim`` of the latch bench,
2026-12-26). The project's limit of 16 units cannot realise the 16.12 units
needed there, so the sizing refuses that point. The sizing's refusal of a
sweep point that stays on a second state (Section 2) remains its own guard.

R2 runs from the core's EA through its fixed units to ER, then through one
odd section to T3 and through four trim sections to VSS. The trim sections
hold 1, 1/2, 1/4 and 1/8 of a unit (1, 2, 4 and 8 parallel units), and each
is bypassed by an sg13_hv_nmos switch while its bit is high, so that code 8
leaves 7/8 of a unit in circuit and the trim reaches both sides. Every
resistor of the cell is the core's rppd unit.

The ports are listed in the following table.

==============  =========  ==========================================================
Port            Direction  Function
==============  =========  ==========================================================
VDD, VSS        supply     3.3 V supply and ground (two crossings at 3.0 V fail,
                           Section 8)
EN              input      high enables the reference; VDD-level logic, high at VDD;
                           a 1.2 V logic signal needs a level shifter
VREF            output     reference output, force side, for a 2 pF load, for which
                           the loop is compensated; more capacitance lowers the
                           phase margin
VSENSE          input      top of Ra, joined to VREF at the next level
TRIM0 to TRIM3  input      R2 trim code, untrimmed code 8; VDD-level logic, high at
                           VDD; a 1.2 V logic signal needs a level shifter
==============  =========  ==========================================================

The device sizes are design choices of ``designs/brokaw.toml`` and are
listed in the following table. Every device is one kit instance with m = 1,
except MPA, MPB, MCA and MCB, which are drawn as two parallel instances of
half the width each, so that each pair interdigitates in common centroid
(Section 4).

=================================  =============  ======================  ==============================
Devices                            Kit device     W / L                   Function
=================================  =============  ======================  ==============================
MPA, MPB                           sg13_hv_pmos   10 um / 18 um           load mirror
MCA, MCB                           sg13_hv_nmos   10 um / 2 um            collector cascodes
MP4, MNB                           sg13_hv_pmos,  4 um / 18 um,           cascode bias
                                   sg13_hv_nmos   4 um / 2 um
MPC                                sg13_hv_pmos   2 um / 1 um,            clamp of VC
                                                  wider above 2.5 uA
                                                  per branch (Section 1)
MP3, MN3, MN2                      sg13_hv_pmos,  4 um / 18 um,           output sink and its bias
                                   sg13_hv_nmos   4 um / 4 um,
                                                  13 um / 4 um
MP2                                sg13_hv_pmos   20 um / 2 um            second stage
CC                                 cap_cmim       40.8 um / 40.8 um       Miller capacitor
CCA                                cap_cmim       20 um / 20 um           collector capacitor, CA to VSS
MIP, MIN, MEA, MEB, MER, MEN, MEC  sg13_hv_pmos,  1 um / 0.5 um           EN inverter and switches
                                   sg13_hv_nmos
MSX, MSE                           sg13_hv_nmos   1 um / 1 um,            start-up
                                                  wider above 2.5 uA
                                                  per branch (Section 1)
MT0 to MT3                         sg13_hv_nmos   32 um / 0.5 um,         trim switches
                                                  4 fingers
=================================  =============  ======================  ==============================

2 Sizing
--------

``python3 -m pocogap size`` sizes the core first ("brokaw_core: matched HBT
and resistor core", Section 2) and then runs steps 3, 6 and 4 of the method
on the whole cell. Every run is a DC sweep of temperature from -40 C to
125 C in 5 C steps, with EN and TRIM3 on VDD, VSENSE joined to VREF and the
trim at code 8, followed by a second sweep from -40 C that ends at 27 C.
27 C is reached by continuation from the cold end because an operating point
taken at 27 C from the node set falls back to gmin stepping. Every deck
carries ``.options rshunt=1e12`` and a node set of VREF, B, XA, XB and VC,
without which the first operating point runs for minutes or lands on a wrong
branch at some corners.

The ngspice guard judges a run by its outcome. It fails a run that holds an
error line, that falls back to a transient operating point, or whose failed
gmin or source stepping is not followed by a completed step of the same
operating point, and every table must hold exactly the rows of its sweep,
each finite. A dynamic gmin stepping that fails and is followed by a true
gmin stepping that completes is not a failure. The guard then checks every
point of both sweeps for VB between 0.8 V and 1.3 V and for the drain
currents of MCA and MCB within 50% of the PTAT design current (2.5 uA at
27 C, scaled by absolute temperature).

Step 3 moves R2 by secant steps from the value of step 2 until VREF(125 C) -
VREF(-40 C) is within 20 uV of zero at the typical corner. R2 is then the
fixed units plus one rppd section of the unit's width cut to the length that
the search asks for. At most 8 sweeps are run, and a search that needs more
fails. The result is rounded to 0.01 unit, so that a small change of the
simulator cannot move a unit choice, and every locked corner is swept at
that value. Where the worst corner's box drift passes 80% of the drift band
given below, R2 is moved again by secant steps until the two worst corners
have the same drift (within 0.2 ppm/C), and both values are kept.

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
sweep, the two delta-VBE errors at the typical corner, and mc_spread from
the budget at the hottest corner. Each prediction must lie inside a guard
band, because the sign-off judges the extracted cell. The band takes off
each limit the largest shift from schematic to extraction of the sign-off
run of 2026-12-25 (Section 5), which is 3 mV of VREF, 5 ppm/C of drift,
0.6 uA of supply current, 10 mV of VCE and 0.1 point of each delta-VBE
error. The spread band is 0.84 of its limit, the budget target of 0.70%
against 0.833%.

Where a prediction lies outside its band, the sizing tries up to four other
realisations of R2 within 0.3 unit for drift, re-centres the divider up to
twice for VREF, and sizes again from step 0 with the next k for spread or a
lower branch current for supply, down to ``branch_current_min`` of the
design file, six sizings in all. The trim code is never moved. When no knob
is left, the sizing is refused with one message that names the row, the
figure, the limit and the corner, and no description is written.

A sweep point whose MCA or MCB current lies outside 50% of its PTAT value,
or whose VREF lies more than 0.1 V from the median of the sweep, is run
again on its own from the node voltages of its converged neighbour, the
colder one first. A point that stays on that state refuses the sizing with
its temperature and VREF, as a second state of the cell.

3 Results
---------

The figures of this section come from the run of ``make build`` on
2026-12-26, whose ngspice runs lie in ``build/brokaw/runs`` and whose report
is ``build/brokaw/sizing.md``. They are DC sweeps of the schematic, not of
an extracted layout. The cold and hot corners of one process differ only in
their temperature, which the sweep covers, so they give the same figures.

The resistors are listed in the following table. The rppd unit measures
2.2 um by 46.31 um (5475 ohm).

=============================  ==================  ====================================================
Resistor                       Sections            Units
=============================  ==================  ====================================================
R2 at zero difference, step 3  4 sweeps            15.88 (86.9 kohm), against 16.15 from step 2 (+1.7%)
R2 realised, step 4            14 fixed, 1/1 odd,  15.875 (86.9 kohm), residual -0.005
                               7/8 trim at code 8
Ra                             8 whole, 3/4 odd    8.75
                               (12 units)
Rb                             48 whole            48
RZ                             7 whole             7
=============================  ==================  ====================================================

VB at 27 C was 1.03608 V, so Ra/Rb was set to 0.18235 (realised 0.18229).
The realised cell gave VREF = 1.2248 V at 27 C at the typical corner,
0.23 mV below the target, so the divider was not set again. The worst corner
at 15.88 units was fs_hot with 39.82 ppm/C, below 80% of the 55 ppm/C band
(44 ppm/C), so R2 was not re-centred.

The realised cell gave the figures of the following table.

===============  ============  =========================
Corner           VREF at 27 C  Box drift, -40 C to 125 C
===============  ============  =========================
tt               1.2248 V      13.89 ppm/C
ss_cold, ss_hot  1.2315 V      21.20 ppm/C
ff_cold, ff_hot  1.2207 V      23.83 ppm/C
sf_cold          1.2378 V      36.05 ppm/C
fs_hot           1.2144 V      40.31 ppm/C
===============  ============  =========================

The predictions of the same run of ``make build`` (Section 10 of its sizing
report, and ``build/brokaw/prediction.json``) are listed in the following
table beside the sign-off run of 2026-12-26 at 13:46 and the schematic runs
of Section 5. The supply current of the corners that are not the worst was
read from the tables of its final sweeps. Every predicted row lay inside
its band, and no knob was moved.

=======================  ===============  ===================  ===================
Row, corner              Predicted        Sign-off, schematic  Sign-off, extracted
=======================  ===============  ===================  ===================
vref_27, tt              1.2248 V         1.2245 V             1.2270 V
vref_27, sf_cold         1.2378 V         1.2376 V             1.2403 V
vref_27, fs_hot          1.2144 V         1.2141 V             1.2164 V
drift, sf_cold           36.05 ppm/C      35.99 ppm/C          40.93 ppm/C
drift, fs_hot            40.31 ppm/C      40.38 ppm/C          36.70 ppm/C
supply_current, tt       13.45 uA         13.44 uA             13.31 uA
supply_current, ss_cold  10.36 uA         10.35 uA             10.25 uA
supply_current, ff_hot   18.33 uA         18.33 uA             18.14 uA
supply_current, fs_hot   15.01 uA         15.00 uA             14.87 uA
hbt_vce, sf_cold         0.898 V          0.898 V              0.899 V
dvbe_error, tt           0.571%           0.555%               0.554%
core_dvbe_error, tt      0.514%           0.528%               0.528%
mc_spread, ff_hot        0.572% (budget)  0.576% (40 samples)  0.656% (40 samples)
=======================  ===============  ===================  ===================

VREF agrees with the sign-off's schematic within 0.3 mV, the drift within
0.07 ppm/C, hbt_vce to 1 mV and the supply current within 0.01 uA. The
sign-off's schematic holds the shorted dummy devices, which the sizing's
sweep leaves out.

The spread budget of the whole cell was worked at 125 C with the sized
figures of that run (G = 7.938, VB = 1.0355 V, MPA at 0.550 V of overdrive
at 27 C). Its terms are listed in the following table. The mirror's gm/I is
taken as 2/Vov = 3.64 /V, while MPA gave 3.36 /V in the same run.

================  =====================
Term              Sigma/mean at 125 C
================  =====================
HBT area, k = 32  0.559%
R2/R1 ratio       0.053%
Load mirror       0.110%
Divider           0.010%
Total             0.572% (limit 0.833%)
================  =====================

4 Layout
--------

``make build`` draws brokaw from the sized description in ``klayout -zz``
with the kit's SG13_dev PCells, and places brokaw_core as it is drawn on its
own. The cell measures 302.05 um by 290.44 um (87,727 um2, the
brokaw.area_um2 figure of the sign-off run of Section 5). The following
picture is made from the GDS by ``make picture``.

.. image:: brokaw_floorplan.png
   :width: 600

The blocks are listed in the following table. The layout code in
``pocogap/layout`` holds one file for each kind of block, and the cell is
assembled in ``assembly.py``.

====================  ============================================  ========================
Block                 Content, left to right                        Size (um)
====================  ============================================  ========================
core                  brokaw_core, HBT array with R1 and the fixed  134.6 x 205.2
                      units of R2
trim                  dummy, the 16 trim and odd units of R2 in     91.0 x 48.5
                      mirror order, dummy, dummy, RZ (7 units),
                      dummy
divider_0, divider_1  dummy, 10 units of Ra among 24 of Rb, dummy,  121.6 x 48.5
                      each row symmetric
nmos_trim             dummy, MT3, MT2, MT1, MT0, dummy              27.0 x 12.1
nmos_cascode          dummy, MNB, MCA, MCB, MCB, MCA, dummy         23.1 x 9.1
nmos_sink             dummy, MN3, MN2, MIN, MER, MEN, MEC, dummy    24.6 x 17.1
nmos_startup          dummy, MSX, MSE, dummy                        10.2 x 5.0
pmos_mirror           dummy, MP4, MPA, MPB, MPB, MPA, MP3, dummy    154.8 x 10.6
pmos_output           dummy, MP2, MPC, MIP, MEA, MEB, dummy         16.8 x 25.6
CC, CCA               cap_cmim, 40.8 um and 20 um square            42.0 x 48.1, 21.2 x 27.3
====================  ============================================  ========================

The mirror and the cascodes are split into two parts of 5 um each and
interdigitated as ABBA, and every MOS row ends in a dummy of its neighbour's
size with all terminals on its rail (VDD for PMOS, VSS for NMOS). Ra and Rb
share two rows with one centroid each. The whole units of Ra take the outer
Ra places and the parallel units of its odd section the inner ones, and
every row is symmetric about its centre. The trim units sit beside the
core's fixed units of R2, at the same height, and the trim order is
symmetric as well. Every resistor row ends in a dummy unit with both ends on
VSS. No HBT is rotated, and no instance carries m or Nx above 1. The
start-up sits in the corner farthest from the HBT array.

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
widths. The longest supply path, about 300 um of track and riser, comes to
roughly 90 ohm from the sheet resistance and drops under 2 mV. The current
density was not compared with the kit's electromigration rules.

5 Sign-off
----------

``signoff run signoff/brokaw.toml`` measures every row on the netlist that
Magic extracts from the GDS with wire resistance and capacitance
(``parasitics = "rc"``), at every locked corner. The whole run of 2026-12-26
at 13:46 (commit 357eeb3) passed lock, rebuilt, lef, lvs, drc, pex, spec
(12 of 12 items) and faults (7 of 7, Section 9), and ended with SIGNOFF
PASS. It took 12.9 minutes of wall time and 70.1 CPU minutes on 8 cores,
5.8 minutes of wall time in spec and 7.0 in the fault copies. No run fell
back to ngspice's transient operating point. brokaw.area_um2 was
87,727 um2.

The following table gives every row after extraction at every corner, beside
the schematic of the same design. The extracted figures come from the whole
run of 2026-12-26 at 13:46, and the schematic figures from ``signoff sim
--schematic`` runs of every bench on 2026-12-26 between 13:59 and 14:04,
with psrr at 14:06 after its AC analysis took its node set from the swept
operating point. Every operating point converged on both netlists. The
spread row holds sigma/mean of 40 samples in percent. A limit is a maximum
unless it is marked least, stretch marks a stretch row, and latch is a row
of the project.

=================  =====  =================  =========  ======  =======  ======  =======  ======  =======  ======
Row                Unit   Limit              Netlist    tt      ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  fs_hot
=================  =====  =================  =========  ======  =======  ======  =======  ======  =======  ======
vref_27            V      1.15 to 1.30       extracted  1.2270  1.2335   1.2335  1.2232   1.2232  1.2403   1.2164
\                                            schematic  1.2245  1.2312   1.2312  1.2205   1.2205  1.2376   1.2141
drift              ppm/C  60                 extracted  13.21   25.31    25.31   19.71    19.71   40.93    36.70
\                                            schematic  13.94   21.13    21.13   23.89    23.89   35.99    40.38
supply_current     uA     25                 extracted  13.31   10.25    14.91   12.49    18.14   12.51    14.87
\                                            schematic  13.44   10.35    15.03   12.63    18.33   12.65    15.00
settling           us     10                 extracted  2.19    4.94     2.25    2.52     1.58    3.39     2.13
\                                            schematic  1.42    5.88     2.21    2.00     1.68    2.69     1.90
phase_margin       deg    45 least           extracted  64.2    69.8     69.0    57.1     56.0    55.0     70.6
\                                            schematic  73.5    78.2     77.5    67.6     66.5    65.7     79.0
mc_spread          %      0.833              extracted  0.487   0.375    -       -        0.656   -        -
\                                            schematic  0.434   0.340    -       -        0.576   -        -
hbt_vce            V      1.5                extracted  0.787   0.894    0.640   0.887    0.626   0.899    0.617
\                                            schematic  0.786   0.893    0.639   0.886    0.625   0.898    0.617
dvbe_error         %      2                  extracted  0.554   -        -       -        -       -        -
\                                            schematic  0.555   -        -       -        -       -        -
ramp_start, 10 us  us     10                 extracted  0.76    1.23     1.06    0.47     1.26    0.47     1.96
\                                            schematic  1.02    1.48     1.57    0.62     0.56    0.57     2.86
ramp_start, 1 ms   us     10                 extracted  0.00    0.00     0.00    0.00     0.00    0.00     0.00
\                                            schematic  0.00    0.00     0.00    0.00     0.00    0.00     0.00
latch              us     10                 extracted  2.17    2.89     3.45    2.22     3.42    2.12     4.37
\                                            schematic  2.86    3.32     4.25    1.82     2.64    1.66     5.15
core_dvbe_error    %      2                  extracted  0.528   -        -       -        -       -        -
\                                            schematic  0.528   -        -       -        -       -        -
psrr_10k           dB     40 least, stretch  extracted  29.0    27.5     27.2    30.9     30.7    30.9     27.3
\                                            schematic  29.2    27.6     27.4    31.1     30.9    31.1     27.4
drift_trimmed      ppm/C  20 stretch         extracted  13.21   14.75    14.75   12.42    12.42   12.63    14.52
\                                            schematic  13.94   15.05    15.05   11.93    11.93   11.64    15.42
shutdown_current   nA     100 stretch        extracted  0.008   0.006    0.308   0.016    0.899   0.007    0.507
\                                            schematic  0.006   0.000    0.315   0.031    1.183   0.005    0.530
line_regulation    mV     3 stretch          extracted  0.002   0.001    0.025   0.001    0.201   0.001    0.044
\                                            schematic  0.001   0.000    0.025   0.000    0.199   0.000    0.043
=================  =====  =================  =========  ======  =======  ======  =======  ======  =======  ======

After extraction every row meets its limit at every corner except the
stretch row psrr_10k, which lies 9 to 13 dB short at every corner
(Section 8).

startup_en also prints the peak of VREF after the EN edge. VREF overshoots
on its way up, most at sf_cold, and settles within the settling row. The
peaks of the same run, in volts and above VREF at the operating point of
the op bench, are listed in the following table.

=============  ======  =======  ======  =======  ======  =======  ======
Figure         tt      ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  fs_hot
=============  ======  =======  ======  =======  ======  =======  ======
Peak of VREF   1.393   1.403    1.300   1.459    1.478   1.544    1.257
Above final    13.6%   13.9%    5.1%    19.2%    20.9%   24.8%    3.6%
=============  ======  =======  ======  =======  ======  =======  ======

The phase margin was taken at sf_cold, where the row reads least, and at tt
by three methods besides the loop bench, on the extracted netlist of the
whole run of 2026-12-26 at 08:02. The study decks lie in ``benches/study/``
and were run on 2026-12-26 between 13:04 and 13:09. Their figures are listed
in the following table.

=========================================================  ===================  ===================
Method                                                     sf_cold              tt
=========================================================  ===================  ===================
Loop bench, Tian probe between VREF and VSENSE (the row)   55.0 deg at 366 kHz  64.2 deg at 288 kHz
Tian probe between the divider tap and the HBT bases       63.3 deg at 329 kHz  68.7 deg at 256 kHz
0.5 uA load step on VREF, second-order fit                 64.6 deg             72.8 deg
Loop bench's probe with MNB's source moved to VREF         65.3 deg at 325 kHz  70.2 deg at 253 kHz
=========================================================  ===================  ===================

The second probe (``loop_b.sp``) moves the divider's wire from net B to a new
port, so that the probe sits between the divider tap and the 288 bases. The
load step (``load_step.sp``) starts from the operating point with 2 pF on
VREF. The ratio r of the overshoot to the first dip gives the damping ratio
zeta = -ln r / sqrt(pi^2 + ln^2 r), and the margin is that of the loop
wn^2 / (s (s + 2 zeta wn)), atan(2 zeta wn / wc) at its crossover wc. At
sf_cold zeta is 0.689 from the first pair of extrema and 0.698 from the
second, and a 0.05 uA step gives 64.4 deg, so the fit holds there. At tt the
two pairs give 0.877 and 0.74, so the second-order fit describes tt poorly.
The loop bench reads lowest because its break also opens MNB's bias path
from VSENSE to VC. With MNB's source on VREF (``loop_vcref.sp``) the same
probe reads within 2 deg of the other methods, so the row's figure is the
conservative one.

CCA holds the phase margin after extraction, which was 40.7 deg at sf_cold
and 43.0 deg at ff_cold without it (first extracted run). QB's collector
carries the collector-substrate junctions of 256 HBTs against 32 on CA, and
CCA moves the pole of QA's collector towards that of QB's. A larger CCA
holds the start-up longer near VREF = 0.7 V at ss_cold, where CA charges
slowly. In single loop and startup_en runs of the extracted netlist the
20 um side (0.6 pF) gave 55.0 deg at sf_cold and 4.95 us of settling at
ss_cold, and a 26 um side 63.6 deg and 12.29 us.

6 Monte Carlo
-------------

``make mc`` runs the mc bench with 500 samples at each of the three corners
of the spread row and prints the report of ``pocogap mc-report``. Its run of
2026-12-25 gave the figures of the following table. It ran on the schematic
before the cell was drawn, with MNB's source on VREF and without CCA. The mc
bench joins VSENSE to VREF and CCA moves no DC figure, so the circuit is the
one described here. The analytic figure is the budget of Section 3 at each
corner's temperature. After extraction the 40 samples of the sign-off give
the spread row of Section 5, and a 500-sample run was not made.

===============  =========  ==========  ============  ===================  =========================
Corner           Mean       Sigma/mean  3 sigma/mean  Analytic sigma/mean  Monte Carlo over analytic
===============  =========  ==========  ============  ===================  =========================
tt (27 C)        1.22468 V  0.462%      1.39%         0.431%               1.072
ss_cold (-40 C)  1.22999 V  0.356%      1.07%         0.335%               1.063
ff_hot (125 C)   1.21907 V  0.624%      1.87%         0.572%               1.091
===============  =========  ==========  ============  ===================  =========================

The mirror term of the budget was held against a Monte Carlo in which only
the hv MOS models carry mismatch (``tests/test_mirror_mc.py``, 40 samples,
seeds 1 to 40, tt at 27 C). The Monte Carlo gave sigma/mean 0.0792% against
0.0772% for the mirror term, with gm/I of MPA taken from the sized
description (3.36 /V).

7 Benches and convergence
-------------------------

Every bench of brokaw except trim holds the trim at code 8, and every bench
runs at every locked corner unless its row names fewer. ngspice's transient
fallback of the operating point is turned off for every bench (``optran 1 1
1 0 10u 0`` in the configuration's ``init``), so a run whose operating point
does not converge by Newton, gmin stepping or source stepping fails.

The benches that read DC figures (op, supply, line, mc, psrr, startup_en)
take the enabled operating point in three steps. A power-up transient with
EN high, every node from zero, runs at 0 C (or 5 C above a corner at 5 C or
colder). Its last point gives a node set of VREF and of the named nets XA,
XB, VC, CA, CB, B, NB, EA, EB, SX, CZ and ENB. Newton starts from that node
set at the power-up's temperature, and a DC temperature sweep in steps of at
most 25 C carries the solution to the corner's temperature, each point
starting from the last. The figures are read at the sweep's last point. A
power-up that ends with VREF outside 1.0 V to 1.5 V is a cell that did not
start, and it gets no sweep, because Newton from its node set failed
outright in the copy without the start-up device. An operating point with
VREF outside 1.15 V to 1.30 V is taken as a dead cell or another state. Both
print the row's failing value.

Newton does not start at the corner itself because the first Newton
iteration of an npn13G2 without bias ends in NaN from 26 C up on hbt_typ and
from 20 C up on hbt_bcs (a lone device with all four terminals on ground
shows it). The 72 dummy HBTs of the array are such devices. At tt and the
hot corners ngspice then went on to gmin stepping, which converged at the
seven corners but failed on 6 of 120 mismatch samples even with 200
iterations per step. Started at 0 C and swept, all 120 samples converged
without gmin stepping (``signoff sim signoff/brokaw.toml mc``, 2026-12-26
at 13:09). The analyses that must solve their own operating point at the
corner (the AC analyses of psrr and loop, and the transients of startup_en
and latch that start from an operating point) still take true gmin
stepping at tt and the hot corners, with up to 200 iterations per step
(``itl2=200``).

The following table gives how each bench's operating points converged in
the whole run of 2026-12-26 at 13:46 on the extracted netlist. N is Newton
without stepping, D is dynamic gmin stepping and T is true gmin stepping.
startup_ramp starts its transients from zero and solves no operating point.

============  ==============================  ==  =======  ======  =======  ======  =======  ======
Bench         Operating point                 tt  ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  fs_hot
============  ==============================  ==  =======  ======  =======  ======  =======  ======
core_dvbe     the core's bias search          D   -        -       -        -       -        -
temp          sweeps from -40 C               N   N        N       N        N       N        N
trim          16 sweeps from -40 C            N   N        N       N        N       N        N
supply        enabled, swept from 0 C         N   N        N       N        N       N        N
op            enabled, swept from 0 C         N   N        N       N        N       N        N
line          five levels, swept from 0 C     N   N        N       N        N       N        N
mc            40 samples, swept from 0 C      N   N        -       -        N       -        -
psrr          of the AC analysis              T   N        T       N        T       N        T
startup_en    disabled, before the edge       D   N        D       N        D       N        D
latch         second state, from .ic          D   N        D       N        D       N        D
loop          of each of three analyses       T   N        T       N        T       N        D
============  ==============================  ==  =======  ======  =======  ======  =======  ======

core_dvbe holds brokaw_core alone with R2's low end on VSS and both
collectors 0.2 V above VB. A bounded loop sets VB, within 0.8 V to 1.3 V,
where the two collector currents are equal, and the bench reads delta-VBE
against the equation that the sizing writes (core_dvbe_error, tt only).

temp sweeps temperature from -40 C to 125 C in 5 C steps and reads the box
drift relative to VREF at 27 C (vref_27, drift). Both of its sweeps start
from the node set of a power-up at -40 C. 27 C ends a sweep of its own from
-40 C in four steps of 16.75 C.

trim sweeps temperature the same way and searches the 16 trim codes for the
least box drift (drift_trimmed), with VREF at 27 C taken between the 25 C
and 30 C points. Every code's sweep starts with Newton at -40 C from the node
set of one power-up at -40 C with code 8. The trim levels are controlled
sources altered between the codes, so the mismatch sample is kept. Each
point above 0 C costs about 0.2 s of CPU in the HBT models' temperature
update against about 15 ms below, which makes up about four fifths of the
bench (single runs of the extracted netlist, 2026-12-26).

supply reads the VDD current with EN high at the operating point
(supply_current) and with EN low (shutdown_current). The last point of a
power-up rang by 2.5% with the time step (13.10 uA to 13.79 uA over the last
20 us of a 60 us power-up on the schematic at tt, single run of 2026-12-26),
while its mean over those 20 us equals the operating point's current. The disabled current is the mean
over the last 100 us of a 1 ms transient with EN low from zero, after the
charge that VDD's step couples onto the inner nodes has leaked away.

op reads the largest VCE of any npn13G2 (hbt_vce) and delta-VBE across R1 in
the closed loop against the sizing's equation (dvbe_error, tt only).

line reads the change of VREF for VDD from 3.0 V to 3.6 V (line_regulation)
at five operating points, each from a power-up at its own supply level, with
EN and TRIM3 at the nominal supply. From the nominal node set the operating
point at 3.45 V failed on the schematic at tt. A regulated VREF moves by
microvolts only, so the row is judged as printed, in mV.

mc reads VREF of one mismatch sample at the corner's temperature, 40 samples
at tt, ss_cold and ff_hot, for mc_spread (sigma/mean) and mc_samples (every
sample inside the VREF window).

psrr reads the rejection at 10 kHz from VDD to VREF with a 2 pF load
(psrr_10k), as the small-signal gain of an AC analysis at the operating
point.

startup_en reads the time from the EN edge to VREF within 1% of its final
value with a 2 pF load (settling), and the peak of VREF after the edge
(vref_peak, printed only). The final value is VREF at the enabled operating
point. The cell starts from its long-off state, a Newton operating point
with EN low started from the node set of a 20 us transient with EN low. CA
and CB are held only by off devices. At the end of that transient they still
sit at 303 mV and 405 mV at ss_cold, against 0.069 mV and 0.009 mV in the
long-off state (extracted netlist, single run of 2026-12-26 at 13:14), so a
settling time taken after a fixed time with EN low depends on that time. A
cell that ignores EN has started by the end of that transient, so its
operating point is the enabled one. A cell that does not settle inside the
40 us window after the edge is printed as the window length. A disabled
operating point that does not converge ends the run with an ngspice error,
which voids the run where the bench ought to print the window (a listed
miss of the bench's tests).

startup_ramp ramps VDD from 0 V over 10 us and over 1 ms with EN and TRIM3
tied to VDD and reads the time from the end of the ramp to VREF within 1% of
its final value (ramp_start). The final value comes from a power-up at full
VDD with steps of up to 500 ns, which gave final values within 2 uV of
50 ns steps at every corner. The 10 us ramp takes time steps of 50 ns and
the 1 ms ramp of up to 200 ns (tramp/5000), because 50 ns steps ran past the
bench's 5 minutes at ff_cold (CI run of 2026-12-26). On that run's extracted
netlist the 200 ns steps gave 0 us at all seven corners, as the 50 ns steps
had.

latch starts the cell from its second state (Section 1) with EN high and a
2 pF load. VREF and VC are held at VDD and XA, XB, CA and CB at half of VDD
through the operating point and then let go, and the bench reads the return
of VREF to within 1% of its final value (latch). A cell that stays in the
state is printed as the run length of 40 us.

loop breaks the loop with a Tian probe between VREF and VSENSE, closed at
DC, and reads the phase margin with a 2 pF load (phase_margin). Its AC
analyses linearise the cell and each solves its own Newton operating point,
so it carries a fixed node set of VREF, B, XA, XB and VC and a shunt of
1e11 ohm on every node. With 1e12 ohm the operating point on the extracted netlist ended in
NaN at an HBT's thermal node at ff_hot and fs_hot. 1e11 ohm converged at all
seven corners and moved the margin at tt from 64.06 deg to 64.11 deg (single
loop runs of the extracted netlist). A negative loop gain at DC prints 0 deg
(Section 8).

The extracted netlist holds about 3,600 wire resistors and 2,400 capacitors,
and every bench runs with the KLU solver (``options = "klu"``). KLU took
19 s for the startup_en run at tt and 17 s for the loop run at ff_hot,
against 76 s and 490 s with ngspice's default sparse solver. Every bench was
compared once at tt with both solvers on the same extracted netlist, in its
form of 2026-12-25 (before the operating points of this section), as listed
in the following table.

============  ==============================================  ==============  ==============  =================================
Bench         Figure                                          KLU             Default solver  Difference
============  ==============================================  ==============  ==============  =================================
core_dvbe     core_dvbe_error                                 0.5277273 %     0.527728 %      0.00013%
temp          vref_27                                         1.22724 V       1.227239 V      3.3e-05%
temp          drift                                           13.21218 ppm/C  13.21286 ppm/C  0.0051%
supply        supply_current                                  13.41696 uA     13.41698 uA     0.00016%
supply        shutdown_current                                0.003464157 nA  0.003448126 nA  0.46%
startup_en    settling                                        2.190805 us     2.190805 us     7.3e-08%
startup_ramp  ramp_start (tramp=10u)                          0.76 us         0.76 us         none
startup_ramp  ramp_start (tramp=1m)                           0 us            0 us            none
op            hbt_vce                                         0.7873532 V     0.787354 V      9.5e-05%
op            dvbe_error                                      0.5553032 %     0.5553022 %     0.00017%
psrr          psrr_10k                                        29.00175 dB     29.00503 dB     0.011%
trim          drift_trimmed                                   13.2122 ppm/C   13.21289 ppm/C  0.0052%
line          line_regulation                                 0.003 mV        0.002 mV        0.001 mV, the figure's print step
mc            mc_samples (sample 1)                           1.235772 V      1.235772 V      none
mc            mc_samples (sample 2)                           1.219835 V      1.219835 V      none
mc            mc_samples (sample 3)                           1.221887 V      1.221887 V      none
mc            mc_samples (sample 4)                           1.231788 V      1.231788 V      none
loop          phase_margin (ff_hot, first extracted netlist)  42.06024 deg    42.06229 deg    0.0049%
============  ==============================================  ==============  ==============  =================================

Every ngspice run of the sign-off is held to one thread (``set
num_threads=1``), because two threads doubled the CPU time without
shortening a run. startup_ramp at tt took 21.1 s of wall time and 40.9 s of
CPU with two threads and 21.4 s and 21.3 s with one (2026-12-26).

8 Caveats
---------

At k = 32 each QB instance carries about 10 nA and each QA instance about
78 nA, which puts VBE of QB between 0.37 V and 0.66 V over temperature,
mostly below the model's stated range of 0.65 V to 0.96 V ("brokaw_core:
matched HBT and resistor core", Section 4). The branch current is the knob
that would move the devices back into the range.

The extracted netlist that the sign-off simulates comes from Magic, which
gives the wires to an npn13G2 no resistance. The wire resistance of the
core's emitter and ground wiring is therefore not in the extracted figures.
Its check against a hand calculation belongs to the KLayout RC extraction,
which is not built yet.

The loop bench breaks the loop between VREF and VSENSE and takes a negative
loop gain at DC for positive feedback, printing 0 deg. That reading holds
only while the sense side of the break has a positive DC resistance. MNB's
current into VSENSE rises with VSENSE (through the divider, the core and
MP4), against the divider's fixed 4 uA. On the project's cell the sense side
reads +2.0 Mohm at tt on the schematic (MNB 2.7 uA/V). On the family case
current_4u, sized at 3.51 uA, it reads about -1.5 Mohm (MNB 3.9 uA/V), its
current-injection ratio turns negative at DC (-5.7e4 at tt after
extraction), and the bench prints 0 deg at every corner while that cell
settles in 1.8 us to 4.0 us (datasheet "brokaw: family of specifications").
A cell sized at a higher branch current than the project's therefore needs a
phase-margin figure from a second method. The probe between the divider tap
and the bases (Section 5) is such a method, but it is a study deck, not a
bench of the sign-off.

VREF at tt has its minimum at 100 C and rises by 2.68 mV to 125 C, 1.32 mV
of it between 120 C and 125 C. The cause is the collector-substrate leakage
of the core's HBTs. QB's 256 devices leak 22.0 nA at 125 C (86 pA each)
against 2.75 nA for QA's 32, and the difference flows through the core's
resistors. In a copy of the extracted netlist that feeds each collector its
own substrate current back from VDD, VREF moves by 0.229 mV per nA of that
difference at every temperature from 100 C to 125 C, and the rise is gone:
VREF falls by 0.24 mV to 0.26 mV per 5 C from 100 C to 125 C. The box drift
then reads 19.15 ppm/C instead of 13.22 ppm/C, because R2 was centred by the
sizing with the leakage in the models. CCA balances the capacitance of QB's
extra collector junctions but not their leakage. The bulk currents of the
MOS devices are at most 113 pA at 125 C. These figures come from
``benches/study/temp_leak.sp`` on the extracted netlist of the whole run of
2026-12-26 at 08:02, at tt, run on 2026-12-26 between 13:04 and 13:09. A
solver gmin of 1e-12 S puts 1.2 pA across each of those junctions and
raises VREF by about 60 uV at every temperature in every sign-off run.

The corner crossings study is not done. Two crossings are known to fail on
the extracted cell, both with VSENSE joined to VREF, 2 pF on VREF and the
trim at code 8. At fs MOS with bcs resistors and capacitors, 125 C and
3.0 V, the cell stays in its second state with VREF near VDD after a supply
ramp and does not start, because there the clamp MPC does not pull VC down
against MP4's current (Section 1). The clamp width was found at 3.3 V, and
the latch and start-up benches run at 3.3 V, so no bench of the sign-off
reaches this crossing. At ss, -40 C and 3.0 V, VREF settles after EN later
than the settling row's 10 us. The start-up holds VREF on a low plateau
before the loop takes over. The same plateau makes ss_cold the
slowest locked corner at 3.3 V, and startup_en runs only at 3.3 V. The
pending list names both crossings as failing.

The supply rejection at 10 kHz, a stretch row, lies 9 to 13 dB short of its
40 dB at every corner (Section 5). With one dominant pole and a unity-gain
frequency of 235 kHz to 368 kHz, the loop gain at 10 kHz is only about 27 dB
to 31 dB, which is close to the measured rejection. The Miller capacitor,
which ties XB to VREF rather than to VDD, is the usual cause of such a limit
in a two-stage loop, but that was not separated by simulation.

9 Planted faults
----------------

The specification names three faults that the sign-off must catch, the
review of Release 3 added a fourth (finding 15, "Design review of the plan",
Section 1), and the second-state repair added clamp_removed, which must fail
the project's latch row (finding 26). Each is a patch under
``tests/faults/`` that the sign-off applies to a copy of the project,
rebuilds with ``make build`` and measures after extraction at every locked
corner, as a [[fault]] entry of the sign-off configuration. Each patch
changes the sized description, so that the schematic and the layout of the
copy change together. The two faults of the core, plain_equation and
core_half_qb, are described in the datasheet "brokaw_core: matched HBT and
resistor core", Section 5. The patches of this cell are listed in the
following table.

===============  ====================================================  =============
Fault            Patch                                                 Must fail
===============  ====================================================  =============
r2_unit_short    The core is drawn with one R2 unit fewer than the     spec:drift
                 sizing chose, so R2 at code 8 drops from 15.875 to
                 14.875 units.
emitter_ratio_1  The core is drawn as a 1:1 pair, QB with 32           spec:vref_27
                 instances (k) in place of 256 (8k), while R1, R2 and
                 the divider keep their sizes.
startup_removed  The start-up device MSX is left out with its wiring.  spec:settling
                 Its series switch MSE stays, its source node SX then
                 joined to nothing else.
en_ignored       The gates of MEA and MEB (and MSE) are tied to VDD    spec:settling
                 and those of MER, MEN and MEC to VSS, their enabled
                 levels. The EN inverter stays.
clamp_removed    The clamp MPC is left out of the written description  spec:latch
                 and of its MOS row, with its wiring, after the
                 sizing has run its own checks with it, so the copy
                 builds.
===============  ====================================================  =============

``tests/test_faults.py`` applies each patch to a copy of the package and
compares the description that the copy writes for a fixed design point with
the project's own. R2 at code 8 drops by exactly one unit and nothing else
moves, QB holds exactly k instances with R1, R2 and the divider unchanged,
only MSX leaves the devices and its MOS row, only the gate nets of the six
EN switches change, and only MPC leaves the devices and its MOS row. After
the sign-off, ``make fault-report`` reads the run's report.json and fails
when any [[fault]] entry has no item there or an item that was not judged
(an error or a void run).

The whole run of 2026-12-26 at 13:46 caught all five, each with a number at
every corner where it failed, as listed in the following table. No fault
gave a void run, and the run judged all seven faults caught.

==========================================  =====  =======  ======  =======  ======  =======  ======
Fault, row (unit, limit)                    tt     ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  fs_hot
==========================================  =====  =======  ======  =======  ======  =======  ======
r2_unit_short, drift (ppm/C, 60)            97.3   77.2     77.2    109.5    109.5   59.4     127.8
emitter_ratio_1, vref_27 (V, 1.15 to 1.30)  0.722  0.691    0.691   0.757    0.757   0.718    0.729
startup_removed, settling (us, 10)          40     40       40      40       40      40       40
en_ignored, settling (us, 10)               40     40       40      40       40      40       40
clamp_removed, latch (us, 10)               40     40       40      40       40      40       40
==========================================  =====  =======  ======  =======  ======  =======  ======

r2_unit_short misses the drift row at six corners and passes it at sf_cold
by 0.6 ppm/C, and one corner is enough for a catch. Its VREF at 27 C fell
from 1.2270 V to 1.1944 V at tt. By hand, one unit less lowers G = 2 R2/R1
by 0.5, so VB falls by 0.5 dVBE = 27.4 mV (dVBE 54.75 mV at 27 C) and VREF
by that times (Ra + Rb)/Rb = 56.75/48, 32.4 mV, against 32.6 mV in the run.
The slope of VB falls by 0.5 dVBE/T = 91 uV/K, which is 108 uV/K or 90 ppm/C
of VREF. The box drift of a straight line equals its slope, so with the
curvature of the clean cell (13.2 ppm/C) this accounts for the 97.3 ppm/C at
tt.

With a 1:1 pair there is no delta-VBE across R1, so the loop finds no PTAT
term and VREF stayed between 0.691 V and 0.757 V. Without MSX the power-up
that gives the node set ends with VREF outside the 1.0 V to 1.5 V gate
(Section 7), so startup_en takes no operating point and prints its window
length. With EN ignored the short transient with EN low ends in the enabled
state, the operating point before the edge is the enabled one, and VREF at
the edge lies above 5% of its final value, so the bench prints its window
length as well. Both copies printed the window at all seven corners in
single runs of startup_en on their extracted netlists (2026-12-26 at 13:42),
en_ignored at sf_cold included, where an earlier Newton form of the bench
had failed.
Without MPC the cell stayed in its second state from the latch bench's start
at every corner, VREF ending near VDD outside the 1.15 V to 1.30 V window,
so the latch bench printed its run length of 40 us.

Each KLayout run of the build has its own temporary folder inside its build
folder. The kit's PCell library writes a preprocessed copy of each module to
the temporary folder under a fixed name and deletes it after loading, so
fault copies built at once with a shared folder fail their builds.

10 Own layout checks
--------------------

Extraction and LVS drop shorted dummies, and the kit's sign-off deck does
not report LU.b as a distance, so three checks of the project's own read the
GDS that the build has just written. ``make gds-checks`` runs each of them
on brokaw_core and on brokaw after the build and before the sign-off
(``python3 -m pocogap gds-check layout|lu_b|wide_metal``). Each prints its
figures and fails on a violation, a missing GDS or cell, a layer or a
description it cannot read. The checks are listed in the following table.

==========  ========================================================================
Check       What it confirms
==========  ========================================================================
layout      The HBT array holds every site of the description, its dummy ring is
            complete with C, B and E of every dummy on VSS, every rppd row and every
            MOS row ends in a dummy on its rail at both ends, and one closed ptap
            ring, contacted on all four sides and on VSS, encloses every device.
            Nets come from a flat extraction of the tap, poly, contact and metal
            layers, named by the labels of the checked cell.
lu_b        The largest Euclidean distance from any point of N+ Activ in the p-well
            to a pSD tie, against 20 um. The layers are derived as in the kit's
            latch-up deck, which also counts the collector Activ of an npn13G2 as N+
            and its Activ ring as a tie. The kit deck grows the ties in octagon
            steps and flags whole polygons. This check measures every point, so it
            is the stricter reading.
wide_metal  The smallest spacing beside a line wider than the rule's width over a
            parallel run above the rule's length: Metal1 0.22 um (0.3 um, 1 um),
            Metal2 to Metal5 0.24 um (0.39 um, 1 um), Metal1 to Metal5 0.6 um (10
            um, 10 um), TopMetal2 5 um (5 um, 50 um). The layer is measured against
            its wide part without shielding, so two wide lines facing each other and
            a notch between wide arms of one polygon count. The kit deck's shielded
            form of the same lines misses both.
==========  ========================================================================

Run by ``make gds-checks`` on the build of 2026-12-25, with the checks as
committed beside this section, both cells passed every check, with the
figures of the following table.

==========================================================  =================================  =================================
Figure                                                      brokaw_core                        brokaw
==========================================================  =================================  =================================
HBT sites and dummies on VSS                                360 of 360, 72 of 72               360 of 360, 72 of 72
rppd row ends with dummies                                  2 of 2                             8 of 8
MOS row ends with dummies                                   none in the cell                   12 of 12
Guard ring                                                  closed, 380 of 380 devices inside  closed, 521 of 521 devices inside
Farthest N+ Activ from a tie (limit 20 um)                  2.100 um                           7.155 um
Smallest Metal1 spacing beside a wide line (limit 0.22 um)  none within 2.22 um                0.400 um
Smallest Metal4 spacing beside a wide line (limit 0.24 um)  0.400 um                           0.400 um
Smallest Metal5 spacing beside a wide line (limit 0.24 um)  no Metal5                          0.510 um
==========================================================  =================================  =================================

The LU.b figure of brokaw lies in the N+ area of an n row, whose tie ring
has a hole 14.31 um high, so the farthest points lie on the row's middle
line, 7.155 um from the ring by hand as well. Each check has pytest cases on
small test layouts written by a script in ``tests/cases/gds/``: cases just
inside and just past every limit and count on the 5 nm grid, two violations
in both orders, the broken rings and rows, unreadable inputs, and one layout
per distance check whose figure was worked out by hand.

The layout check counts a ring as closed when its ptap is connected at all,
since width is left to DRC, and it checks the dummies at the ends of each
row, not the two dummy units inside the trim row. Its flat net extraction
works around a fault of KLayout 0.30.12, which joined pins that sat inside
the holes of a large merged Metal1 polygon to that polygon's net, so the
polygons are given to it unsplit.
