* brokaw_loop.sp   stand-in reference with a two-pole loop
* ----------------------------------------------------------------------------

* Amplifier of gain loop_gain and pole loop_f1, output resistance loop_ro
* into the 2 pF of the bench, divider load loop_rd on VSENSE. A loop_sign of
* -1 turns the feedback positive.
.param loop_vref=1.225 loop_gain=1000 loop_f1=100 loop_ro=100k loop_rd=300k
.param loop_sign=1

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
VSET SET VSS {loop_vref*(1 + (loop_ro + loop_rd)/(loop_sign*loop_gain*loop_rd))}
EAMP AMP VSS SET VSENSE {loop_sign*loop_gain}
RP AMP POLE 1k
CP POLE VSS {1/(2*3.14159265358979*1k*loop_f1)}
EOUT DRIVE VSS POLE VSS 1
RO DRIVE VREF {loop_ro}
RD VSENSE VSS {loop_rd}
.ends brokaw
