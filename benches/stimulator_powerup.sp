sustim stimulator power-up, VDDH ramped with VDDL at 0, load 1
.param vdd=5
.param ramp=10u hold=100u window=1u
.param tstep=100n
.csparam step={tstep}
.csparam stop={ramp+hold}
.csparam window_start={ramp+hold-window}
.csparam ramp_end={ramp}

* SUPPLIES
* VDDL and the inputs stay at 0 V whatever the corner's vddl, because their
* drivers are not powered yet.
VDDH VDDH 0 PWL(0 0 {ramp} {vdd})
VDDL VDDL 0 0

* INPUTS
VEN0 EN0 0 0
VPOL0 POL0 0 0
VEN1 EN1 0 0
VPOL1 POL1 0 0
VCMPEN CMP_EN 0 0
VSTROBE CMP_STROBE 0 0

XDUT EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL 0 sustim_stimulator

* LOAD 1
RS E0 TISSUE 2k
CDL TISSUE E1 50n
CEL0 E0 0 10p
CEL1 E1 0 10p

* CMP_OUT
CLOAD CMP_OUT 0 5f

.control
save vddh vddh#branch @rs[i] xdut.xchannel.x0.gp xdut.xchannel.x0.gn xdut.xchannel.x1.gp xdut.xchannel.x1.gn

* ngspice keeps its run time in no vector, so the wall clock is read around the run.
let clock_start = `cut -d' ' -f1 /proc/uptime`
tran $&step $&stop
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* ELECTRODE CHARGE
* The current is rectified before it is integrated, so a pulse that comes
* back through the load adds to the charge instead of cancelling it.
let rs_abs = abs(@rs[i])
meas tran charge integ rs_abs from=0 to=$&stop

* SUPPLY CURRENT
let drawn = -i(vddh)
meas tran drawn_end avg drawn from=$&window_start to=$&stop

* SWITCH GATES
* The largest gate drive of the four bridge switches after the ramp, which
* shows a switch turned on even where both electrodes sit at one rail and
* no charge flows through the load.
let drive_n = (v(xdut.xchannel.x0.gn) + v(xdut.xchannel.x1.gn) + abs(v(xdut.xchannel.x0.gn) - v(xdut.xchannel.x1.gn))) / 2
let drive_p = v(vddh) - (v(xdut.xchannel.x0.gp) + v(xdut.xchannel.x1.gp) - abs(v(xdut.xchannel.x0.gp) - v(xdut.xchannel.x1.gp))) / 2
let drive = (drive_n + drive_p + abs(drive_n - drive_p)) / 2
meas tran drive_max max drive from=$&ramp_end to=$&stop

* A current flowing back into VDDH at the end means a wrong sign or a source
* inside the cell, so the run stops instead of printing its magnitude. The
* length is checked because an unsaved Rs current integrates to 0 silently.
if length(rs_abs) = length(time) & charge >= 0 & drawn_end >= 0 & length(drive) = length(time)
  let electrode_nc = 1e9 * charge
  let supply_ua = 1e6 * drawn_end
  let drive_v = drive_max
  let run_seconds = clock_stop - clock_start
  print electrode_nc supply_ua drive_v run_seconds
else
  if drawn_end < 0
    echo error: VDDH current flows back into the supply at the end of the run
  else
    echo error: a measure failed
  end
  quit 1
end
.endc
.end
