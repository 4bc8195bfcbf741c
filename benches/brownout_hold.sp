sustim channel VDDL held low with VDDH up, all inputs low
.param vdd=5 vddl=1.8 level=0.9
.param settle=10u fall=10u hold=50u window=1u tstep=100n
.csparam top={vdd}
.csparam step={tstep}
.csparam stop={settle+fall+hold}
.csparam fall_start={settle}
.csparam window_start={settle+fall+hold-window}

* SUPPLIES
* VDDL falls from the corner's level to the held level in 10 us, and the
* current is read 50 us after it gets there.
VDDH VDDH 0 {vdd}
VDDL VDDL 0 PWL(0 {vddl} {settle} {vddl} {settle+fall} {level})

* INPUTS
VEN0 EN0 0 0
VPOL0 POL0 0 0
VEN1 EN1 0 0
VPOL1 POL1 0 0

XDUT EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL 0 sustim_channel

* LOAD 1
RS E0 TISSUE 2k
CDL TISSUE E1 50n
CEL0 E0 0 10p
CEL1 E1 0 10p

.control
save vddh#branch vddh hold xdut.x0.gp xdut.x0.gn xdut.x1.gp xdut.x1.gn

let clock_start = `cut -d' ' -f1 /proc/uptime`
tran $&step $&stop
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* SUPPLY CURRENT
let drawn = -i(vddh)
meas tran drawn_end avg drawn from=$&window_start to=$&stop
meas tran drawn_peak max drawn from=$&fall_start to=$&stop

* SWITCH GATES
* Every input is low, so every switch must be off at the held level.
let drive_n = (v(xdut.x0.gn) + v(xdut.x1.gn) + abs(v(xdut.x0.gn) - v(xdut.x1.gn))) / 2
let drive_p = v(vddh) - (v(xdut.x0.gp) + v(xdut.x1.gp) - abs(v(xdut.x0.gp) - v(xdut.x1.gp))) / 2
let drive = (drive_n + drive_p + abs(drive_n - drive_p)) / 2
meas tran drive_max max drive from=$&fall_start to=$&stop
meas tran hold_end find v(hold) at=$&stop

* A current that flows back into VDDH at the end means a wrong sign or a
* source inside the cell, so the run stops instead of printing its magnitude.
if length(drawn) = length(time) & drawn_end >= 0 & length(drive) = length(time)
  let supply_ua = 1e6 * drawn_end
  let supply_peak_ua = 1e6 * drawn_peak
  let drive_v = drive_max
  let hold_v = hold_end
  let run_seconds = clock_stop - clock_start
  print supply_ua supply_peak_ua drive_v hold_v run_seconds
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
