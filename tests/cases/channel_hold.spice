.param supply_ohms=1meg late_current=20u late_start=30u late_end=38u back_current=0
.param drive0n=0 drive0p=0 drive1n=0 drive1p=0 early_drive=0 sag_vddl=1

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
RE0 E0 VSS 1
RE1 E1 VSS 1

* SUPPLY
RSUPPLY VDDH VSS {supply_ohms}
ILATE VDDH VSS PWL(0 0 {late_start} 0 {late_start+0.1u} {late_current}
+ {late_end-0.1u} {late_current} {late_end} 0)
IRETURN VSS VDDH {back_current}

* HOLD
BSAGGED SAGGED VSS V = v(VDDL, VSS) < sag_vddl
BHOLD HOLD VSS V = v(VDDH, VSS) * v(SAGGED, VSS)

* SWITCH GATES
* Each gate takes its drive once VDDL is below sag_vddl. The early drive
* ends 5 us before VDDL starts to fall.
VEARLY EARLY VSS PWL(0 1 5u 1 5.1u 0)
X0 SAGGED EARLY VDDH VSS gates n={drive0n} p={drive0p}
X1 SAGGED EARLY VDDH VSS gates n={drive1n} p={drive1p}
.ends sustim_channel

.subckt gates SAGGED EARLY VDDH VSS n=0 p=0
BGN GN VSS V = n * v(SAGGED, VSS) + early_drive * v(EARLY, VSS)
BGP GP VSS V = v(VDDH, VSS) - p * v(SAGGED, VSS) - early_drive * v(EARLY, VSS)
.ends gates
