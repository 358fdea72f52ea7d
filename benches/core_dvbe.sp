* core_dvbe.sp   delta-VBE of brokaw_core against the sizing equation
* ----------------------------------------------------------------------------

* dvbe_equation, written by python3 -m pocogap size into the build folder
* and included by the sign-off configuration ([spice] include)

* R2's low end ER on VSS
xdut CA CB B EA EB VSS VSS brokaw_core
VSS VSS 0 0

* Collectors 0.2 V above VB
VCA CA B 0.2
VCB CB B 0.2

* Bounded loop, VB within 0.8 V to 1.3 V
* The window keeps the cell out of its zero-current state, and the loop
* settles where the two collector currents are equal. The tanh argument is
* clipped because Newton's first steps can overflow it.
BLOOP B 0 V = 1.05 - 0.25*tanh(max(-20, min(20, 2e3*(i(VCB) - i(VCA))/(abs(i(VCA)) + abs(i(VCB)) + 1e-9))))

* Error against the equation, percent
BERR ERR 0 V = 100*abs(v(EB) - v(EA) - dvbe_equation)/dvbe_equation

.control
op
let ia = -i(vca)
let ib = -i(vcb)
let imbalance_pct = 200*abs(ia - ib)/(abs(ia) + abs(ib) + 1e-18)
let error_pct = v(err)
* A loop that has not balanced the currents within 0.1% reports 100%, so
* that the row fails with a number.
if imbalance_pct > 0.1
  let error_pct = 100
end
print error_pct imbalance_pct
.endc

.end
