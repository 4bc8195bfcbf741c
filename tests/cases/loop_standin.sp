stim_ctrl in a loop with the ideal stimulator, load 1
.param vdd=5 vddl=1.8 sign=1
.param duty1=1 duty2=1 rest=20 cycles=12
.param tstep=100n
.include $ROOT/rtl/stim_ctrl.spice
.include $ROOT/tests/cases/stimulator_ideal.spice
.model stim_ctrl_model d_cosim simulation="$ROOT/build/model/stim_ctrl.so"

* Twelve cycles at N2 = 63 and the first tick fit before the stop.
.csparam cycles={cycles}
.csparam half={vddl/2}
.csparam step={tstep}
.csparam stop={1u + cycles * (200 + 5 + 5 * 63 + 4 + rest) * 1u + 2u}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

XCONTROLLER EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT N2 stim_ctrl
+ duty1={duty1} duty2={duty2} rest={rest}
XSTIMULATOR EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL 0 sustim_stimulator
+ sign={sign}

* LOAD 1
RS E0 TISSUE 2k
CDL TISSUE E1 50n
CEL0 E0 0 10p
CEL1 E1 0 10p

.control
save tissue e1 cmp_strobe n2
let clock_start = `cut -d' ' -f1 /proc/uptime`
tran $&step $&stop
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* PER CYCLE
* V_rest is read 100 ns before the strobe rises, since the strobe kicks a
* released electrode, and N2 half a tick after the strobe falls.
let vcdl = v(tissue) - v(e1)
let vrest_mv = 0
let k = 1
while k <= cycles
  meas tran strobe_rise when v(cmp_strobe)=$&half rise=$&k
  meas tran strobe_fall when v(cmp_strobe)=$&half fall=$&k
  let read_time = strobe_rise - 100n
  let count_time = strobe_fall + 0.5u
  meas tran vrest find vcdl at=$&read_time
  meas tran count find v(n2) at=$&count_time
  let cycle_mv = 1000 * vrest
  echo cycle $&k vrest_mv $&cycle_mv n2 $&count
  if k >= 8 & abs(cycle_mv) > vrest_mv
    let vrest_mv = abs(cycle_mv)
  end
  let k = k + 1
end

let n2_final = count
let run_seconds = clock_stop - clock_start
print n2_final vrest_mv run_seconds
.endc
.end
