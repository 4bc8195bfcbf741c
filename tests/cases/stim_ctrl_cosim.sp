stim_ctrl through d_cosim with a scripted comparator
.param vddl=1.8
.include $ROOT/rtl/stim_ctrl.spice
.model stim_ctrl_model d_cosim simulation="$ROOT/build/model/stim_ctrl.so"

* The test writes duty1, duty2, rest, the comparator's answers as the
* source VANSWERS, and the cycles and stop time.
.include script.spice

XCONTROLLER EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT N2 stim_ctrl
+ duty1={duty1} duty2={duty2} rest={rest}
.csparam half={vddl/2}

.control
save en0 pol0 en1 pol1 cmp_en cmp_strobe n2
let clock_start = `cut -d' ' -f1 /proc/uptime`
tran 100n $&stop
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* STEPS PER CYCLE
* Each search starts half a tick before the last strobe fell, where no
* output moves, so that a cycle with no rest still finds its first pulse.
let tick = 1u
let k = 1
let search_from = 0
while k <= cycles
  meas tran t_start when v(pol0)=$&half rise=1 from=$&search_from
  meas tran t_second when v(pol0)=$&half rise=2 from=$&search_from
  meas tran t_fall1 when v(pol0)=$&half fall=1 from=$&t_start
  meas tran t_phase2 when v(pol1)=$&half rise=1 from=$&t_start
  meas tran t_fall2 when v(pol1)=$&half fall=1 from=$&t_phase2
  meas tran t_last when v(pol0)=$&half rise=last from=$&t_start to=$&t_phase2
  meas tran t_measure when v(cmp_en)=$&half rise=1 from=$&t_phase2
  meas tran t_update when v(cmp_strobe)=$&half rise=1 from=$&t_measure
  meas tran t_end when v(cmp_strobe)=$&half fall=1 from=$&t_update
  let search_from = t_end - tick / 2
  meas tran t_next when v(pol0)=$&half rise=1 from=$&search_from
  let probe = t_end + tick / 2
  meas tran count find v(n2) at=$&probe

  let phase1 = (t_last + t_second - 2 * t_start) / tick
  let gap = (t_phase2 - t_start) / tick - phase1
  let phase2 = (t_measure - t_phase2) / tick
  let measure = (t_update - t_measure) / tick
  let update = (t_end - t_update) / tick
  let rest_ticks = (t_next - t_end) / tick
  let duty1_ticks = (t_fall1 - t_start) / tick
  let duty2_ticks = (t_fall2 - t_phase2) / tick
  echo cycle $&k n2 $&count phase1 $&phase1 gap $&gap phase2 $&phase2 measure $&measure update $&update rest $&rest_ticks duty1 $&duty1_ticks duty2 $&duty2_ticks
  let k = k + 1
end

let run_seconds = clock_stop - clock_start
print run_seconds
.endc
.end
