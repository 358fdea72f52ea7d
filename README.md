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
| brokaw | the complete reference with EN, trim and start-up | not drawn yet (signoff/pending) |

## 2 Commands

Two commands are needed.

| Command | Action |
|---|---|
| `make` | installs the Python packages the tool needs and builds the default cell (description, netlist, GDS, LEF under `build/`) |
| `make test` | runs pytest, the build of every netlist and layout from source, `signoff run signoff/brokaw.toml` and the printout of `signoff/pending`, and fails at the end if any step failed |

`make views` copies the built netlist, LEF and description into `views/`, which the sign-off holds equal to a fresh build.

## 3 Tools

The tool runs on Python 3.11 and needs these programs on PATH: ngspice 45, KLayout 0.30 (with the kit's SG13_dev PCells), and `signoff`, the project's sign-off command. The IHP SG13G2 kit must lie under `$PDK_ROOT/ihp-sg13g2`.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, a row each with its reason.
