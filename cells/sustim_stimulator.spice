.include sustim_channel.spice
.include sustim_comparator.spice

.subckt sustim_stimulator EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL VSS
XCHANNEL EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS sustim_channel
XCOMPARATOR E0 E1 CMP_EN CMP_STROBE CMP_OUT HOLD VDDH VDDL VSS sustim_comparator
.ends sustim_stimulator
