sustim VDDL-presence detector, thresholds and supply current
.param vdd=5 vddl=1.8
.param rise=200u fall=1m tstep=100n
.csparam top={vdd}
.csparam half_vdd={vdd/2}
.csparam present={vddl}
.csparam step={tstep}
.csparam peak_time={rise}
.csparam stop={rise+fall}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 0

XDUT HOLD VDDH VDDL 0 sustim_detector

* The HOLD inputs of the two legs' four shifters.
CHOLD HOLD 0 5f

.control
let clock_start = `cut -d' ' -f1 /proc/uptime`

* CURRENT
* VDDL absent, then at the corner's level. Each analysis makes a new plot,
* so every result is kept in a variable.
op
let absent = -i(vddh)
let level = v(hold)
set absent = $&absent
set hold_absent = $&level
alter vddl dc=$&present
op
let present = -i(vddh) - i(vddl)
let level = v(hold)
set present = $&present
set hold_present = $&level

* THRESHOLDS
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
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* A measure that finds no edge leaves its vector unset, and the set above
* then fails, which voids the run.
if $hold_absent > 0.9 * $&top & $hold_present < 0.1 * $&top & $absent >= 0 & $present >= 0
  let absent_na = 1e9 * $absent
  let present_na = 1e9 * $present
  let release_v = $release
  let renew_v = $renew
  let run_seconds = clock_stop - clock_start
  print absent_na present_na release_v renew_v run_seconds
else
  echo error: HOLD is not high with VDDL absent and low with it present, or a current is negative
  quit 1
end
.endc
.end
