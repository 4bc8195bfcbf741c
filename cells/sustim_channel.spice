.include sustim_leg.spice
.include sustim_detector.spice

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
X0 EN0 POL0 HOLD E0 VDDH VDDL VSS sustim_leg
X1 EN1 POL1 HOLD E1 VDDH VDDL VSS sustim_leg
XDETECT HOLD VDDH VDDL VSS sustim_detector
.ends sustim_channel
