* The channel's own power-up stand-in (channel_powerup.spice) is included
* beside this one.
.subckt sustim_stimulator EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL VSS
XCHANNEL EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS sustim_channel

* UNPOWERED COMPARATOR INPUTS
* Any level on CMP_EN or CMP_STROBE drives 1 uA per volt through the load.
BCOMPARATOR VSS E0 I = 1u * (v(CMP_EN, VSS) + v(CMP_STROBE, VSS))
RCMPOUT CMP_OUT VSS 1meg
.ends sustim_stimulator
