.include sustim_leg.spice

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 VDDH VDDL VSS
X0 EN0 POL0 E0 VDDH VDDL VSS sustim_leg
X1 EN1 POL1 E1 VDDH VDDL VSS sustim_leg
.ends sustim_channel
