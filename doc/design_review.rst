Design review of the plan
=========================

1 Findings
----------

The design review of the plan found faults 1 to 13 below before the first
cell was built, the review of Release 3 found fault 15 later, and the
review of the two repairs after the reference's sign-off found faults 22 to
26. Each was fixed in the plan without easing a limit. The
findings, their failing cases, the fixes and the tests or runs that cover
them in this project are listed in the following table. A row whose covering test belongs to a later issue says
so, because the part it guards is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The spread budget was worked at 27 C with G = 6, but the row is judged
       at 125 C (ff_hot), where n VT is 1.35 times larger and G is near 7.9.
       At k = 16 a 40-sample draw then fails often.
     - blocker
     - Budget at the hottest corner with the G of step 2, k chosen from it
       (k = 32 expected).
     - ``tests/test_mismatch_mc.py`` (analytic sigma against a 40-sample
       Monte Carlo at 27 C and 125 C, within 25%). The mc_spread row needs
       the full cell (later issue, listed in signoff/pending).
   * - 2
     - A mirror ratio error moves VB by about 18 n VT e, not (1 + G) n VT e,
       so a mirror sized to the old factor adds 0.24% at 125 C.
     - serious
     - Mirror error at or below 0.17%, about 0.6 V overdrive and 170 um2 per
       device.
     - ``tests/test_mirror_mc.py`` (the mirror term of the budget against a
       40-sample Monte Carlo with mismatch on the hv MOS models only, within
       25%) and the mc_spread row on the schematic at tt, ss_cold and
       ff_hot.
   * - 3
     - A unity-gain frequency near 1 MHz leaves 13 to 30 degrees of phase
       margin once the mirror doublet, the divider line and the output pole
       are counted.
     - blocker
     - Unity-gain frequency near 300 kHz, Cc about 2.5 pF with a nulling
       resistor, second stage at 6 uA or more.
     - The Tian probe's test on a two-pole loop of known margin
       (``tests/test_benches.py``) and the phase_margin row on the schematic
       at every corner (52.2 deg to 65.3 deg, unity-gain frequency 235 kHz to
       368 kHz).
   * - 4
     - Settling referred to VREF's own final value reads about zero for a
       dead cell, and a slow ramp gives a negative or void figure.
     - serious
     - Fixed 40 us windows, the window length printed when the final value
       leaves 1.15 V to 1.30 V, failing crossings in may_fail.
     - The settling and ramp_start rows after extraction, the tests of the
       settling measure (``tests/test_benches.py``), and the startup_removed
       fault, which the settling row catches with the window length at
       every corner (datasheet "brokaw: complete Brokaw reference",
       Section 9).
   * - 5
     - A core bench with forced collector currents reads I R1, with R1 made
       from the same equation, so the 2% proof cannot fail.
     - serious
     - Collectors held at VB + 0.2 V and a bounded loop balancing the
       currents. The plain kT/q ln 8 form must miss by about 2.4%.
     - ``benches/core_dvbe.sp`` (core_dvbe_error row after extraction), the
       plain_equation fault, which that row must catch, the core_half_qb
       fault, which the sizing's own step 1 must stop, and
       ``tests/test_proof.py``, whose plain-form case is a listed miss. The
       dvbe_error row of the full cell is a later issue.
   * - 6
     - The tool's own ngspice runs can fail quietly: an unbounded loop found
       the zero-current state, ngspice exited 0 after a failed measure, and a
       Monte Carlo seed ran for over 9 minutes on a transient operating point.
     - serious
     - Bounded ideal loops, the output scanned for error lines, every DC
       point checked, iteration limits by count, a hung run fails.
     - ``tests/test_ngspice_guard.py`` plants each of the three failures.
   * - 7
     - With many R2 units one short unit barely moves the drift, and a trim
       of whole units needs over 100 units.
     - serious
     - R2 at most 16 units of R1's unit, trim LSB from parallel units.
     - The 16-unit bound is enforced by the sizing (``tests/test_sizing.py``).
       The r2_unit_short fault, which the drift row catches after
       extraction, and ``tests/test_faults.py``, which checks that R2 at
       code 8 drops by exactly one unit under its patch and that no other
       value of the description moves.
   * - 8
     - The project's own checks and comparisons ran before anything was
       built, and no row was measured after RC extraction.
     - serious
     - ``make test`` in a fixed order: pytest, build, own checks, sign-off,
       comparisons, pending list.
     - The CI log order of ``make test`` (pytest, build, own layout checks,
       sign-off, fault report, pending list). The comparisons and the RC
       extraction are later issues (listed in signoff/pending).
   * - 9
     - A LEF written from the pin shapes alone leaves inner metal under no
       PIN or OBS.
     - minor
     - An OBS on every metal layer over all other metal.
     - The lef item of the sign-off run for brokaw_core, and
       ``tests/test_layout.py``.
   * - 10
     - A divider gain fixed in advance puts VREF near a window edge when the
       zero-drift VB moves.
     - minor
     - Ra/Rb from the zero-drift VB that step 3 measures.
     - Sizing step 6 (``pocogap/reference.py``) and the vref_27 row on the
       schematic at every corner.
   * - 11
     - At k = 32 each QB instance runs near 10 nA, below the model's stated
       VBE range.
     - minor
     - Stated as a caveat.
     - The caveat in the brokaw_core datasheet, Section 4, and in the brokaw
       datasheet.
   * - 12
     - Base current through the divider's Thevenin resistance grows about
       threefold from 27 C to 125 C and adds drift that an ideal-VB deck
       does not show.
     - minor
     - Drift always simulated with the real divider at 4 uA.
     - The drift row on the schematic at every corner, and sizing step 3,
       which sweeps the whole cell with its divider.
   * - 13
     - At 5.5 uA per branch the supply current would reach about 23.5 uA at
       ff_hot.
     - minor
     - Branch current fixed at 2.5 uA in the design choices.
     - The design choice is read by ``tests/test_spec.py``, and the
       supply_current row is measured on the schematic at every corner.
   * - 15
     - A bench that measures settling from the EN edge reads 0 us when EN
       does nothing. With the gate of every EN switch tied to its enabled
       level, VREF is settled at the edge, startup_en clamps to 0 us and
       passes the 10 us row; only the stretch row of the shutdown current
       shows it. (Found by the review of Release 3, after the others.)
     - serious
     - startup_en prints its window length (40 us) where VREF lies above 5%
       of its final value at the edge. The planted fault en_ignored must
       fail spec:settling.
     - ``benches/startup_en.sp``; the en_ignored fault, which the settling
       row catches with 40 us at every corner after extraction (datasheet
       "brokaw: complete Brokaw reference", Section 9); the tests of the
       settling measure on a stand-in that is settled at the edge and that
       starts at 4.9% and 5.1% of its final value (``tests/test_benches.py``),
       and ``tests/test_faults.py``, which checks that the patch changes only
       the gate nets of the EN switches.
   * - 22
     - The CPU budget cannot hold the third release and the KLayout netlist.
       At 4 ms to 12.6 ms per 10 ps step, the sens bench at 7 corners and
       its fault copy cost 37 to 118 CPU minutes against a receiver share of
       35, and a netlist ten times larger costs about 3 times per step on
       every brokaw bench. The one-core parts and the rest on two cores fill
       the hour before any install.
     - blocker
     - The budget of each part is kept and printed by CI, pytest runs on
       every core the process may use, and the KLayout netlist is named for
       a row only after its time per step is measured.
     - Not built yet. The CPU minutes per part in the CI log belong to the
       bench repair (issue 23), the per-step figures to the KLayout RC
       issue.
   * - 23
     - A long-off state taken from a Newton operating point with EN low
       brings back a void run. On the en_ignored copy at sf_cold that
       operating point is the enabled cell, so the fault would be judged no
       catch. A disabled transient long enough for CA and CB to settle needs
       about 1.1 ms, 57,000 steps against 3,000.
     - serious
     - The EN-low operating point starts from a node set, and a disabled
       point that does not converge is judged as no start with the window
       length printed, never as a void run.
     - Not built yet. en_ignored at sf_cold is the test named by the bench
       repair (issue 23).
   * - 24
     - The trim code as a sizing knob for drift predicts at a code that the
       sign-off never reads. A zero-drift R2 of 16.0 units is met exactly at
       code 7, while every untrimmed bench reads code 8, 1/8 unit short,
       which adds about 10 ppm/C.
     - serious
     - The sizing predicts every row at code 8 and moves only R2's
       realisation among the values that code 8 gives (whole units, an odd
       section and the trim sections' 0.875 unit). The trim code is no
       knob.
     - The predicted rows of the sizing report (Section 10 of the sizing
       report, written by ``python3 -m pocogap size``), which state the
       realised R2 at code 8, ``tests/test_reference.py`` (the choices of
       R2 near its target, all at code 8) and ``tests/test_sizing.py`` (the
       report names R2 of 15.8750 units at trim code 8).
   * - 25
     - Predictions held to the bare limit accept cells that fail after
       extraction. The spread budget at ff_hot is 0.572% where the sign-off
       read 0.656%, and extraction moved sf_cold's drift from 36.05 to
       41.00 ppm/C. A table of 1.9% 3-sigma or 40 ppm/C would be accepted
       and then fail.
     - serious
     - Every prediction is held to a guard band written once with its
       reason: spread at 0.70/0.833 of its limit, with the budget's target
       derived from the limit, and drift at the limit less 5 ppm/C, the
       largest shift from schematic to extraction of the last sign-off.
     - ``tests/test_prediction.py`` (a figure just inside and just past each
       band, the worst of two corners in both orders) and the family of
       specifications in the datasheet "brokaw: family of specifications".
       The case current_4u (sized at 3.51 uA) was built and signed off
       whole on 2026-12-26 as a variant of the sign-off configuration. Where
       the sign-off gave figures they lay inside the limits: supply current
       23.62 uA against 23.95 uA predicted, spread 0.656% against 0.560%,
       hbt_vce 0.904 V against 0.903 V. vref_27 and drift have no figure,
       because the temp bench's operating point failed at sf_cold, and
       phase_margin reads 0 deg at every corner from the loop bench's rule;
       both are listed in the pending list (family:current_4u).
   * - 26
     - The latch row cannot be shown able to fail. The only cell that
       latches is one without the clamp, and the sizing's own second-state
       check refuses such a cell, so a fault copy without MPC writes no
       netlist and the sign-off has nothing to judge.
     - serious
     - A planted fault clamp_removed takes MPC out of the description after
       the sizing's checks, as r2_unit_short and emitter_ratio_1 act on the
       description, so the latch row fails it with a number.
     - ``benches/latch.sp`` and the project's latch row of the sign-off
       configuration; the clamp_removed fault, which the latch row caught
       with 40 us at every corner after extraction in the whole run of
       2026-12-26 at 08:02 (datasheet "brokaw: complete Brokaw reference",
       Section 9); ``tests/test_faults.py``, which checks that the patch
       takes out MPC and its row place and nothing else; the tests of the
       latch measure in ``tests/test_benches.py`` (a return from VDD, one
       that stays high, one just inside and one just past the window). The
       sizing's second-state check stays the sizing's own guard
       (``tests/test_reference.py``).

2 Cases of the second review
----------------------------

A second review of the plan gave two cases, found by reading and not by
simulation. Both held for the plan as written. Each rule is stated here in
the plan's terms, and the table gives what is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - No.
     - Case
     - Rule for the part when it is built
     - Status
   * - 1
     - The KLayout RC netlist replaces the sign-off extraction once it
       matches the schematic and holds half of the capacitance, but nothing
       checks its wire resistance. A factor of 2 on the 400 ohm of QB's
       emitter wiring moves R1 by 0.9% and hides about 13 ppm/C of drift.
     - Before the KLayout RC netlist is named as the extracted netlist, its
       point-to-point resistance of the QB emitter, VB and VSS wiring must
       agree with a hand calculation within 20%, and its capacitance per net
       with the sign-off extraction within 20%. Both are conditions of the
       swap.
     - not built yet, listed as unbuilt:extraction:rc_wire_resistance
   * - 2
     - The start-up benches take VREF at 40 us as the final value. A tail
       with a 100 us time constant ends the window at 1.207 V, inside the
       1.15 V to 1.30 V check, so a 79 us settling reads under 8 us.
     - The final value comes from an enabled operating point of the same
       netlist, corner and VDD. The 1% band is measured around it, and the
       bench prints the window length (40 us) when VREF ends the window
       outside that band. The 1.15 V to 1.30 V check is kept.
     - built: both start-up benches take the final value from a power-up of
       the same netlist, corner and VDD with the cell enabled, because a
       Newton operating point fell back to a transient one at some corners
