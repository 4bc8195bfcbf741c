sustim channel VDDL brown-out while switching, phase 1 at duty 0.2, load 1
.param vdd=5 vddl=1.8 sag=0.7
.param period=5u ontime=1u edge=1n start=1u periods=44
.param sag_start=20u sag_edge=10u sag_hold=50u after=20u
.param fast_edge=1u fast_hold=5u fast_periods=5
.param phase1=-0.3u phase2=0.5u phase3=1.7u phase4=3.2u
.param grace=50n tstep=100n

* FAST SAGS
* Each starts at its phase from a POL0 rising edge, the first from the edge at
* 111 us, 21 us after the slow sag, and each later one from the edge five
* periods on, about 25 us later, when the detector has recovered.
.param fast_first={start+22*period} fast_span={2*fast_edge+fast_hold}
.param fast1={fast_first+phase1}
.param fast2={fast_first+fast_periods*period+phase2}
.param fast3={fast_first+2*fast_periods*period+phase3}
.param fast4={fast_first+3*fast_periods*period+phase4}

.csparam step={tstep}
.csparam stop={fast4+fast_span+after}
.csparam window_start={sag_start}
.csparam window_stop={sag_start+2*sag_edge+sag_hold+5u}
.csparam fast1_start={fast1} fast1_stop={fast1+fast_span}
.csparam fast2_start={fast2} fast2_stop={fast2+fast_span}
.csparam fast3_start={fast3} fast3_stop={fast3+fast_span}
.csparam fast4_start={fast4} fast4_stop={fast4+fast_span}

* SUPPLIES
* VDDL falls to the sag level in 10 us, stays there 50 us and comes back in
* 10 us. Then it falls to the same level four times in 1 us, for 5 us each.
VDDH VDDH 0 {vdd}
VDDL VDDL 0 PWL(0 {vddl} {sag_start} {vddl} {sag_start+sag_edge} {sag}
+ {sag_start+sag_edge+sag_hold} {sag} {sag_start+2*sag_edge+sag_hold} {vddl}
+ {fast1} {vddl} {fast1+fast_edge} {sag} {fast1+fast_edge+fast_hold} {sag} {fast1+fast_span} {vddl}
+ {fast2} {vddl} {fast2+fast_edge} {sag} {fast2+fast_edge+fast_hold} {sag} {fast2+fast_span} {vddl}
+ {fast3} {vddl} {fast3+fast_edge} {sag} {fast3+fast_edge+fast_hold} {sag} {fast3+fast_span} {vddl}
+ {fast4} {vddl} {fast4+fast_edge} {sag} {fast4+fast_edge+fast_hold} {sag} {fast4+fast_span} {vddl})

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

* HOLD IN THE FAST SAGS
* The least of the four peaks, so that a sag the detector missed shows.
meas tran fast1_hold max v(hold) from=$&fast1_start to=$&fast1_stop
meas tran fast2_hold max v(hold) from=$&fast2_start to=$&fast2_stop
meas tran fast3_hold max v(hold) from=$&fast3_start to=$&fast3_stop
meas tran fast4_hold max v(hold) from=$&fast4_start to=$&fast4_stop
let fast_early = (fast1_hold + fast2_hold - abs(fast1_hold - fast2_hold)) / 2
let fast_late = (fast3_hold + fast4_hold - abs(fast3_hold - fast4_hold)) / 2
let fast_least = (fast_early + fast_late - abs(fast_early - fast_late)) / 2

if length(wrong) = length(time) & length(rs_abs) = length(time) & charge >= 0
  let wrong_drive_v = wrong_max
  let load_nc = 1e9 * charge
  let supply_peak_ua = 1e6 * drawn_peak
  let hold_v = hold_max
  let fast_hold_v = fast_least
  let run_seconds = clock_stop - clock_start
  print wrong_drive_v load_nc supply_peak_ua hold_v fast_hold_v run_seconds
else
  echo error: a measure failed
  quit 1
end
.endc
.end
