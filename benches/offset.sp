sustim residual-voltage comparator, input-referred offset on load 2
.param vdd=5 vddl=1.8
.param trial=0
.param enable=0.5u settle=3u read=0.9u edge=2n tstep=10n
.csparam logic={vddl}
.csparam step={tstep}
.csparam read_time={enable+settle+read}
.csparam stop={enable+settle+read+0.1u}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* MEASURE STEP
VEN CMP_EN 0 PWL(0 0 {enable-edge/2} 0 {enable+edge/2} {vddl})
VSTROBE CMP_STROBE 0 PWL(0 0 {enable+settle-edge/2} 0 {enable+settle+edge/2} {vddl})

XDUT E0 E1 CMP_EN CMP_STROBE CMP_OUT 0 VDDH VDDL 0 sustim_comparator

* LOAD 2
* E1 is held by its low-side switch and E0 is released.
RS E0 TISSUE 10k
CDL TISSUE E1 10n
CEL0 E0 0 10p
CEL1 E1 0 10p
RLOW E1 0 50

* The Cdl voltage has no DC path, so the operating point holds TISSUE at the
* trial value and the transient lets it go.
.ic v(tissue)={trial}

* CMP_OUT
CLOAD CMP_OUT 0 5f

.control
let clock_start = `cut -d' ' -f1 /proc/uptime`

* SEARCH
* The range of -1 V to +1 V is split into 4096 steps, and the search keeps
* the bracket in whole steps so that no trial value is rounded.
set lower = 0
set upper = 4096
repeat 12
  let middle = ($lower + $upper) / 2
  let value = middle / 2048 - 1
  alterparam trial = $&value
  reset
  tran $&step $&stop
  meas tran level find v(cmp_out) at=$&read_time
  if level > 0.8 * logic
    set upper = $&middle
  else
    if level < 0.2 * logic
      set lower = $&middle
    else
      echo error: CMP_OUT is neither high nor low at the read
      quit 1
    end
  end
end
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* RESULT
* A search that never turned ends at its limit, which is printed as the figure.
if $upper = 4096
  let offset_mv = 1000
else
  if $lower = 0
    let offset_mv = -1000
  else
    let offset_mv = 1000 * (($lower + $upper) / 4096 - 1)
  end
end
let run_seconds = clock_stop - clock_start
print offset_mv run_seconds
.endc
.end
