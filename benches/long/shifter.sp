sustim leg level shifters, lowest VDDL at which each follows its input
.param vdd=5 vddl=1.8
.param level=1.8 allowed=50n
.param settle=2u fall=10u wait=2u high=2u edge=1n tstep=10n
.csparam top={vdd}
.csparam step={tstep}
.csparam stop={settle+fall+wait+2*high}
.csparam rise_read={settle+fall+wait+allowed}
.csparam fall_read={settle+fall+wait+high+allowed}
.csparam corner_vddl={vddl}

* SUPPLIES
* VDDL falls from the corner's level to the trial level, then POL rises and
* falls once. HOLD stays low, so the shifters alone are judged.
VDDH VDDH 0 {vdd}
VDDL VDDL 0 PWL(0 {vddl} {settle} {vddl} {settle+fall} {level})
VHOLD HOLD 0 0

* INPUTS
* The logic that drives the inputs runs from VDDL, so their high level follows it.
VPOLLOGIC POLLOGIC 0 PWL(0 0 {settle+fall+wait} 0 {settle+fall+wait+edge} 1
+ {settle+fall+wait+high} 1 {settle+fall+wait+high+edge} 0)
BEN EN 0 V = v(VDDL)
BPOL POL 0 V = v(VDDL) * v(POLLOGIC)

XDUT EN POL HOLD WAKE E VDDH VDDL 0 sustim_leg
CE E 0 10p

* The detector's timer, which the leg's wake device pulls up.
CWAKE WAKE 0 0.15p

.control
save xdut.hs5 xdut.ls5
let clock_start = `cut -d' ' -f1 /proc/uptime`

* SEARCH
* A shifter follows at a level when its output has crossed to within a tenth
* of VDDH of its new rail by the allowed time after each POL edge. HS5 goes
* high and LS5 low on the rising edge. The range from 0 to the corner's VDDL
* is split into 1024 steps, and each shifter is searched on its own.
let floor = vector(2)
let index = 0
repeat 2
  set lower = 0
  set upper = 1024
  repeat 10
    let middle = ($lower + $upper) / 2
    let value = middle / 1024 * corner_vddl
    alterparam level = $&value
    reset
    tran $&step $&stop
    if index = 0
      meas tran after_rise find v(xdut.hs5) at=$&rise_read
      meas tran after_fall find v(xdut.hs5) at=$&fall_read
    else
      meas tran after_fall find v(xdut.ls5) at=$&rise_read
      meas tran after_rise find v(xdut.ls5) at=$&fall_read
    end
    if after_rise > 0.9 * top & after_fall < 0.1 * top
      set upper = $&middle
    else
      set lower = $&middle
    end
  end
  let floor[index] = $upper / 1024 * corner_vddl
  let index = index + 1
end
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* RESULT
* A shifter that follows at every trial prints the lowest step, and one that
* fails at the corner's own level prints that level.
let high_side_v = floor[0]
let low_side_v = floor[1]
let run_seconds = clock_stop - clock_start
print high_side_v low_side_v run_seconds
.endc
.end
