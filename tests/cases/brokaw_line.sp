* brokaw_line.sp   stand-in reference with a set line slope
* ----------------------------------------------------------------------------

.param line_vref=1.225 line_slope=2m

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
BREF VREF VSS V = line_vref + line_slope*(v(VDD) - vdd)
.ends brokaw
