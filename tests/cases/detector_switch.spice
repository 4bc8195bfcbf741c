* Stand-in detector with known thresholds, currents and recovery delay. A
* switch pulls HOLD to VSS once VDDL passes release and lets go once it
* falls below renew. Its threshold follows HOLD, which gives the hysteresis,
* and while WAKE is high it is active_release and assert instead. VDDH
* feeds HOLD's pull-up, a base resistor and, while WAKE is high, the active
* current, and VDDL a resistor of its own.
.param release=1.1 renew=0.4 active_release=1.3 assert=1.2 recover_delay=5u
+ active_amps=5u start_absent_amps=5u start_present_amps=5u held_after_start=0
+ base_ohms=100meg pull_ohms=50meg vddl_ohms=1g

.subckt sustim_detector HOLD WAKE VDDH VDDL VSS
* SWITCH
* ON follows the switch's threshold within a nanosecond, except that while
* WAKE is high it closes through an RC that delays HOLD's fall by
* recover_delay. With held_after_start at 1 the switch stays open once VDDH
* has ramped up.
BTARGET TARGET VSS V = v(VDDL, VSS) > (v(WAKE, VSS) > v(VDDH, VSS) / 2
+ ? (v(HOLD, VSS) > v(VDDH, VSS) / 2 ? active_release : assert)
+ : (v(HOLD, VSS) > v(VDDH, VSS) / 2 ? release : renew))
BON VSS ON I = (v(TARGET, VSS) - v(ON, VSS))
+ * ((v(TARGET, VSS) > 0.5) && (v(WAKE, VSS) > v(VDDH, VSS) / 2) ? 1p * ln(2) / recover_delay : 1m)
CON ON VSS 1p
RPULL VDDH HOLD {pull_ohms}
BHOLD HOLD VSS I = v(HOLD, VSS) * (v(ON, VSS) > 0.5) * (1 - held_after_start * (v(RAMPED, VSS) > 0.5))

* POWER-UP
* RAMPED and EARLY record, while VDDH is below 1 V, that VDDH ramped up and
* whether VDDL was up, so that the start-up currents can differ from the
* active one.
BRAMPED VSS RAMPED I = 1m * (v(VDDH, VSS) < 1) * (1 - v(RAMPED, VSS))
BEARLY VSS EARLY I = 1m * (v(VDDH, VSS) < 1) * ((v(VDDL, VSS) > 0.5) - v(EARLY, VSS))
CRAMPED RAMPED VSS 1n
CEARLY EARLY VSS 1n
RRAMPED RAMPED VSS 1t
REARLY EARLY VSS 1t

* CURRENTS
RBASE VDDH VSS {base_ohms}
RVDDL VDDL VSS {vddl_ohms}
BACTIVE VDDH VSS I = (v(WAKE, VSS) > v(VDDH, VSS) / 2)
+ * (v(RAMPED, VSS) > 0.5 ? (v(EARLY, VSS) > 0.5 ? start_present_amps : start_absent_amps) : active_amps)

* TIMER
* WAKE holds its charge for far longer than any run.
CWAKE WAKE VSS 10p
RWAKE WAKE VSS 10g
.ends sustim_detector

* A 10 kOhm switch in place of the legs' wake device.
.subckt sky130_fd_pr__pfet_g5v0d10v5 D G S B L=1 W=1
BON S D I = (v(S, G) > 1) * v(S, D) / 10k
.ends sky130_fd_pr__pfet_g5v0d10v5
