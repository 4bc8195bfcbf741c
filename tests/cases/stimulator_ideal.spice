.subckt sustim_stimulator EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL VSS
+ params: sign=1

* LEGS
* A switch closes at 1 V of its control, which is 0 or 1 V.
BHIGH0 high0 VSS V = (v(EN0, VSS) > v(VDDL, VSS) / 2) * (v(POL0, VSS) > v(VDDL, VSS) / 2)
BLOW0 low0 VSS V = (v(EN0, VSS) > v(VDDL, VSS) / 2) * (v(POL0, VSS) < v(VDDL, VSS) / 2)
SHIGH0 VDDH E0 high0 VSS bridge_switch
SLOW0 E0 VSS low0 VSS bridge_switch

BHIGH1 high1 VSS V = (v(EN1, VSS) > v(VDDL, VSS) / 2) * (v(POL1, VSS) > v(VDDL, VSS) / 2)
BLOW1 low1 VSS V = (v(EN1, VSS) > v(VDDL, VSS) / 2) * (v(POL1, VSS) < v(VDDL, VSS) / 2)
SHIGH1 VDDH E1 high1 VSS bridge_switch
SLOW1 E1 VSS low1 VSS bridge_switch

.model bridge_switch sw(vt=0.5 vh=0 ron=50 roff=1e12)

* COMPARATOR
* The sign of E0 - E1 is latched on the rising strobe and held until the next.
BABOVE above VSS V = {sign} * v(E0, E1) > 0
BSTROBE strobe_level VSS V = v(CMP_STROBE, VSS) > v(VDDL, VSS) / 2
ALEVELS [above strobe_level] [above_logic strobe_logic] level_bridge
.model level_bridge adc_bridge(in_low=0.5 in_high=0.5)
ALATCH above_logic strobe_logic NULL NULL decision_logic NULL decision_latch
.model decision_latch d_dff(ic=0)
AOUTPUT [decision_logic] [decision] decision_bridge
.model decision_bridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
BOUTPUT CMP_OUT VSS V = v(decision, VSS) * v(VDDL, VSS)
.ends sustim_stimulator
