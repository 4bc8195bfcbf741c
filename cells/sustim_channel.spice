.include sustim_leg.spice
.include sustim_detector.spice

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
X0 EN0 POL0 HOLD WAKE E0 VDDH VDDL VSS sustim_leg
X1 EN1 POL1 HOLD WAKE E1 VDDH VDDL VSS sustim_leg
XDETECT HOLD WAKE VDDH VDDL VSS sustim_detector
.ends sustim_channel
