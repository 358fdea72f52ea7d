* brokaw_settle.sp   stand-in reference with a set start-up waveform
* ----------------------------------------------------------------------------

* Enabled above settle_on volts on EN (or always, with settle_en_ignored),
* VREF rises to settle_final through a first-order lag settle_tau. While off
* it holds the part settle_edge of settle_final. A part
* tail_height of it follows the slower lag tail_tau, and a pulse of
* glitch_height starts at glitch_at.
.param settle_final=1.2 settle_tau=1u settle_on=2.8 settle_en_ignored=0 settle_edge=0
.param tail_height=0 tail_tau=100u glitch_height=0 glitch_at=1

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
BON ON VSS V = (v(EN) > settle_on) + (settle_en_ignored > 0.5)
BFAST FAST_IN VSS V = (v(ON) > 0.5) ? settle_final - tail_height : settle_edge*settle_final
RFAST FAST_IN FAST 1k
CFAST FAST VSS {settle_tau/1k}
BSLOW SLOW_IN VSS V = (v(ON) > 0.5) ? tail_height : 0
RSLOW SLOW_IN SLOW 1k
CSLOW SLOW VSS {tail_tau/1k}
VGLITCH GLITCH VSS pulse(0 {glitch_height} {glitch_at} 10n 10n 200n 1)
BREF VREF VSS V = v(FAST) + v(SLOW) + v(GLITCH)
.ends brokaw
