# Run judge fixtures

Each `.out` holds the stdout and each `.err` the stderr of one real ngspice 45
run, made with the kit's models of the typical corner and the `.spiceinit` that
`ngspice.run` writes. Lines that carry no outcome were cut from `recovered.out`
and `failed.out`: the `OSDI(debug)` notes of the rppd resistors, the `Reference
value` progress of a sweep and all but four rows of the node table that follows
`DC solution failed`. Every `.err` is complete.

The first two runs are of the brokaw cell as pocogap writes it for
`designs/brokaw.toml` at step 2's R2, in the step-3 sweep deck of the typical
corner (`reference.sweep_deck`). The same netlist is held in
`../ngspice_gmin_recovery.sp`. The other decks are committed here beside
their output.

The runs are listed below.

| Files | Deck | Outcome |
|---|---|---|
| `recovered.*` | sweep deck without its `.nodeset` line | first point of each sweep passes from failed dynamic to completed true gmin stepping, 34 and 11 rows |
| `failed.*` | sweep deck with one `op` at 27 C in place of the sweeps | dynamic gmin, true gmin, source stepping and the transient op all fail |
| `fallback.*` | `sg13_hv_nmos` whose gate is connected to nothing, beside an `npn13G2` | every stepping fails, the transient op finishes |
| `no_fallback.*` | the same deck with `optran 1 1 1 0 0 0` ahead of `op` | every stepping fails, no operating point |
| `transient.*` | base of an `npn13G2` stepped from 0.3 V to 0.95 V at 1 us, `itl4=1` | timestep too small at 1 us, the transient aborted |

`recovered.txt` is that run's `sweep.txt`, cut to its first three columns.
Three tables are edited copies of it: `missing.txt` lacks the row of
60 C, `nonnumeric.txt` has `1.0430e+` in place of VB at 60 C, and
`not_finite.txt` has `-nan` in place of VB at 65 C.
