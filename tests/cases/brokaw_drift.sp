* brokaw_drift.sp   stand-in reference with a set drift and trim response
* ----------------------------------------------------------------------------

.param drift_v27=1.225 drift_tc=0 drift_curve=0
.param drift_step=0 drift_centre=8 drift_vstep=0

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
BCODE CODE VSS V = (v(TRIM0) > 0.5*v(VDD)) + 2*(v(TRIM1) > 0.5*v(VDD))
+                + 4*(v(TRIM2) > 0.5*v(VDD)) + 8*(v(TRIM3) > 0.5*v(VDD))
BREF VREF VSS V = (drift_v27 + drift_vstep*(v(CODE) - 8))
+               * (1 + (drift_tc + drift_step*(v(CODE) - drift_centre))*(temper - 27)
+                    + drift_curve*(temper - 27)^2)
.ends brokaw
