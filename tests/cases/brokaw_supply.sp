* brokaw_supply.sp   stand-in reference with set supply currents
* ----------------------------------------------------------------------------

* The current follows its level through a first-order lag supply_tau, so
* that a power-up can end short of the settled current.
.param supply_on=12u supply_off=30n supply_vref=1.225 supply_en_ignored=0 supply_tau=1n

.subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3
BON ON VSS V = (v(EN) > 0.5*v(VDD)) + (supply_en_ignored > 0.5)
BLEVEL LEVEL VSS V = ((v(ON) > 0.5) ? supply_on : supply_off)*1e6
RLAG LEVEL LAG 1k
CLAG LAG VSS {supply_tau/1k}
BIDD VDD VSS I = v(LAG)*1e-6
BREF VREF VSS V = (v(ON) > 0.5) ? supply_vref : 0
.ends brokaw
