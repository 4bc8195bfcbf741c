sustim stimulator idle current, both legs low and the comparator off
.param vdd=5 vddl=1.8

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* INPUTS
* Both legs low holds both electrodes at VSS through their NMOS switches.
* The high inputs come from VDDL in a system, so their current is counted.
VEN0 EN0 0 {vddl}
VPOL0 POL0 0 0
VEN1 EN1 0 {vddl}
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
let clock_start = `cut -d' ' -f1 /proc/uptime`
op
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* CURRENTS
* A source's current is positive into its first node, so each supply
* delivers minus its current.
let vddh_ua = -1e6 * i(vddh)
let vddl_ua = -1e6 * i(vddl)
let inputs_ua = -1e6 * (i(ven0) + i(ven1))
let idle_ua = vddh_ua + vddl_ua + inputs_ua

* A total below zero means current flowing back into the supplies, which
* only a source inside the cell could give.
if length(idle_ua) = 1 & idle_ua >= 0
  let run_seconds = clock_stop - clock_start
  print idle_ua vddh_ua vddl_ua inputs_ua run_seconds
else
  echo error: the idle current is missing or flows back into the supplies
  quit 1
end
.endc
.end
