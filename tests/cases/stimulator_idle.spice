.param vddh_ohms=10meg vddl_ohms=10meg input_ohms=1e15 back_current=0

* A known resistor on each supply and on each input that a leg holds high.
.subckt sustim_stimulator EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT E0 E1 VDDH VDDL VSS
RVDDH VDDH VSS {vddh_ohms}
RVDDL VDDL VSS {vddl_ohms}
REN0 EN0 VSS {input_ohms}
REN1 EN1 VSS {input_ohms}
IRETURN VSS VDDH {back_current}

* DC paths for the nodes that the bench does not drive
RCMPOUT CMP_OUT VSS 1meg
RE0 E0 VSS 1
RE1 E1 VSS 1
.ends sustim_stimulator
