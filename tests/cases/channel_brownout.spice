.param drive0n=0 drive0p=0 drive1p=0 on0n=0 on0p=0 on1n=0 sag1p=0
.param burst0n=0 burst0p=0 burst_start=41.005u burst_width=40n
.param load_current=20u load_time=10u load_start=30u return_current=20u return_start=50u
.param supply_ohms=1meg sag_vddl=1 sag_from=0 sag_to=1
.param scale1=1 scale1_from=0 scale1_to=0 scale2=1 scale2_from=0 scale2_to=0

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
* LOAD
* E0 takes the load current for the load time and, if asked, gives it back later.
IOUT VSS E0 PWL(0 0 {load_start} 0 {load_start+0.1u} {load_current}
+ {load_start+load_time} {load_current} {load_start+load_time+0.1u} 0)
IRETURN E0 VSS PWL(0 0 {return_start} 0 {return_start+0.1u} {return_current}
+ {return_start+load_time} {return_current} {return_start+load_time+0.1u} 0)
RE1 E1 VSS 1

* SUPPLY AND HOLD
RSUPPLY VDDH VSS {supply_ohms}
BSAGGED SAGGED VSS V = v(VDDL, VSS) < sag_vddl
BHOLD HOLD VSS V = v(VDDH, VSS) * v(SAGGED, VSS) * (1 + (scale1 - 1) * v(SPAN1, VSS))
+ * (1 + (scale2 - 1) * v(SPAN2, VSS))

* TIME SPANS
* A sag drive counts only from sag_from to sag_to, and HOLD is multiplied by
* scale1 and scale2 within their own spans. The bounds lie between the bench's
* sags, where VDDL is above 1 V, so their steps show in no figure.
BSAGSPAN SAGSPAN VSS V = (time >= sag_from) * (time <= sag_to)
BSPAN1 SPAN1 VSS V = (time >= scale1_from) * (time <= scale1_to)
BSPAN2 SPAN2 VSS V = (time >= scale2_from) * (time <= scale2_to)
BSAGDRIVE SAGDRIVE VSS V = v(SAGGED, VSS) * v(SAGSPAN, VSS)

* INPUT STATE
* Each leg follows its POL 10 ns late, which stands for the channel's delay
* and keeps an on drive clear of the bench's off window at each edge.
TPOL0 POL0 VSS LATE0 VSS Z0=50 TD=10n
RLATE0 LATE0 VSS 50
BHIGH0 HIGH0 VSS V = v(LATE0, VSS) > v(VDDL, VSS) / 2
BHIGH1 HIGH1 VSS V = v(POL1, VSS) > v(VDDL, VSS) / 2

* BURST
* An extra drive on leg 0 for a set time, placed against the POL0 edges at 41 and 42 us.
VBURST BURST VSS PWL(0 0 {burst_start} 0 {burst_start+1n} 1
+ {burst_start+burst_width-1n} 1 {burst_start+burst_width} 0)

* SWITCH GATES
X0 HIGH0 BURST SAGGED VDDH VSS gates off_n={drive0n} off_p={drive0p} on_n={on0n} on_p={on0p}
+ burst_n={burst0n} burst_p={burst0p}
X1 HIGH1 VSS SAGDRIVE VDDH VSS gates off_p={drive1p} on_n={on1n} sag_p={sag1p}
.ends sustim_channel

* The NMOS is off while POL is high and the PMOS while it is low. Off drives
* are the faults that the bench must see, on drives the normal ones.
.subckt gates HIGH BURST SAGGED VDDH VSS off_n=0 off_p=0 on_n=0 on_p=0 burst_n=0 burst_p=0 sag_p=0
BGN GN VSS V = (v(HIGH, VSS) > 0.5 ? off_n : on_n) + burst_n * v(BURST, VSS)
BGP GP VSS V = v(VDDH, VSS) - (v(HIGH, VSS) > 0.5 ? on_p : off_p)
+ - burst_p * v(BURST, VSS) - sag_p * v(SAGGED, VSS)
.ends gates
