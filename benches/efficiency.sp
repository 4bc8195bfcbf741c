sustim channel efficiency, load 1, duty 0.2
.param vdd=5 vddl=1.8
.param period=5u ontime=1u edge=1n start=1u phase1=40 phase2=12
.param tstep=100n tstop=800u
.csparam step={tstep}
.csparam stop={tstop}
.csparam pwm_periods={phase1+phase2}
.csparam phase2_end={start+(phase1+1+phase2)*period}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* INPUTS
VEN0 EN0 0 {vddl}
VEN1 EN1 0 {vddl}
VPOL0 POL0 0 PULSE(0 {vddl} {start} {edge} {edge} {ontime-edge} {period} {phase1})
VPOL1 POL1 0 PULSE(0 {vddl} {start+(phase1+1)*period} {edge} {edge} {ontime-edge} {period} {phase2})

XDUT EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL 0 sustim_channel

* LOAD 1
RS E0 TISSUE 2k
CDL TISSUE E1 50n
CEL0 E0 0 10p
CEL1 E1 0 10p

.control
save e0 e1 tissue vddh vddl vddh#branch vddl#branch @rs[i]

* ngspice keeps its run time in no vector, so the wall clock is read around the run.
let clock_start = `cut -d' ' -f1 /proc/uptime`
tran $&step $&stop
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* CYCLE END
let vcdl = v(tissue) - v(e1)
let vcdl_abs = abs(vcdl)
let vcdl_final = vcdl_abs[length(vcdl_abs) - 1]
meas tran settle when vcdl_abs=1m fall=last
meas tran vcdl_after find vcdl at=$&phase2_end

* ENERGY
let p_rs = (v(e0) - v(tissue)) * @rs[i]
let p_supply = -v(vddh) * i(vddh) - v(vddl) * i(vddl)
meas tran e_rs integ p_rs from=0 to=$&settle
meas tran e_supply integ p_supply from=0 to=$&settle

* Without these checks a failed measure would only be absent from the log.
if vcdl_final < 1m & settle > 0 & e_rs > 0 & e_supply > 0 & abs(vcdl_after) >= 0
  let efficiency_pct = 100 * e_rs / e_supply
  let vcdl_after_phase2_mv = 1000 * vcdl_after
  let run_seconds = clock_stop - clock_start
  let seconds_per_period = run_seconds / pwm_periods
  print efficiency_pct vcdl_after_phase2_mv run_seconds seconds_per_period
else
  echo error: a measure failed, or Vcdl was still above 1 mV at the end
  quit 1
end
.endc
.end
