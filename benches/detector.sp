sustim VDDL detector, thresholds, supply currents, brown-out senses and recovery
.param vdd=5 vddl=1.8
.param rise=200u fall=1m tstep=100n fine=2n
.param period=5u ontime=1u edge=10n wake_start=5u
.param slope=2e3 sag_slope=0.09e6 fast_slope=0.92e6 bottom=0.3 settle=10u
.param sweep_start=20u drop_start=17u
.param dip=0.7 dip_edge=1u dip_hold=20u after=60u
.param ramp=10u vddl_start=50u pulses_start=100u startup_stop=130u
.csparam top={vdd}
.csparam half_vdd={vdd/2}
.csparam present={vddl}
.csparam low={bottom}
.csparam step={tstep}
.csparam fine_step={fine}
.csparam peak_time={rise}
.csparam stop={rise+fall}
.csparam pulse_edge={edge}
.csparam pulse_width={ontime-edge}
.csparam pulse_period={period}
.csparam first_pulse={wake_start}

* ACTIVE CURRENT
.csparam active_stop={wake_start+9*period}
.csparam active_from={wake_start+8*period}

* SLOW SWEEP
.csparam sweep_from={sweep_start}
.csparam sweep_bottom={sweep_start+(vddl-bottom)/slope}
.csparam sweep_back={sweep_start+2*(vddl-bottom)/slope}
.csparam sweep_stop={sweep_start+2*(vddl-bottom)/slope+settle}

* FALLS OF THE BROWN-OUT BENCH
.csparam drop_from={drop_start}
.csparam sag_bottom={drop_start+(vddl-bottom)/sag_slope}
.csparam sag_stop={drop_start+(vddl-bottom)/sag_slope+settle}
.csparam fast_bottom={drop_start+(vddl-bottom)/fast_slope}
.csparam fast_stop={drop_start+(vddl-bottom)/fast_slope+settle}

* RECOVERY
.csparam dip_level={dip}
.csparam dip_low={drop_start+dip_edge}
.csparam dip_end={drop_start+dip_edge+dip_hold}
.csparam dip_back={drop_start+2*dip_edge+dip_hold}
.csparam dip_stop={drop_start+2*dip_edge+dip_hold+after}

* START-UP
.csparam ramp_end={ramp}
.csparam vddl_from={vddl_start}
.csparam vddl_up={vddl_start+ramp}
.csparam startup_pulses={pulses_start}
.csparam startup_from={startup_stop-period}
.csparam startup_end={startup_stop}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 0

XDUT HOLD WAKE VDDH VDDL 0 sustim_detector

* The HOLD inputs of the two legs' four shifters.
CHOLD HOLD 0 5f

* WAKE
* A leg's wake device, on while OFF pulses to 0 for the PWM's on-times.
VOFF OFF 0 1
BGATE GATE 0 V = v(VDDH) * v(OFF)
XMWAKE WAKE GATE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=1

.control
let clock_start = `cut -d' ' -f1 /proc/uptime`

* IDLE CURRENT
* VDDL absent, then at the corner's level. Each analysis makes a new plot,
* so every result is kept in a variable.
op
let drawn = -i(vddh)
let level = v(hold)
set absent = $&drawn
set hold_absent = $&level
alter vddl dc=$&present
op
let drawn = -i(vddh) - i(vddl)
let level = v(hold)
set present = $&drawn
set hold_present = $&level

* IDLE THRESHOLDS
* VDDL ramps from 0 to 2 V and back. A DC sweep would be shorter, but under
* the HSPICE compatibility that the sign-off runs in it loses the state of
* the latch between points. The fall is slow because the absence path
* pulls up with nanoamps at -40 C.
alter @vddl[pwl] = [ 0 0 $&peak_time 2 $&stop 0 ]
tran $&step $&stop
meas tran release_time when v(hold)=$&half_vdd fall=1
meas tran renew_time when v(hold)=$&half_vdd rise=1 from=$&peak_time
meas tran release find v(vddl) at=release_time
meas tran renew find v(vddl) at=renew_time
set release = $&release
set renew = $&renew

* ACTIVE CURRENT
* The wake device's charge into WAKE is the timer's, so it counts.
alter @voff[pulse] = [ 1 0 $&first_pulse $&pulse_edge $&pulse_edge $&pulse_width $&pulse_period ]
alter @vddl[pwl] = [ 0 $&present $&active_stop $&present ]
tran $&step $&active_stop
let drawn = -i(vddh) - i(vddl)
meas tran active_mean avg drawn from=$&active_from to=$&active_stop
set active = $&active_mean

* ACTIVE THRESHOLDS
alter @vddl[pwl] = [ 0 $&present $&sweep_from $&present $&sweep_bottom $&low $&sweep_back $&present ]
tran $&step $&sweep_stop
meas tran assert_time when v(hold)=$&half_vdd rise=1 from=$&sweep_from to=$&sweep_back
meas tran active_release_time when v(hold)=$&half_vdd fall=1 from=$&sweep_bottom
meas tran assert find v(vddl) at=assert_time
meas tran active_release find v(vddl) at=active_release_time
set assert = $&assert
set active_release = $&active_release

* The falls of the brown-out bench, at its step near the edge.
alter @vddl[pwl] = [ 0 $&present $&drop_from $&present $&sag_bottom $&low ]
tran $&fine_step $&sag_stop 0 $&fine_step
meas tran assert_time when v(hold)=$&half_vdd rise=1 from=$&drop_from
meas tran assert find v(vddl) at=assert_time
set assert_sag = $&assert
alter @vddl[pwl] = [ 0 $&present $&drop_from $&present $&fast_bottom $&low ]
tran $&fine_step $&fast_stop 0 $&fine_step
meas tran assert_time when v(hold)=$&half_vdd rise=1 from=$&drop_from
meas tran assert find v(vddl) at=assert_time
set assert_fast = $&assert

* RECOVERY
* VDDL dips to 0.7 V for 20 us. HOLD must rise in the dip, stay high from
* 1 us later, and fall only once VDDL comes back. A measure that starts
* between two points next to an edge returns a wrong time, so the fall is
* sought from the end of the dip, where VDDL's corner places a point and
* HOLD is steady.
alter @vddl[pwl] = [ 0 $&present $&drop_from $&present $&dip_low $&dip_level $&dip_end $&dip_level $&dip_back $&present ]
tran $&step $&dip_stop
meas tran dip_time when v(hold)=$&half_vdd rise=1 from=$&drop_from to=$&dip_end
let dip_settled = dip_time + 1e-6
meas tran dip_hold min v(hold) from=$&dip_settled to=$&dip_end
meas tran recover_time when v(hold)=$&half_vdd fall=1 from=$&dip_end
set dip_hold = $&dip_hold
set recover_time = $&recover_time

* START-UP
* VDDH ramps up with VDDL absent, which comes up at 50 us, then with VDDL
* already up. The PWM starts at 100 us in both.
alter @voff[pulse] = [ 1 0 $&startup_pulses $&pulse_edge $&pulse_edge $&pulse_width $&pulse_period ]
alter @vddh[pwl] = [ 0 0 $&ramp_end $&top ]
alter @vddl[pwl] = [ 0 0 $&vddl_from 0 $&vddl_up $&present ]
tran $&step $&startup_end
let drawn = -i(vddh) - i(vddl)
meas tran start_mean avg drawn from=$&startup_from to=$&startup_end
meas tran start_hold find v(hold) at=$&startup_end
set start_absent = $&start_mean
set hold_start_absent = $&start_hold
alter @vddl[pwl] = [ 0 $&present $&startup_end $&present ]
tran $&step $&startup_end
let drawn = -i(vddh) - i(vddl)
meas tran start_mean avg drawn from=$&startup_from to=$&startup_end
meas tran start_hold find v(hold) at=$&startup_end
set start_present = $&start_mean
set hold_start_present = $&start_hold
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* A measure that finds no edge leaves its vector unset, and the set after
* it then fails, which voids the run.
if $hold_absent < 0.9 * $&top | $hold_present > 0.1 * $&top | $absent < 0 | $present < 0
  echo error: HOLD is not high with VDDL absent and low with it present, or a current is negative
  quit 1
end
if $hold_start_absent > 0.1 * $&top | $hold_start_present > 0.1 * $&top
  echo error: HOLD is not low once the PWM has run after start-up
  quit 1
end
if $dip_hold < $&half_vdd
  echo error: HOLD falls in the dip
  quit 1
end
let absent_na = 1e9 * $absent
let present_na = 1e9 * $present
let release_v = $release
let renew_v = $renew
let active_ua = 1e6 * $active
let assert_v = $assert
let active_release_v = $active_release
let assert_sag_v = $assert_sag
let assert_fast_v = $assert_fast
let start_absent_ua = 1e6 * $start_absent
let start_present_ua = 1e6 * $start_present
let start_ua = (start_absent_ua + start_present_ua - abs(start_absent_ua - start_present_ua)) / 2
* The recovery counts from the moment VDDL starts back from the dip.
let recover_us = 1e6 * ($recover_time - $&dip_end)
let run_seconds = clock_stop - clock_start
print absent_na present_na release_v renew_v active_ua assert_v active_release_v
+ assert_sag_v assert_fast_v start_absent_ua start_present_ua start_ua recover_us run_seconds
.endc
.end
