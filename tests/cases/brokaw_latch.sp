* brokaw_latch.sp   stand-in reference with a set return from the second state
* ----------------------------------------------------------------------------

* VREF moves from where the operating point holds it (the latch bench holds
* it at VDD) towards latch_final through a first-order lag latch_tau, or
* stays at VDD with latch_stuck. The lag's capacitor is 5,000 times the
* bench's 2 pF load. The inner nets that the bench holds are tied to VSS
* through 1 Mohm each.
.param latch_final=1.2 latch_tau=1u latch_stuck=0

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
RVC VC VSS 1meg
RXA XA VSS 1meg
RXB XB VSS 1meg
RCA CA VSS 1meg
RCB CB VSS 1meg
BLAG LAG_IN VSS V = (latch_stuck > 0.5) ? v(VDD) : latch_final
RLAG LAG_IN VREF 100
CLAG VREF VSS {latch_tau/100}
.ends brokaw
