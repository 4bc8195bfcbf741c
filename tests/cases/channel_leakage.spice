.param e0_ohms=1g e1_ohms=2g

* E0 leaks to VSS and E1 to VDDH, so their largest currents come at opposite
* ends of the sweep and flow in opposite directions.
.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
RE0 E0 VSS {e0_ohms}
RE1 E1 VDDH {e1_ohms}
.ends sustim_channel
