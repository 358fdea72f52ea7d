* brokaw_psrr.sp   stand-in reference fed from VDD by a resistive divider
* ----------------------------------------------------------------------------

* VREF = VDD/psrr_ratio + VHOLD (1 - 1/psrr_ratio), set so that VREF is
* psrr_vref at {vdd}. CTOP across the upper leg adds a zero.
.param psrr_vref=1.225 psrr_ratio=200 psrr_ctop=1e-18

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
VHOLD HOLD VSS {(psrr_vref*psrr_ratio - vdd)/(psrr_ratio - 1)}
RTOP VDD VREF {1k*(psrr_ratio - 1)}
CTOP VDD VREF {psrr_ctop}
RBOTTOM VREF HOLD 1k
.ends brokaw
