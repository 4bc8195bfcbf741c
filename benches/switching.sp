sustim channel switching, dead time and input-to-electrode delay, load 1
.param vdd=5 vddl=1.8
.param period=5u ontime=1u edge=1n start=1u
.param off_level=0.6
.csparam level={off_level}
.csparam half_vdd={vdd/2}
.csparam half_vddl={vddl/2}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* INPUTS
VEN0 EN0 0 {vddl}
VEN1 EN1 0 {vddl}
VPOL0 POL0 0 PULSE(0 {vddl} {start} {edge} {edge} {ontime-edge} {period} 1)
VPOL1 POL1 0 0

XDUT EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL 0 sustim_channel

* LOAD 1
RS E0 TISSUE 2k
CDL TISSUE E1 50n
CEL0 E0 0 10p
CEL1 E1 0 10p

.control
save e0 pol0 vddh xdut.x0.gp xdut.x0.gn
tran 0.2n 3u

* GATE LEVELS
* A switch counts as off below 0.6 V of gate drive, which is under its
* threshold at every corner, so the interval is the guaranteed gap.
let vgs_n = v(xdut.x0.gn)
let vgs_p = v(vddh) - v(xdut.x0.gp)
meas tran n_off when vgs_n=$&level fall=1
meas tran p_on when vgs_p=$&level rise=1
meas tran p_off when vgs_p=$&level fall=1
meas tran n_on when vgs_n=$&level rise=1
meas tran pol_rise when v(pol0)=$&half_vddl rise=1
meas tran e_rise when v(e0)=$&half_vdd rise=1
meas tran pol_fall when v(pol0)=$&half_vddl fall=1
meas tran e_fall when v(e0)=$&half_vdd fall=1

let deadtime_rise_ns = (p_on - n_off) * 1e9
let deadtime_fall_ns = (n_on - p_off) * 1e9
let delay_rise_ns = (e_rise - pol_rise) * 1e9
let delay_fall_ns = (e_fall - pol_fall) * 1e9
print deadtime_rise_ns deadtime_fall_ns delay_rise_ns delay_fall_ns
.endc
.end
