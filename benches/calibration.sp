sustim stimulator, calibration loop closed through the controller
.param vdd=5 vddl=1.8 load=1 duty=0.2 rest=20 cycles=12 edge=5n start=0.5u
.param rs={load == 1 ? 2k : (load == 2 ? 10k : 100)}
.param cdl={load == 1 ? 50n : (load == 2 ? 10n : 1u)}
.param phase1_ticks={duty * 5}

* A 1 us step, 5 ns controller edges and reltol 2e-3 halve the run time
* against 100 ns, 1 ns and 1e-3, which the Stimulator note compares.
.param tstep=1u reltol=2e-3
.csparam relative={reltol}

* The stop allows N2 = 63 in every cycle, and the run halts at the last strobe.
.csparam cycles={cycles}
.csparam half={vddl/2}
.csparam step={tstep}
.csparam finish={1u + cycles * (200u + 5u + 5u * 63 + 4u + rest * 1u) + 2u}

.model stim_ctrl_model d_cosim simulation="$ROOT/build/model/stim_ctrl.so"
.include $ROOT/rtl/stim_ctrl.spice

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* CONTROLLER
XCONTROL EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT N2 stim_ctrl
+ duty1={floor(phase1_ticks + 0.5)} duty2=1 rest={rest} start={start} edge={edge}

XDUT EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL 0 sustim_stimulator

* LOAD
RS E0 TISSUE {rs}
CDL TISSUE E1 {cdl}
CEL0 E0 0 10p
CEL1 E1 0 10p

.control
save tissue e1 cmp_strobe n2
set xtrtol=7
option reltol=$&relative
if cycles < 12
  echo error: the bench runs 12 cycles or more, not $&cycles
  quit 1
end
let clock_start = `cut -d' ' -f1 /proc/uptime`

* CYCLES
* The run halts as each strobe rises and again 1.5 us later, once the strobe
* has fallen and N2 has settled, so no thirteenth cycle is simulated.
let vrest_read = vector(cycles)
let n2_read = vector(cycles)
let k = 1
stop when v(cmp_strobe) > $&half
tran $&step $&finish
while k <= cycles
  let now = time[length(time) - 1]
  if v(cmp_strobe)[length(time) - 1] < $&half | now > finish - 1u
    echo error: cycle $&k never reached its strobe, the run ended at $&now s
    quit 1
  end
  delete all
  let settled = now + 1.5u
  stop when time > $&settled
  resume

  * V_rest 100 ns before the strobe rises, because the strobe kicks the
  * released electrode, and N2 half a tick after the strobe falls.
  let strobe_rise = -1
  let strobe_fall = -1
  let vrest = 1e3
  let count = -1
  let vcdl = v(tissue) - v(e1)
  meas tran strobe_rise when v(cmp_strobe)=$&half rise=$&k
  meas tran strobe_fall when v(cmp_strobe)=$&half fall=$&k
  let read_time = strobe_rise - 100n
  let count_time = strobe_fall + 0.5u
  meas tran vrest find vcdl at=$&read_time
  meas tran count find v(n2) at=$&count_time
  if strobe_rise < 0 | strobe_fall - strobe_rise < 0.5u | strobe_fall - strobe_rise > 1.5u | vrest > 99 | count < 0
    echo error: cycle $&k has no strobe, V_rest or N2 to read
    quit 1
  end
  let vrest_read[k - 1] = 1000 * vrest
  let n2_read[k - 1] = floor(count + 0.5)
  delete all
  let k = k + 1
  if k <= cycles
    stop when v(cmp_strobe) > $&half
    resume
  end
end
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* FIGURES
let vrest_mv = 0
let k = 1
while k <= cycles
  let cycle_mv = vrest_read[k - 1]
  let cycle_n2 = n2_read[k - 1]
  echo cycle $&k vrest_mv $&cycle_mv n2 $&cycle_n2
  if k >= 8 & abs(cycle_mv) > vrest_mv
    let vrest_mv = abs(cycle_mv)
  end
  let k = k + 1
end
let n2_final = n2_read[cycles - 1]
let run_seconds = clock_stop - clock_start
print vrest_mv n2_final run_seconds
.endc
.end
