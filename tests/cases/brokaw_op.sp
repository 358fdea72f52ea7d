* brokaw_op.sp   stand-in reference with set HBT terminal voltages
* ----------------------------------------------------------------------------

.param op_vref=1.225 op_ca=1.25 op_ea=0.6 op_cb=1.25 op_eb=0.655

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
VREF VREF VSS {op_vref}
VB B VSS 1.05
VCA CA VSS {op_ca}
VEA EA VSS {op_ea}
VCB CB VSS {op_cb}
VEB EB VSS {op_eb}
.ends brokaw
