.subckt sustim_detector HOLD VDDH VDDL VSS
* The layout places the devices in the order listed here.

* ABSENCE PATH
* Three diodes hold the source of XMABSENT about 2.3 V below VDDH, so it
* turns off once VDDL is present and the diodes then pass only nanoamps.
XMDROP1 DROP1 DROP1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 m=1
XMDROP2 DROP2 DROP2 DROP1 VDDH sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 m=1
XMDROP3 DROP3 DROP3 DROP2 VDDH sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 m=1
XMABSENT ABSENT VDDL DROP3 VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 m=1

* PRESENCE PATH
XMSENSE ABSENT VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 m=1

* LATCH
* The weak keeper holds ABSENT high with no current through the diodes.
XMKEEP ABSENT PRESENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 m=1
XMPRESENTP PRESENT ABSENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 m=1
XMPRESENTN PRESENT ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1

* OUTPUT
XMHOLDP HOLD PRESENT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 m=1
XMHOLDN HOLD PRESENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

.ends sustim_detector
