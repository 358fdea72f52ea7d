* brokaw_bistable.sp   stand-in reference with a dead and a live state
* ----------------------------------------------------------------------------

* VC holds itself near VDD or near zero through 1 kohm, so that a node set
* can move it. A kick in the first microsecond of a transient sets it high,
* while an operating point sees no kick, so Newton from zero finds the dead
* state. VREF and the HBT terminals are
* those of the op stand-in while VC is high, and zero while it is low.
.param bistable_kick=1

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
BHOLD HOLD VSS V = {vdd}/(1 + exp(-20*(v(LOOP) - {0.5*vdd})))
RHOLD HOLD VC 1k
BKICK KICK VSS V = v(VC) + bistable_kick*{vdd}*(time > 0)*(time < 1u)
RLOOP KICK LOOP 1k
CLOOP LOOP VSS 100p
BREF VREF VSS V = (v(VC) > {0.5*vdd}) ? 1.225 : 0
BCA CA VSS V = (v(VC) > {0.5*vdd}) ? 1.25 : 0
BEA EA VSS V = (v(VC) > {0.5*vdd}) ? 0.6 : 0
BCB CB VSS V = (v(VC) > {0.5*vdd}) ? 1.25 : 0
BEB EB VSS V = (v(VC) > {0.5*vdd}) ? 0.655 : 0
.ends brokaw
