.subckt sustim_detector HOLD WAKE VDDH VDDL VSS
* The layout places the devices of each voltage in the order listed here.

* ABSENCE PATH
* Two long diodes hold the source of XMABSENT well below VDDH, so with VDDL
* present they pass tens of nanoamps at most. With VDDL gone they pull
* ABSENT up within about a microsecond even at -40 C.
XMDROP1 DROP1 DROP1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=16 W=0.42 m=1
XMDROP2 DROP2 DROP2 DROP1 VDDH sky130_fd_pr__pfet_g5v0d10v5 L=16 W=0.42 m=1
XMABSENT ABSENT VDDL DROP2 VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 m=1

* PRESENCE PATH
XMSENSE ABSENT VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 m=1

* LATCH
* The weak keeper holds ABSENT high with no current through the diodes.
XMKEEP ABSENT PRESENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=3 W=0.42 m=1
XMPRESENTP PRESENT ABSENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 m=1
XMPRESENTN PRESENT ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1

* OUTPUT
* The pull-up is wide so that HOLD follows VDDH early in its ramp, through
* the long HOLD trunks to the legs and the comparator. It is two gates of
* 2 um, and the timer capacitor two of 5 um, so that the detector's rows
* stay about as low as the room under the legs' logic.
XMHOLDP1 HOLD PRESENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 m=1
XMHOLDP2 HOLD PRESENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 m=1
XMHOLDN HOLD PRESENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

* BROWN-OUT REFERENCE
* While the bridge is active (ACTB low) two 0.42/20 um PMOS in series with
* the whole of VDDH across their gates pass about 1.9 uA at tt. An overdrive
* of about 4 V makes the current follow VDDH and the hole mobility rather
* than the thresholds, as the shifter loads that the shifter inputs fight do.
* ND gives YP's sink the same current, and PG a quarter of it, which XMPX
* returns four times over into X.
XMREF1 REFSTACK ACTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 m=1
XMREF2 ND ACTB REFSTACK VDDH sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 m=1
XMND ND ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 m=1
XMNX PG ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.5 m=1
XMPG PG PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 m=1
XMPX X PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 m=1

* HYSTERESIS
* While HOLD is high, each sense node takes about a quarter more bias.
XMHX HX PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 m=1
XMHXS X PRESENT HX VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMNYH YH ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.5 m=1
XMNYHS YP HOLD YH VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

* SENSES
* XMRP is a 1.8 V PMOS of the decode's length with the whole of VDDL across
* its gate, against XMNY's sink. XMRN is a 5 V NMOS of the shifter inputs'
* length with VDDL on its gate, against the current into X. Each carries
* its bias only above the VDDL at which its kind in the shifter path stops
* following within 50 ns, plus about 0.1 V. XMRD passes XMRN's current only
* while XMRP holds YP up, so X rises when either sense fails.
XMRP YP VSS VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=0.7 m=1
XMNY YP ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 m=1
XMRD X YP XM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 m=1
XMRN XM VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 m=1

* A failed sense sets the latch to HOLD.
XMFAIL PRESENT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1

* ACTIVITY TIMER
* Each leg pulls WAKE up while its high-side shifter is on. XMTD lets WAKE
* down again through XMTC in about 40 us, but only while HOLD is low or VDDL
* is absent, so a sag that the senses caught keeps them biased until VDDL is
* back. In idle ACTB is high, the reference and the senses are off, and the
* long keeper XMTKEEP holds WAKE at VSS against the wake devices' leakage.
* WAKE floats between wake pulses, so XMTC is large against the keeper:
* with 0.15 pF the timer's latch flipped to idle within one 100 ns transient
* step as the senses tripped, and HOLD stayed low.
XMTD WAKE ND TSTACK VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 m=1
XMTDS TSTACK PRESENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMTDA TSTACK ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMTKEEP WAKE ACTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 m=1
XMTC1 VSS WAKE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=5 m=1
XMTC2 VSS WAKE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=5 m=1
XMACTP ACTB WAKE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMACTN ACTB WAKE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

.ends sustim_detector
