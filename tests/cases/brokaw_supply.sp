* brokaw_supply.sp   stand-in reference with set supply currents
* ----------------------------------------------------------------------------

.param supply_on=12u supply_off=30n supply_vref=1.225 supply_en_ignored=0

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
BON ON VSS V = (v(EN) > 0.5*v(VDD)) + (supply_en_ignored > 0.5)
BIDD VDD VSS I = (v(ON) > 0.5) ? supply_on : supply_off
BREF VREF VSS V = (v(ON) > 0.5) ? supply_vref : 0
.ends brokaw
