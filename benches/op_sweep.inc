* ----------------------------------------------------------------------------
* op_sweep.inc   Newton at the start temperature, swept to the corner
* ----------------------------------------------------------------------------

* Leaves the last point of the sweep as op_last, and its VREF as op_vref,
* which is zero if the sweep fell short of the corner's temperature. A cell
* that did not start gets no sweep, op_vref zero and op_last pointing at the
* first point of the power-up.
let op_last = 0
let op_vref = 0
if $op_started
  dc temp $op_start $op_corner $op_step
  let op_last = length(v(vref)) - 1
  let op_vref = v(vref)[op_last]
  if op_last ne $op_points
    let op_vref = 0
  end
end
