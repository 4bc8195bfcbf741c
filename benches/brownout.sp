sustim channel VDDL brown-out while switching, phase 1 at duty 0.2, load 1
.param vdd=5 vddl=1.8 sag=0.7
.param period=5u ontime=1u edge=1n start=1u periods=40
.param sag_start=20u sag_edge=10u sag_hold=50u after=20u
.param grace=50n tstep=100n
.csparam step={tstep}
.csparam stop={sag_start+2*sag_edge+sag_hold+after}
.csparam window_start={sag_start}
.csparam window_stop={sag_start+2*sag_edge+sag_hold+5u}

* SUPPLIES
* VDDL falls to the sag level in 10 us, stays there 50 us and comes back in 10 us.
VDDH VDDH 0 {vdd}
VDDL VDDL 0 PWL(0 {vddl} {sag_start} {vddl} {sag_start+sag_edge} {sag}
+ {sag_start+sag_edge+sag_hold} {sag} {sag_start+2*sag_edge+sag_hold} {vddl})

* INPUTS
* The logic that drives the inputs runs from VDDL, so their high level follows it.
VPOL0LOGIC POL0LOGIC 0 PULSE(0 1 {start} {edge} {edge} {ontime-edge} {period} {periods})
BEN0 EN0 0 V = v(VDDL)
BPOL0 POL0 0 V = v(VDDL) * v(POL0LOGIC)
BEN1 EN1 0 V = v(VDDL)
VPOL1 POL1 0 0

XDUT EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL 0 sustim_channel

* LOAD 1
RS E0 TISSUE 2k
CDL TISSUE E1 50n
CEL0 E0 0 10p
CEL1 E1 0 10p

* SWITCHES THAT THE INPUTS TURN OFF
* 1 where POL0 has said for longer than the grace that a switch of leg 0 is
* off. The grace covers the channel's own delay, which the switching rows
* hold under 50 ns. Leg 1's high side is off throughout.
VP0OFF P0OFF 0 PULSE(1 0 {start} {edge} {edge} {ontime+grace} {period} {periods})
VN0OFF N0OFF 0 PULSE(0 1 {start+edge+grace} {edge} {edge} {ontime-2*edge-grace} {period} {periods})

.control
save vddh#branch @rs[i] vddh vddl p0off n0off hold
+ xdut.x0.gp xdut.x0.gn xdut.x1.gp

* ngspice keeps its run time in no vector, so the wall clock is read around the run.
let clock_start = `cut -d' ' -f1 /proc/uptime`
tran $&step $&stop
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* WRONG DRIVE
* The largest gate drive of a switch while its inputs say it is off.
let wrong_p0 = v(p0off) * (v(vddh) - v(xdut.x0.gp))
let wrong_n0 = v(n0off) * v(xdut.x0.gn)
let wrong_p1 = v(vddh) - v(xdut.x1.gp)
let wrong_leg0 = (wrong_p0 + wrong_n0 + abs(wrong_p0 - wrong_n0)) / 2
let wrong = (wrong_leg0 + wrong_p1 + abs(wrong_leg0 - wrong_p1)) / 2
meas tran wrong_max max wrong from=0 to=$&stop

* LOAD CHARGE
* Rectified, so that charge pushed back through the load adds to the figure.
let rs_abs = abs(@rs[i])
meas tran charge integ rs_abs from=$&window_start to=$&window_stop

* SUPPLY AND HOLD
let drawn = -i(vddh)
meas tran drawn_peak max drawn from=$&window_start to=$&window_stop
meas tran hold_max max v(hold) from=$&window_start to=$&window_stop

if length(wrong) = length(time) & length(rs_abs) = length(time) & charge >= 0
  let wrong_drive_v = wrong_max
  let load_nc = 1e9 * charge
  let supply_peak_ua = 1e6 * drawn_peak
  let hold_v = hold_max
  let run_seconds = clock_stop - clock_start
  print wrong_drive_v load_nc supply_peak_ua hold_v run_seconds
else
  echo error: a measure failed
  quit 1
end
.endc
.end
