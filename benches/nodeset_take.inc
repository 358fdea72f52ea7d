* ----------------------------------------------------------------------------
* nodeset_take.inc   node set from the last point of an analysis
* ----------------------------------------------------------------------------

* Included in a control section right after a transient or a DC sweep,
* whose last point it reads. The circuit is re-loaded, so every alter and
* option made before this point is lost and the temperature returns to the
* corner's, while alterparam values and the mismatch sample are kept.
let ns_last = length(v(vref)) - 1
let ns_value = v(vref)[ns_last]
alterparam ns_vref = $&ns_value
foreach ns_net xa xb vc ca cb b nb ea eb sx cz enb
  let ns_value = v(xdut.$ns_net)[ns_last]
  alterparam ns_$ns_net = $&ns_value
end
reset
