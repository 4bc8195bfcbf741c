.subckt sustim_detector HOLD VDDH VDDL VSS
* The layout places the devices in the order listed here.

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
XMHOLDP HOLD PRESENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 m=1
XMHOLDN HOLD PRESENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

.ends sustim_detector
