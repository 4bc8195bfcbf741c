sustim channel electrode excursions and drain junction charge, load 3
.param vdd=5 vddl=1.8
.param period=5u edge=1n start=1u
.param duty1=0.8 duty2=0.2 phase1=40
* The junction charge of a phase-2 period falls with Vcdl and stops long before
* Vcdl reaches zero, so no shorter window is representative. Phase 2 runs whole,
* 44 periods, after which Vcdl at duty 1 = 0.8 is within 0.1 V of zero at every
* corner.
.param phase2=44
.param tstep=100n
.csparam step={tstep}
.csparam phase1_start={start}
.csparam gap_start={start+phase1*period}
.csparam phase2_start={start+(phase1+1)*period}
.csparam phase2_end={start+(phase1+1+phase2)*period}
.csparam phase1_periods={phase1}
.csparam phase2_periods={phase2}
.csparam rail={vdd}

* The schematic gives the switches no diffusion geometry, and BSIM4 then takes a
* fixed 1e-14 A junction for each device at every temperature. So the electrode
* side of every switch unit gets the extracted layout's area and perimeter
* (um2 and um, as the kit sets scale=1e-6). Zero gives the bare schematic.
* The figures are the electrode-side totals of the extracted sustim_leg divided
* by the units: 24.824 um2 and 173.52 um over the eight 21.4 um NMOS gates, 20.88
* um2 and 145.74 um over the five PMOS gates. They must follow the unit width: in a
* transient probe the 8 um units' 1.16 um2 and 8.29 um on a 24 um gate gave no
* junction current at all, while the area or the perimeter of a 24 um gate
* alone gave milliamperes at -0.8 V. Why the kit's model drops it was not traced.
.param junction_area_n=3.103 junction_perimeter_n=21.69
.param junction_area_p=4.176 junction_perimeter_p=29.148
.csparam area_n={junction_area_n}
.csparam perimeter_n={junction_perimeter_n}
.csparam area_p={junction_area_p}
.csparam perimeter_p={junction_perimeter_p}

* SUPPLIES
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vddl}

* INPUTS
VEN0 EN0 0 {vddl}
VEN1 EN1 0 {vddl}
VPOL0 POL0 0 PULSE(0 {vddl} {start} {edge} {edge} {duty1*period-edge} {period} {phase1})
VPOL1 POL1 0 PULSE(0 {vddl} {start+(phase1+1)*period} {edge} {edge} {duty2*period-edge} {period} {phase2})

XDUT EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL 0 sustim_channel

* LOAD 3
RS E0 TISSUE 100
CDL TISSUE E1 1u
CEL0 E0 0 10p
CEL1 E1 0 10p

* The level shifters are bistable at the operating point. With the kit's binned
* models at ss and -40 C the solver left E1 at VDDH there, which charged Cdl
* before the run, so the load is held empty for the operating point.
.ic v(e0)=0 v(e1)=0 v(tissue)=0

.control
save e0 e1
save @m.xdut.x0.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[ibd]
save @m.xdut.x1.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[ibd]
save @m.xdut.x0.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[ibd]
save @m.xdut.x1.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[ibd]

* JUNCTION GEOMETRY
alter @m.xdut.x0.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[ad] = $&area_n
alter @m.xdut.x0.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[pd] = $&perimeter_n
alter @m.xdut.x1.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[ad] = $&area_n
alter @m.xdut.x1.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[pd] = $&perimeter_n
alter @m.xdut.x0.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[ad] = $&area_p
alter @m.xdut.x0.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[pd] = $&perimeter_p
alter @m.xdut.x1.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[ad] = $&area_p
alter @m.xdut.x1.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[pd] = $&perimeter_p

* ngspice keeps its run time in no vector, so the wall clock is read around the run.
let clock_start = `cut -d' ' -f1 /proc/uptime`
tran $&step $&phase2_end
let clock_stop = `cut -d' ' -f1 /proc/uptime`

* ELECTRODES
* The lowest is printed from VSS and the highest from VDDH.
let lower = (v(e0) + v(e1) - abs(v(e0) - v(e1))) / 2
let upper = (v(e0) + v(e1) + abs(v(e0) - v(e1))) / 2

* JUNCTIONS
* ibd is the current through a switch's electrode-side junction, positive when
* it is forward biased: from VSS into an electrode below VSS, or from an
* electrode above VDDH into its n-well. The forward parts of the four are added,
* which is the charge injected into the substrate and the wells. Current that a
* switch's channel carries in reverse stays in the bridge and is not counted,
* nor is reverse leakage.
let n0 = @m.xdut.x0.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[ibd]
let n1 = @m.xdut.x1.xmnsw.msky130_fd_pr__nfet_g5v0d10v5[ibd]
let p0 = @m.xdut.x0.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let p1 = @m.xdut.x1.xmpsw.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let forward = (n0 + abs(n0) + n1 + abs(n1) + p0 + abs(p0) + p1 + abs(p1)) / 2

* PHASE 1
meas tran phase1_low min lower from=$&phase1_start to=$&gap_start
meas tran phase1_high max upper from=$&phase1_start to=$&gap_start
meas tran phase1_charge integ forward from=$&phase1_start to=$&gap_start

* GAP
meas tran gap_low min lower from=$&gap_start to=$&phase2_start
meas tran gap_charge integ forward from=$&gap_start to=$&phase2_start

* PHASE 2
meas tran phase2_low min lower from=$&phase2_start to=$&phase2_end
meas tran phase2_high max upper from=$&phase2_start to=$&phase2_end
meas tran phase2_charge integ forward from=$&phase2_start to=$&phase2_end

* Without these checks a failed measure would only be absent from the log.
if phase1_charge >= 0 & gap_charge >= 0 & phase2_charge >= 0 & abs(phase1_low) >= 0 & abs(gap_low) >= 0 & abs(phase2_low) >= 0 & abs(phase1_high) >= 0 & abs(phase2_high) >= 0
  let phase1_lowest_mv = 1000 * phase1_low
  let phase1_highest_mv = 1000 * (phase1_high - rail)
  let phase1_junction_pc = 1e12 * phase1_charge / phase1_periods
  let gap_lowest_mv = 1000 * gap_low
  let gap_junction_pc = 1e12 * gap_charge
  let lowest_mv = 1000 * phase2_low
  let highest_mv = 1000 * (phase2_high - rail)
  let junction_pc = 1e12 * phase2_charge / phase2_periods
  let run_seconds = clock_stop - clock_start
  print phase1_lowest_mv phase1_highest_mv phase1_junction_pc
  print gap_lowest_mv gap_junction_pc
  print lowest_mv highest_mv junction_pc run_seconds
else
  echo error: a measure failed
  quit 1
end
.endc
.end
