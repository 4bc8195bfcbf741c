sustim channel leakage, both switches of each leg off
.param vdd=5 vddl=1.8
.csparam top={vdd}
.csparam half={vdd/2}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* INPUTS
* EN low turns both switches of a leg off whatever POL is, because the decode
* then holds both level shifters in their off state. POL is tied to VSS so
* that no input floats.
VEN0 EN0 0 0
VPOL0 POL0 0 0
VEN1 EN1 0 0
VPOL1 POL1 0 0

XDUT EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL 0 sustim_channel

* ELECTRODES
* One swept source drives both electrodes, each through its own ammeter.
VDRIVE DRIVE 0 0
VE0 DRIVE E0 0
VE1 DRIVE E1 0

.control
let clock_start = `cut -d' ' -f1 /proc/uptime`
dc vdrive 0 $&top $&half
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* CURRENTS
* A source's current is positive from its first node through it to its
* second, so these are the currents into the electrodes.
let into_e0 = 1e9 * i(ve0)
let into_e1 = 1e9 * i(ve1)

if length(into_e0) = 3 & length(into_e1) = 3
  let e0_vss_na = into_e0[0]
  let e0_half_na = into_e0[1]
  let e0_vddh_na = into_e0[2]
  let e1_vss_na = into_e1[0]
  let e1_half_na = into_e1[1]
  let e1_vddh_na = into_e1[2]
  let leakage_na = vecmax(abs(into_e0))
  if vecmax(abs(into_e1)) > leakage_na
    let leakage_na = vecmax(abs(into_e1))
  end
  let run_seconds = clock_stop - clock_start
  print leakage_na e0_vss_na e0_half_na e0_vddh_na e1_vss_na e1_half_na e1_vddh_na run_seconds
else
  echo error: the sweep did not give three points
  quit 1
end
.endc
.end
