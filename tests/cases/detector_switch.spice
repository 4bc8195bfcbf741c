* Stand-in detector with known thresholds and currents. A switch pulls HOLD
* to VSS once VDDL passes release and lets go once it falls below renew. Its
* threshold follows HOLD, which gives the hysteresis. VDDH feeds HOLD's
* pull-up and a base resistor, and VDDL a resistor of its own.
.param release=1.1 renew=0.4 base_ohms=100meg pull_ohms=50meg vddl_ohms=1g

.subckt sustim_detector HOLD VDDH VDDL VSS
RPULL VDDH HOLD {pull_ohms}
BHOLD HOLD VSS I = v(HOLD, VSS) * (v(VDDL, VSS) > (v(HOLD, VSS) > v(VDDH, VSS) / 2 ? release : renew))
RBASE VDDH VSS {base_ohms}
RVDDL VDDL VSS {vddl_ohms}
.ends sustim_detector
