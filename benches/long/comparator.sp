sustim residual-voltage comparator, operating point, gain, current and decision sweeps
.param vdd=5 vddl=1.8
.param trial=0 on=1 drive_ohms=1u
.param enable=0.5u settle=3u read=0.9u edge=2n tstep=10n
.csparam logic={vddl}
.csparam step={tstep}
.csparam settled={enable+settle-10n}
.csparam read_time={enable+settle+read}
.csparam stop={enable+settle+read+0.1u}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* MEASURE STEP
VEN CMP_EN 0 PWL(0 0 {enable-edge/2} 0 {enable+edge/2} {on*vddl})
VSTROBE CMP_STROBE 0 PWL(0 0 {enable+settle-edge/2} 0 {enable+settle+edge/2} {on*vddl})

* INPUTS
* Ideal inputs, so that the gain is the preamplifier's alone. The fine sweep
* cuts them off with drive_ohms and takes the offset bench's load 2, which
* carries no current under ideal inputs. They are not switched with .if,
* because ngspice then keeps every model of the kit, and some models need
* parameters that the corner's files leave undefined.
VINP DRIVE0 0 {trial}
VINN DRIVE1 0 0
RDRIVE0 DRIVE0 E0 {drive_ohms}
RDRIVE1 DRIVE1 E1 {drive_ohms}
XDUT E0 E1 CMP_EN CMP_STROBE CMP_OUT 0 VDDH VDDL 0 sustim_comparator

* LOAD 2
RS E0 TISSUE 10k
CDL TISSUE E1 10n
CEL0 E0 0 10p
CEL1 E1 0 10p
RLOW E1 0 50
.ic v(tissue)={trial}

CLOAD CMP_OUT 0 5f

.control
let clock_start = `cut -d' ' -f1 /proc/uptime`

* DISABLED
* CMP_EN and CMP_STROBE stay low for the whole run.
alterparam on = 0
reset
tran $&step $&stop
meas tran disabled_high find i(vddh) at=$&settled
meas tran disabled_low find i(vddl) at=$&settled
let disabled = -1e9 * (disabled_high + disabled_low)
set disabled_na = $&disabled

* ENABLED
* Supply current just before the strobe, and the preamplifier's outputs at
* plus and minus 1 mV.
alterparam on = 1
alterparam trial = 1m
reset
tran $&step $&stop
meas tran enabled_high find i(vddh) at=$&settled
meas tran out_high find v(xdut.out1) at=$&settled
meas tran diode_high find v(xdut.diode) at=$&settled
let enabled = -1e6 * enabled_high
let difference = out_high - diode_high
set enabled_ua = $&enabled
set difference_high = $&difference
alterparam trial = -1m
reset
tran $&step $&stop
meas tran out_low find v(xdut.out1) at=$&settled
meas tran diode_low find v(xdut.diode) at=$&settled
let difference = out_low - diode_low
set difference_low = $&difference

* DECISION SWEEP
* The search assumes one change of decision over its range, from 0 below
* to 1 above. The sweep visits every trial of the search's first three
* halvings and fine steps near zero, and counts the changes.
set changes = 0
set last = -1
set lowest = -1
foreach value -1 -0.875 -0.75 -0.625 -0.5 -0.375 -0.25 -0.125 -0.05 -0.02 -0.01 -5m -2m -1m -0.5m 0 0.5m 1m 2m 5m 0.01 0.02 0.05 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1
  alterparam trial = $value
  reset
  tran $&step $&stop
  meas tran level find v(cmp_out) at=$&read_time
  if level > 0.2 * logic & level < 0.8 * logic
    echo error: CMP_OUT is neither high nor low at the read
    quit 1
  end
  let decision = 0
  if level > 0.5 * logic
    let decision = 1
  end
  let count = $changes
  if $last >= 0
    if decision <> $last
      let count = $changes + 1
    end
  else
    set lowest = "$&decision"
  end
  set changes = "$&count"
  set last = "$&decision"
end
let clock_stop = `cut -d' ' -f1 /proc/uptime`
let run_seconds = clock_stop - clock_start
let disabled_na = $disabled_na
let enabled_ua = $enabled_ua
let gain = ($difference_high - $difference_low) / 2m
let changes = $changes
let decision_low = $lowest
let decision_high = $last
print disabled_na enabled_ua gain changes decision_low decision_high run_seconds

* FINE SWEEP
* At the 10 ns step the decision can turn more than once within a search
* step of the threshold, which the sweep above is too coarse to see. The
* offset bench's search finds the threshold on load 2, and 51 trials 0.02 mV
* apart over 0.5 mV either side of it count the changes.
set fine_start = `cut -d' ' -f1 /proc/uptime`
alterparam drive_ohms = 1e15
set lower = 0
set upper = 4096
* The middle is kept as a variable, because each tran makes a new plot
* current and the vectors of the last plot are no longer found.
repeat 12
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  let value = $middle / 2048 - 1
  alterparam trial = $&value
  reset
  tran $&step $&stop
  meas tran level find v(cmp_out) at=$&read_time
  if level > 0.8 * logic
    set upper = $middle
  else
    if level < 0.2 * logic
      set lower = $middle
    else
      echo error: CMP_OUT is neither high nor low at the read
      quit 1
    end
  end
end

* A search that never turned centres the sweep on its limit, which the
* offset bench prints as its figure.
if $upper = 4096
  set threshold = 1
else
  if $lower = 0
    set threshold = -1
  else
    let middle = ($lower + $upper) / 4096 - 1
    set threshold = "$&middle"
  end
end

set fine_changes = 0
set fine_last = -1
set index = 0
repeat 51
  let value = $threshold + ($index - 25) * 20u
  if $index = 0
    set fine_lowest = "$&value"
  end
  set fine_highest = "$&value"
  alterparam trial = $&value
  reset
  tran $&step $&stop
  meas tran level find v(cmp_out) at=$&read_time
  if level > 0.2 * logic & level < 0.8 * logic
    echo error: CMP_OUT is neither high nor low at the read
    quit 1
  end
  let decision = 0
  if level > 0.5 * logic
    let decision = 1
  end
  let count = $fine_changes
  if $fine_last >= 0
    if decision <> $fine_last
      let count = $fine_changes + 1
    end
  end
  set fine_changes = "$&count"
  set fine_last = "$&decision"
  let next = $index + 1
  set index = "$&next"
end
let clock_stop = `cut -d' ' -f1 /proc/uptime`
let fine_seconds = clock_stop - $fine_start
let fine_threshold_mv = 1000 * $threshold
let fine_low_mv = 1000 * $fine_lowest
let fine_high_mv = 1000 * $fine_highest
let fine_changes = $fine_changes
print fine_threshold_mv fine_low_mv fine_high_mv fine_changes fine_seconds
.endc
.end
