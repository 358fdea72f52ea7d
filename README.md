# Pocogap

Pocogap sizes, draws and extracts a Brokaw bandgap reference on IHP SG13G2,
for the always-on bias of a 2.4 GHz wake-up receiver. One sized description
of the cell writes the SPICE netlist, the GDS and the LEF, so the views cannot
disagree. The specification and its corners are in `signoff/brokaw.limits.toml`,
and the design choices are in `designs/brokaw.toml`.

## 1 Cells

The cells are listed in the following table.

| Cell | Content | Status |
|---|---|---|
| brokaw_core | QA (k npn13G2) and QB (8k npn13G2) in one common-centroid array with a dummy ring and a ptap guard ring, R1 and R2 as rppd unit rows | sized, drawn, signed off in CI (doc/brokaw_core.rst) |
| brokaw | the complete reference: brokaw_core, hv PMOS mirror, hv NMOS cascodes, PMOS second stage with Miller compensation, Ra/Rb divider, start-up, EN power-down and the 4-bit R2 trim | drawn, clean in DRC and LVS, every row measured after RC extraction at every corner in CI (doc/brokaw.rst) |

## 2 Commands

Two commands are needed.

| Command | Action |
|---|---|
| `make` | installs the Python packages the tool needs and builds the cells (description, netlists, and the GDS and LEF of brokaw_core and brokaw under `build/`) |
| `make test` | runs pytest, the build of every netlist and layout from source, the sizing of two cases of the family (`make family-ci`), the own layout checks (`make gds-checks`), `signoff run signoff/brokaw.toml`, `make fault-report` and the printout of `signoff/pending`, prints the CPU minutes of each part, and fails at the end if any step failed |

`make views` copies the built netlists, LEFs and description into `views/`, which the sign-off holds equal to a fresh build. `make picture` draws the floorplan picture of the datasheet (`doc/brokaw_floorplan.png`) from the GDS of brokaw.

The build sizes both cells with `pocogap size`, which runs ngspice with one thread per run, and writes the sizing report `build/brokaw/sizing.md`, the predicted rows `build/brokaw/prediction.json` and the budget inputs `build/brokaw/mc_figures.json` beside the description. The temperature sweeps of the full reference make up most of its time. On 2026-12-26 the sizing of the project's specification took 77 s of wall time and 133 CPU seconds on a machine of 8 cores.

`make family` sizes every case of the family of specifications in `tests/cases/specs/` and writes their datasheet, doc/family.rst, with `pocogap family-report`. `make test` sizes two of the cases (`make family-ci`).

`make gds-checks` runs the project's own checks of both built layouts (dummies and guard ring, LU.b, wide-metal spacing; datasheet "brokaw: complete Brokaw reference", Section 10) with `python3 -m pocogap gds-check`.

The sign-off plants seven faults in copies of the project, each a patch under `tests/faults/` listed as a [[fault]] entry in `signoff/brokaw.toml` (datasheet "brokaw: complete Brokaw reference", Section 9). `make fault-report` reads the run's `build/signoff/brokaw/report.json` and fails when any of them has no item there or was not judged.

pytest runs one worker on each core that the process may use (pytest-xdist). `make test` runs each part under `/usr/bin/time` and ends by printing the CPU minutes (user plus system time of the part and of every process it started) and the wall minutes of each part, and `.ci/run` prints those of the whole run, installs included. They are benchmark figures, not gates; the plan's Section 7.5 gives the budget of each part. The following table gives the figures of one CI run.

| Part | CPU minutes | Wall minutes |
|---|---|---|
| pytest | 9.8 | 2.4 |
| `make build` | 1.7 | 1.0 |
| `make family-ci` | 1.8 | 1.2 |
| `make gds-checks` | 0.1 | 0.1 |
| `signoff run signoff/brokaw.toml`, faults included | 65.8 | 11.8 |
| `make fault-report` | 0.0 | 0.0 |
| whole `.ci/run` | 79.3 | 16.6 |

These come from `.ci/run` on a clean clone of commit 118610f with an empty HOME, on 2026-12-26, on a machine of 8 cores. Bash's own `time` around the same run gave 16 min 35 s of wall time and 79.3 CPU minutes. On 2 cores the same work needs at least 40 minutes of wall time; that bound is worked out from the CPU minutes, not measured. The sign-off stays over its budget of 45 CPU minutes, and the whole run over the 60 CPU minutes that the bench repair aimed at. The following table gives where the sign-off's CPU time goes, from single runs of each bench on the extracted netlist (2026-12-26, one thread, all seven corners).

| Part of the sign-off | Runs | CPU minutes | What sets it |
|---|---|---|---|
| trim | 7 | 11.9 | 16 codes, each a 34-point temperature sweep; each point above 0 C spends about 0.2 s in the HBT models' temperature update |
| mc | 120 | 10.5 | a 30 us power-up and a temperature sweep for each sample |
| startup_ramp | 14 | 5.5 | the 1 ms ramp at steps of up to 200 ns, which the settling time's resolution needs |
| supply | 7 | 4.9 | the 1 ms transient with EN low for the disabled current |
| line | 7 | 2.7 | five operating points, each from its own power-up |
| startup_en | 7 | 2.8 | the 40 us window at 20 ns steps |
| fault copies | 7 | about 14 | each copy runs the sizing again (about 96 CPU seconds), whose sweeps read the patched files, then its own extraction and benches |

The sizing reads `pocogap/design.py`, `floorplan.py` and `placement.py`, which the fault patches change, so a copy cannot skip it. Cutting the fault copies' share would need a cache of the sizing's sweeps, which is not built. On the same machine the sign-off of commit 1e89fb0 took 94.4 CPU minutes and its `.ci/run` 106.9.

`make mc` runs the mc bench with 500 mismatch samples (`signoff sim signoff/brokaw.toml mc --samples 500`) and then `pocogap mc-report` (Section 5).

## 3 Sizing a changed specification

`python3 -m pocogap size --limits L --design D --build B` sizes the reference to another limits file and design file of the same form. `--jobs N` sets the number of ngspice runs at once, by default the cores that the process may use, at most three. The specification reader reads and type-checks every row of the limits file, whether the sizing uses it or not.

The sizing predicts every binding row that a DC run can show (vref_27, drift, supply_current, hbt_vce, mc_spread and the two delta-VBE rows) from its own runs of the realised cell at trim code 8, and holds each prediction to a guard band inside its limit. Where a prediction lies outside its band, the sizing moves R2's realisation (drift), the divider (VREF), k (spread) or the branch current down to `branch_current_min` of the design file (supply current), and predicts again. It writes the description only when every predicted row lies inside its band, with the predictions in Section 10 of the sizing report and in `B/prediction.json`. Otherwise it exits with a status of 1 and one message that names the row, the figure, the limit and the corner, writes `B/prediction.json` with the status `refused`, and leaves no description, netlist input or report. The run folders stay in `B/runs`. Rows that only the sign-off's transient, loop or Monte Carlo benches show are listed as judged by the sign-off only.

A case that keeps the locked table but not the project's design choices is signed off whole as a variant of `signoff/brokaw.toml`, whose `[vars]` name the build folder, the design file and the committed views of the case; the sign-off's lock check still holds, because the variant includes the locked table unchanged. `make family-signoff` does this for the case current_4u (branch current 4 uA, lowered by the sizing to 3.51 uA): it builds the case into `build/variant/current_4u`, runs the own GDS checks and `signoff run signoff/brokaw.toml -D variant=-current_4u -D build=build/variant/current_4u -D design=tests/cases/specs/current_4u/design.toml -D views=views/family/current_4u`, and copies the run's figures to `views/family/current_4u/signoff.csv`, which `make family` sets beside the case's predictions in the datasheet "brokaw: family of specifications". It is not part of `make test`.

## 4 Tools

The tool runs on Python 3.11 and needs these programs on PATH: ngspice 45, KLayout 0.30 (with the kit's SG13_dev PCells), `patch` (for the tests of the planted faults), and `signoff`, the project's sign-off command. The IHP SG13G2 kit must lie under `$PDK_ROOT/ihp-sg13g2`.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, a row each with its reason.

## 5 Monte Carlo report

`pocogap mc-report` reads `spec/values.csv` of the sign-off's simulation (for `make mc`, `build/signoff/brokaw.sim.mc/spec/values.csv`), takes the rows whose figure is mc.vref in `signoff/brokaw.toml` and its included limits, and groups their samples by corner. It prints the sample count, mean, sigma, least and greatest value, sigma/mean and 3 sigma / mean of VREF at each corner, beside the analytic sigma/mean of the whole-cell budget at the corner's temperature, and draws a histogram per corner under `build/mc/`. It simulates nothing.

The sign-off lists single samples in values.csv only for a row without a statistic. A row with `statistic = "sigma/mean"` gives one value per corner, which the report compares with its own figure where the sample counts agree. At least one row of figure mc.vref without a statistic (a stretch row serves) must therefore be in the configuration.

The budget is the sum in quadrature of four terms: the npn13G2 area factor, the R2/R1 ratio, the sg13_hv_pmos load mirror and the Ra/Rb divider. The kit figures (NF, area sigma, rppd unit sigma, hv PMOS A_VT and current-factor mismatch) are read from the kit's model files at run time. The mirror's gm/I is taken as 2/Vov. The design figures come from a JSON file (`build/brokaw/mc_figures.json` by default), with the keys listed in the following table.

| Key | Unit | Figure |
|---|---|---|
| kit | | kit name, ihp-sg13g2 |
| qa_count | | k, QA instances |
| emitter_ratio | | N, QB instances per QA instance |
| gain | | G = 2 R2/R1 |
| vb | V | VB at zero drift |
| unit_w, unit_l | m | drawn width and length of the rppd unit section |
| r1_units, r2_units, ra_units, rb_units | | unit sections of R1, R2, Ra and Rb, counted as single units in series of equal spread where a resistor holds parallel sections |
| mirror_w, mirror_l | m | W and L of one load mirror device |
| mirror_vov | V | overdrive of the load mirror |
