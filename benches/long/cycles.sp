sustim stimulator, 12 cycles timed with N2 driven to its limit
.param vdd=5 vddl=1.8 load=3 duty=0.2 rest=20 tstep=100n edge=1n
.param start=0.5u
.param rs={load == 1 ? 2k : (load == 2 ? 10k : 100)}
.param cdl={load == 1 ? 50n : (load == 2 ? 10n : 1u)}

* A comparator that always says 1 takes N2 through 48, 56, 60, 62 and 63,
* as the flipped-sign fault does, which is 699 phase-2 periods in 12 cycles.
.param phase2_periods=699 cycles=12
.param phase2_time={phase2_periods * 5u}
.csparam step={tstep}
.csparam stop={start + cycles * (205u + 4u + rest * 1u) + phase2_time + 1u}
.csparam active={cycles * 41 + phase2_periods}
.csparam logic={vddl}
.csparam count={cycles}

.model stim_ctrl_model d_cosim simulation="$ROOT/build/model/stim_ctrl.so"
.include $ROOT/rtl/stim_ctrl.spice

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* CONTROLLER
* Its decision input is held high, and the stimulator's CMP_OUT is only loaded.
VDECISION DECISION 0 {vddl}
XCONTROL EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE DECISION N2 stim_ctrl
+ duty1={floor(duty * 5 + 0.5)} duty2=1 rest={rest} start={start} edge={edge}

XDUT EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL 0 sustim_stimulator

* LOAD
RS E0 TISSUE {rs}
CDL TISSUE E1 {cdl}
CEL0 E0 0 10p
CEL1 E1 0 10p
CLOAD CMP_OUT 0 5f

.control
save n2 cmp_strobe tissue e1

* ngspice lowers trtol from 7 to 1 for a circuit with XSPICE devices, which
* doubles the time points of the stimulator. xtrtol keeps the 7 that every
* other bench runs with.
set xtrtol=7
let clock_start = `cut -d' ' -f1 /proc/uptime`
tran $&step $&stop
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* The last update must have happened, and N2 must have reached its limit,
* which it does from the fifth cycle on.
meas tran last_strobe when v(cmp_strobe)=$&logic/2 fall=$&count
let read_time = last_strobe + 0.5u
meas tran n2_final find v(n2) at=$&read_time
if last_strobe > 0 & n2_final > 62.5
  let run_seconds = clock_stop - clock_start
  let seconds_per_period = run_seconds / $&active
  let active_periods = $&active
  print run_seconds seconds_per_period active_periods n2_final
else
  echo error: the twelfth update was not reached or N2 did not reach 63
  quit 1
end
.endc
.end
