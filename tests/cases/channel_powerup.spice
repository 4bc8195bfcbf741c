.param pulse_current=5u pulse_time=40u supply_ohms=1meg late_current=20u back_current=0
.param drive0n=0 drive0p=0 drive1n=0 drive1p=0 drive_early=0

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
* E0 takes the pulse current during the ramp and gives it back after it, so
* the load passes twice the pulse charge while its net charge is zero.
IOUT VSS E0 PWL(0 0 2u 0 2.1u {pulse_current} {2u+pulse_time} {pulse_current} {2.1u+pulse_time} 0)
IBACK E0 VSS PWL(0 0 60u 0 60.1u {pulse_current} {60u+pulse_time} {pulse_current} {60.1u+pulse_time} 0)
RE1 E1 VSS 1

* SUPPLY
* The late current ends before the last microsecond of the run.
RSUPPLY VDDH VSS {supply_ohms}
ILATE VDDH VSS PWL(0 0 100u 0 100.1u {late_current} 108u {late_current} 108.1u 0)
IRETURN VSS VDDH {back_current}

* SWITCH GATES
* Each gate sits at its given drive after the ramp. A drive during the ramp
* alone is not the bench's to judge.
X0 VDDH VSS gates n={drive0n} p={drive0p}
X1 VDDH VSS gates n={drive1n} p={drive1p}

* UNPOWERED INPUTS
* Any level on VDDL or an input drives 1 uA per volt through the load.
BINPUTS VSS E0 I = 1u * (v(VDDL, VSS) + v(EN0, VSS) + v(POL0, VSS) + v(EN1, VSS) + v(POL1, VSS))
.ends sustim_channel

.subckt gates VDDH VSS n=0 p=0
BGN GN VSS V = (time > 10u ? n : drive_early)
BGP GP VSS V = v(VDDH, VSS) - (time > 10u ? p : drive_early)
.ends gates
