* ----------------------------------------------------------------------------
* op_powerup.inc   power-up at the Newton start temperature
* ----------------------------------------------------------------------------

* Included in a control section, followed by nodeset_take.inc and
* op_sweep.inc, which leave the enabled cell's DC solution at the corner's
* temperature.
*
* The first Newton iteration of an npn13G2 without bias (the dummies) ends
* in NaN from 20 C up on hbt_bcs and from 26 C up on hbt_typ, so Newton at
* tt and the hot corners fell back to gmin stepping, which failed on 6 of
* 120 mismatch samples. Newton therefore starts at 0 C, or 5 C above a
* corner at 5 C or colder, from the node set of a power-up at that
* temperature, and a DC sweep in steps of at most 25 C carries the solution
* to the corner, each point starting from the last. The sweep has at least
* two points, because ngspice makes the vectors of a one-point sweep
* scalars, which cannot be indexed. Newton at -45 C failed at ss_cold with
* the 2 pF load of psrr and startup_en.

* Corner temperature, from the deck's .temp
let op_corner = $temp
let op_start = 0
let op_steps = ceil(op_corner/25)
if op_corner le 5
  let op_start = op_corner + 5
  let op_steps = 1
end
let op_step = (op_corner - op_start)/op_steps
set op_corner = "$&op_corner"
set op_start = "$&op_start"
set op_step = "$&op_step"
set op_points = "$&op_steps"

* Power-up at the start temperature
* Steps of at most 100 ns. With 200 ns the power-up of a mismatch sample at
* tt (seed 4) stopped on a time step too small.
option temp=$op_start
tran 100n 30u uic

* A power-up that ends with VREF outside 1.0 V to 1.5 V is a cell that did
* not start, and Newton from its node set can fail outright (the copy
* without the start-up MSX at tt, which ends near 2.3 V), so op_sweep.inc
* skips the sweep. The gate is wider than the VREF window, because a cell
* still settling at the end of the power-up is judged at its operating point.
let op_end = v(vref)[length(time) - 1]
let op_started = (op_end ge 1.0) and (op_end le 1.5)
set op_started = "$&op_started"
