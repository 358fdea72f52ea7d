brokaw: family of specifications
================================

1 Family
--------

The family holds copies of the locked specification of brokaw and of its design
choices, each changed in a few limits or design choices, with the outcome that
the sizing must give for it. A sized case matches when every row that the sizing
judges is predicted inside its guard band, and a refused case matches when the
refusal names the expected row. A case that misses stands in the pending list.
The cases are sized only, except those whose section holds a sign-off table:
such a case was also drawn, extracted and signed off whole, and a row that its
sign-off missed makes the case miss.

This document was written by ``pocogap family-report`` on 2026-12-26 (UTC) from
the record that ``python3 -m pocogap size`` left for each case (``make family``
runs both), and the figures are the sizing's own predictions from the run folder
named in each section. Rows judged by the sign-off (transient, loop and Monte
Carlo rows) and stretch rows are not predicted.

The outcome of each case is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 12 48

   * - Case
     - Expected
     - Outcome
     - Verdict
   * - current_1u5
     - sized
     - sized
     - matches
   * - current_4u
     - sized
     - sized
     - misses, listed in the pending list (whole sign-off of 2026-12-26 (views/family/current_4u/signoff.txt): the temp bench's operating point at sf_cold failed after gmin and source stepping and the transient fallback, so vref_27 and drift have no figure (the other six corners read 1.2181 V to 1.2354 V and 10.5 to 31.6 ppm/C); phase_margin reads 0 deg at every corner because the loop bench's current-injection ratio is negative at DC (-5.7e4 at tt, against +2.0e5 for the voltage injection) and the bench takes a negative DC loop gain for positive feedback, while the cell settles in 1.8 us to 4.0 us at every corner; the sense side of the break has a negative DC resistance (about -1.5 Mohm at tt on the schematic, +2.0 Mohm on the project's cell), as MNB's current into VSENSE rises by 3.9 uA/V with VSENSE (2.7 uA/V on the project's cell) against a divider current of 4 uA; ramp_start at tt with the 10 us ramp ran past the bench's minutes (a 15 us power-up of its deck took 48 s of CPU for 651 steps); so r2_unit_short and emitter_ratio_1 cannot catch their rows on this cell)
   * - current_5u
     - sized
     - refused
     - misses, listed in the pending list (the sizing stopped at step 3: ngspice at ff_cold ran past the 300 s backstop, its temperature sweep stalled between 15 C and 20 C, and an operating point at ff and 27 C from the same seed had not converged after 120 s of true gmin stepping with the 2 um clamp as well, so this is a convergence fault and not a second state)
   * - ratio16
     - sized
     - sized
     - matches
   * - ratio4
     - sized
     - sized
     - matches
   * - spread_infeasible
     - refused (mc_spread)
     - refused
     - matches
   * - supply_infeasible
     - refused (supply_current)
     - refused
     - matches
   * - tight
     - sized
     - sized
     - matches

2 current_1u5
-------------

At 1.5 uA per branch the VBE slope is steeper, G rises to about 8.3 and R2 needs about 16.6 units of R1's 4, so the case allows R2 up to 20 units. The case was sized from ``tests/cases/specs/current_1u5/limits.toml`` and ``tests/cases/specs/current_1u5/design.toml``, with its runs in ``build/family/current_1u5/runs``. It was expected sized and was sized, so it matches.

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - 32
   * - Emitter ratio
     - 8
   * - Branch current
     - 1.5 uA
   * - R1
     - 4 units
   * - R2
     - 16.38 units (15 + 1/2 + 0.875 trim)
   * - Ra / Rb
     - 4.75 / 26 units
   * - Divider ratio Ra/Rb
     - 0.1827

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5142
     - tt
     - 1.49
     - yes
   * - vref_27 (V)
     - sizing
     - 1.15 to 1.3
     - 1.153 to 1.297
     - 1.238
     - sf_cold
     - 0.062
     - yes
   * - drift (ppm/C)
     - sizing
     - max 60
     - max 55
     - 45.38
     - sf_cold
     - 14.6
     - yes
   * - supply_current (uA)
     - sizing
     - max 25
     - max 24.4
     - 13.23
     - ff_hot
     - 11.8
     - yes
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.8333
     - max 0.69997
     - 0.595
     - ff_hot
     - 0.238
     - yes
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - 0.8886
     - sf_cold
     - 0.611
     - yes
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5701
     - tt
     - 1.43
     - yes
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved no knob.

3 current_4u
------------

A cell started at 4 uA per branch is sized, and the sizing may lower the current to 2.5 uA. The case was sized from ``tests/cases/specs/current_4u/limits.toml`` and ``tests/cases/specs/current_4u/design.toml``, with its runs in ``build/family/current_4u/runs``. It was expected sized and was sized, so it misses, listed in the pending list (whole sign-off of 2026-12-26 (views/family/current_4u/signoff.txt): the temp bench's operating point at sf_cold failed after gmin and source stepping and the transient fallback, so vref_27 and drift have no figure (the other six corners read 1.2181 V to 1.2354 V and 10.5 to 31.6 ppm/C); phase_margin reads 0 deg at every corner because the loop bench's current-injection ratio is negative at DC (-5.7e4 at tt, against +2.0e5 for the voltage injection) and the bench takes a negative DC loop gain for positive feedback, while the cell settles in 1.8 us to 4.0 us at every corner; the sense side of the break has a negative DC resistance (about -1.5 Mohm at tt on the schematic, +2.0 Mohm on the project's cell), as MNB's current into VSENSE rises by 3.9 uA/V with VSENSE (2.7 uA/V on the project's cell) against a divider current of 4 uA; ramp_start at tt with the 10 us ramp ran past the bench's minutes (a 15 us power-up of its deck took 48 s of CPU for 651 steps); so r2_unit_short and emitter_ratio_1 cannot catch their rows on this cell).

Miss: the sign-off ended with SIGNOFF FAIL brokaw-current_4u (not signed off): 6 passed; failed: spec, faults; not applicable: goals.

Miss: vref_27 has no figure from the sign-off.

Miss: drift has no figure from the sign-off.

Miss: phase_margin 0 deg at tt after extraction, past its limit min 45 deg.

Miss: ramp_start has no figure from the sign-off.

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - 32
   * - Emitter ratio
     - 8
   * - Branch current
     - 3.51 uA
   * - R1
     - 4 units
   * - R2
     - 15.62 units (14 + 3/4 + 0.875 trim)
   * - Ra / Rb
     - 12.25 / 68 units
   * - Divider ratio Ra/Rb
     - 0.1801

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5126
     - tt
     - 1.49
     - yes
   * - vref_27 (V)
     - sizing
     - 1.15 to 1.3
     - 1.153 to 1.297
     - 1.238
     - sf_cold
     - 0.0615
     - yes
   * - drift (ppm/C)
     - sizing
     - max 60
     - max 55
     - 43.15
     - sf_cold
     - 16.8
     - yes
   * - supply_current (uA)
     - sizing
     - max 25
     - max 24.4
     - 23.95
     - ff_hot
     - 1.05
     - yes
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.8333
     - max 0.69997
     - 0.5596
     - ff_hot
     - 0.274
     - yes
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - 0.9026
     - sf_cold
     - 0.597
     - yes
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5764
     - tt
     - 1.42
     - yes
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved its knobs in the following order.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Knob
     - From
     - To
     - Reason
   * - branch_current
     - 4e-06
     - 3.51e-06
     - supply_current (supply.idd_ua) predicted 26.69 uA at ff_hot, past its band of 24.4 uA (limit max 25 uA)

The case was built to GDS and signed off whole as a variant of ``signoff/brokaw.toml`` (signoff run of 2026-12-26 08:53 UTC, commit 9e14236 with uncommitted changes); the run ended with ``SIGNOFF FAIL brokaw-current_4u (not signed off): 6 passed; failed: spec, faults; not applicable: goals``. The record lies in ``views/family/current_4u``. Each row's worst figure of the extracted netlist over its corners and conditions is given beside the sizing's worst prediction; rows below those of the limits are the configuration's own. The sign-off writes no figure of a row where one of its runs gave none, and such a row reads 'no figure'.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 24 8 14

   * - Row
     - Limit
     - Predicted
     - Sign-off, extracted
     - Figures
     - Met
   * - core_dvbe_error (%)
     - max 2
     - 0.5126 (tt)
     - 0.5259 (tt)
     - 1
     - yes
   * - vref_27 (V)
     - 1.15 to 1.3
     - 1.238 (sf_cold)
     - no figure
     - 0
     - no
   * - drift (ppm/C)
     - max 60
     - 43.15 (sf_cold)
     - no figure
     - 0
     - no
   * - supply_current (uA)
     - max 25
     - 23.95 (ff_hot)
     - 23.62 (ff_hot)
     - 7
     - yes
   * - settling (us)
     - max 10
     - not predicted
     - 4.008 (ss_cold)
     - 7
     - yes
   * - phase_margin (deg)
     - min 45
     - not predicted
     - 0 (tt)
     - 7
     - no
   * - mc_spread (%)
     - max 0.8333
     - 0.5596 (ff_hot)
     - 0.6557 (ff_hot, sigma/mean of 40 samples)
     - 3
     - yes
   * - hbt_vce (V)
     - max 1.5
     - 0.9026 (sf_cold)
     - 0.9039 (sf_cold)
     - 7
     - yes
   * - dvbe_error (%)
     - max 2
     - 0.5764 (tt)
     - 0.5649 (tt)
     - 1
     - yes
   * - ramp_start (us)
     - max 10
     - not predicted
     - no figure
     - 0
     - no
   * - psrr_10k (dB)
     - min 40
     - not predicted
     - no figure
     - 0
     - no, stretch
   * - drift_trimmed (ppm/C)
     - max 20
     - not predicted
     - no figure
     - 0
     - no, stretch
   * - shutdown_current (nA)
     - max 100
     - not predicted
     - 0.9839 (ff_hot)
     - 7
     - yes
   * - line_regulation (mV)
     - max 3
     - not predicted
     - 0.165 (ff_hot)
     - 7
     - yes
   * - mc_samples (V)
     - 1.15 to 1.3
     - not predicted
     - 1.242 (ss_cold sample 17)
     - 120
     - yes
   * - latch (us)
     - max 10
     - not predicted
     - 4.353 (fs_hot)
     - 7
     - yes

4 current_5u
------------

A cell started at twice the project's branch current, where a 2 um clamp left a second state at six of the seven corners; the clamp grows with the current and the sizing may lower the current to the project's 2 uA. The case was sized from ``tests/cases/specs/current_5u/limits.toml`` and ``tests/cases/specs/current_5u/design.toml``, with its runs in ``build/family/current_5u/runs``. It was expected sized and was refused, so it misses, listed in the pending list (the sizing stopped at step 3: ngspice at ff_cold ran past the 300 s backstop, its temperature sweep stalled between 15 C and 20 C, and an operating point at ff and 27 C from the same seed had not converged after 120 s of true gmin stepping with the 2 um clamp as well, so this is a convergence fault and not a second state).

The sizing refused it with the following message::

   ngspice run in build/family/current_5u/runs/step3/corners/ff_cold did not return within 300 s and was stopped

Miss: refused: ngspice run in build/family/current_5u/runs/step3/corners/ff_cold did not return within 300 s and was stopped.

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - n/a
   * - Emitter ratio
     - n/a
   * - Branch current
     - n/a
   * - R1
     - n/a units
   * - R2
     - n/a units (n/a)
   * - Ra / Rb
     - n/a / n/a units
   * - Divider ratio Ra/Rb
     - n/a

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - n/a
     - n/a
     - n/a
     - n/a
   * - vref_27 (V)
     - sizing
     - 1.15 to 1.3
     - 1.153 to 1.297
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift (ppm/C)
     - sizing
     - max 60
     - max 55
     - n/a
     - n/a
     - n/a
     - n/a
   * - supply_current (uA)
     - sizing
     - max 25
     - max 24.4
     - n/a
     - n/a
     - n/a
     - n/a
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.8333
     - max 0.69997
     - n/a
     - n/a
     - n/a
     - n/a
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - n/a
     - n/a
     - n/a
     - n/a
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - n/a
     - n/a
     - n/a
     - n/a
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved no knob.

5 ratio16
---------

A 1:16 core needs G near 6.4, so R2 is about 12.8 units of an R1 of 4 units. The case was sized from ``tests/cases/specs/ratio16/limits.toml`` and ``tests/cases/specs/ratio16/design.toml``, with its runs in ``build/family/ratio16/runs``. It was expected sized and was sized, so it matches.

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - 16
   * - Emitter ratio
     - 16
   * - Branch current
     - 2.5 uA
   * - R1
     - 4 units
   * - R2
     - 11.38 units (10 + 1/2 + 0.875 trim)
   * - Ra / Rb
     - 6.5 / 36 units
   * - Divider ratio Ra/Rb
     - 0.1806

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5125
     - tt
     - 1.49
     - yes
   * - vref_27 (V)
     - sizing
     - 1.15 to 1.3
     - 1.153 to 1.297
     - 1.211
     - fs_hot
     - 0.0611
     - yes
   * - drift (ppm/C)
     - sizing
     - max 60
     - max 55
     - 45.1
     - fs_hot
     - 14.9
     - yes
   * - supply_current (uA)
     - sizing
     - max 25
     - max 24.4
     - 18.31
     - ff_hot
     - 6.69
     - yes
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.8333
     - max 0.69997
     - 0.5871
     - ff_hot
     - 0.246
     - yes
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - 0.9102
     - sf_cold
     - 0.59
     - yes
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5587
     - tt
     - 1.44
     - yes
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved no knob.

6 ratio4
--------

A 1:4 core needs G near 12.8, which R2 reaches only on an R1 of 2 units. The case was sized from ``tests/cases/specs/ratio4/limits.toml`` and ``tests/cases/specs/ratio4/design.toml``, with its runs in ``build/family/ratio4/runs``. It was expected sized and was sized, so it matches.

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - 64
   * - Emitter ratio
     - 4
   * - Branch current
     - 2.5 uA
   * - R1
     - 2 units
   * - R2
     - 12.38 units (11 + 1/2 + 0.875 trim)
   * - Ra / Rb
     - 6.5 / 36 units
   * - Divider ratio Ra/Rb
     - 0.1806

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5105
     - tt
     - 1.49
     - yes
   * - vref_27 (V)
     - sizing
     - 1.15 to 1.3
     - 1.153 to 1.297
     - 1.211
     - fs_hot
     - 0.0614
     - yes
   * - drift (ppm/C)
     - sizing
     - max 60
     - max 55
     - 42.36
     - fs_hot
     - 17.6
     - yes
   * - supply_current (uA)
     - sizing
     - max 25
     - max 24.4
     - 18.34
     - ff_hot
     - 6.66
     - yes
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.8333
     - max 0.69997
     - 0.6423
     - ff_hot
     - 0.191
     - yes
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - 0.8821
     - sf_cold
     - 0.618
     - yes
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5952
     - tt
     - 1.4
     - yes
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved no knob.

7 spread_infeasible
-------------------

A spread of 0.2% sigma/mean lies beyond k = 64 and is refused before the long sweeps. The case was sized from ``tests/cases/specs/spread_infeasible/limits.toml`` and ``tests/cases/specs/spread_infeasible/design.toml``, with its runs in ``build/family/spread_infeasible/runs``. It was expected refused (mc_spread) and was refused, so it matches.

The sizing refused it with the following message::

   mc_spread (mc.vref): the HBT and R2/R1 terms alone reach sigma/mean 0.416% at best (k = 64) at ff_hot, past its band of 0.168% (limit max 0.2%). The run folders lie in build/family/spread_infeasible/runs

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - n/a
   * - Emitter ratio
     - n/a
   * - Branch current
     - n/a
   * - R1
     - n/a units
   * - R2
     - n/a units (n/a)
   * - Ra / Rb
     - n/a / n/a units
   * - Divider ratio Ra/Rb
     - n/a

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - n/a
     - n/a
     - n/a
     - n/a
   * - vref_27 (V)
     - sizing
     - 1.15 to 1.3
     - 1.153 to 1.297
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift (ppm/C)
     - sizing
     - max 60
     - max 55
     - n/a
     - n/a
     - n/a
     - n/a
   * - supply_current (uA)
     - sizing
     - max 25
     - max 24.4
     - n/a
     - n/a
     - n/a
     - n/a
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.2
     - max 0.168
     - n/a
     - n/a
     - n/a
     - n/a
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - n/a
     - n/a
     - n/a
     - n/a
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - n/a
     - n/a
     - n/a
     - n/a
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved no knob.

8 supply_infeasible
-------------------

A supply current of 8 uA cannot be met at the lowest branch current and is refused. The case was sized from ``tests/cases/specs/supply_infeasible/limits.toml`` and ``tests/cases/specs/supply_infeasible/design.toml``, with its runs in ``build/family/supply_infeasible/runs``. It was expected refused (supply_current) and was refused, so it matches.

The sizing refused it with the following message::

   supply_current (supply.idd_ua) predicted 18.33 uA at ff_hot, past its band of 7.4 uA (limit max 8 uA), and the sizing with branch_current moved from 2.5e-06 to 2e-06 failed: step 4: R2 of 16.05 units is realised as 15 + 1/4 + 0.875 = 16.12 units, more than the 16 units allowed. The run folders lie in build/family/supply_infeasible/runs

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - 32
   * - Emitter ratio
     - 8
   * - Branch current
     - 2.5 uA
   * - R1
     - 4 units
   * - R2
     - 15.88 units (14 + 1/1 + 0.875 trim)
   * - Ra / Rb
     - 8.75 / 48 units
   * - Divider ratio Ra/Rb
     - 0.1823

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5144
     - tt
     - 1.49
     - yes
   * - vref_27 (V)
     - sizing
     - 1.15 to 1.3
     - 1.153 to 1.297
     - 1.238
     - sf_cold
     - 0.0622
     - yes
   * - drift (ppm/C)
     - sizing
     - max 60
     - max 55
     - 40.31
     - fs_hot
     - 19.7
     - yes
   * - supply_current (uA)
     - sizing
     - max 8
     - max 7.4
     - 18.33
     - ff_hot
     - -10.3
     - no
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.8333
     - max 0.69997
     - 0.5718
     - ff_hot
     - 0.262
     - yes
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - 0.8981
     - sf_cold
     - 0.602
     - yes
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5706
     - tt
     - 1.43
     - yes
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved its knobs in the following order.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Knob
     - From
     - To
     - Reason
   * - branch_current
     - 2.5e-06
     - 2e-06
     - supply_current (supply.idd_ua) predicted 18.33 uA at ff_hot, past its band of 7.4 uA (limit max 8 uA)

9 tight
-------

A tighter table that the architecture can meet is sized from the project's design choices. The case was sized from ``tests/cases/specs/tight/limits.toml`` and ``tests/cases/specs/tight/design.toml``, with its runs in ``build/family/tight/runs``. It was expected sized and was sized, so it matches.

The sizing chose the following values.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Value
   * - k (QA instances)
     - 32
   * - Emitter ratio
     - 8
   * - Branch current
     - 2.5 uA
   * - R1
     - 4 units
   * - R2
     - 15.88 units (14 + 1/1 + 0.875 trim)
   * - Ra / Rb
     - 8.75 / 48 units
   * - Divider ratio Ra/Rb
     - 0.1823

Every row of the case's limits is listed below. The room is the distance of the worst predicted figure from the limit, positive inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 12 10 10 8

   * - Row
     - Judged by
     - Limit
     - Band
     - Predicted
     - Worst corner
     - Room
     - In band
   * - core_dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5144
     - tt
     - 1.49
     - yes
   * - vref_27 (V)
     - sizing
     - 1.2 to 1.25
     - 1.203 to 1.247
     - 1.238
     - sf_cold
     - 0.0122
     - yes
   * - drift (ppm/C)
     - sizing
     - max 50
     - max 45
     - 40.31
     - fs_hot
     - 9.69
     - yes
   * - supply_current (uA)
     - sizing
     - max 22
     - max 21.4
     - 18.33
     - ff_hot
     - 3.67
     - yes
   * - settling (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - phase_margin (deg)
     - sign-off
     - min 45
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - mc_spread (%)
     - sizing
     - max 0.8333
     - max 0.69997
     - 0.5718
     - ff_hot
     - 0.262
     - yes
   * - hbt_vce (V)
     - sizing
     - max 1.5
     - max 1.49
     - 0.8981
     - sf_cold
     - 0.602
     - yes
   * - dvbe_error (%)
     - sizing
     - max 2
     - max 1.9
     - 0.5706
     - tt
     - 1.43
     - yes
   * - ramp_start (us)
     - sign-off
     - max 10
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - psrr_10k (dB)
     - stretch
     - min 40
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - drift_trimmed (ppm/C)
     - stretch
     - max 20
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - shutdown_current (nA)
     - stretch
     - max 100
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - line_regulation (mV)
     - stretch
     - max 3
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The sizing moved no knob.
