* Stand-in channel with known electrode excursions and junction currents for the
* dead-time bench, timed from the bench's own parameters. Each electrode follows
* its POL input between 0 and VDDH, with the excursions below for 50 ns after an
* input edge unless a length is given. The junctions are level 1 MOS devices with
* their channels off, under the bench's device names, each fed a known current on
* a node of its own.
*   phase 1: after each rising edge E0 reaches VDDH + 0.5 V and 1 mA enters its
*     PMOS junction; after each falling edge E0 reaches -0.66 V
*   gap: E1 sits at -0.9 V for 1 us, with 1 mA through its NMOS junction
*   phase 2: after each rising edge E1 reaches VDDH + 0.3 V with 1 mA through its
*     PMOS junction, and E0 -0.25 V; after each falling edge E1 reaches -0.41 V
*     with 2 mA through its NMOS junction, and E0 VDDH + 0.12 V; 10 uA flows
*     through E1's NMOS junction for the whole off-time
*   throughout: E0's NMOS junction is reverse biased and leaks 10 uA
.param excursion_width=50n
.param phase1_rise=0.5 phase1_dip=0.66 phase1_current=1m
.param gap_dip=0.9 gap_current=1m gap_delay=2u gap_width=1u
.param e0_low=0.25 e0_high=0.12 e1_low=0.41 e1_high=0.3
.param dead_current=2m off_current=10u rise_current=1m
.param leak_current=10u

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
X0 POL0 E0 VDDH VDDL VSS held_leg
X1 POL1 E1 VDDH VDDL VSS driven_leg
.ends sustim_channel

* E0, switched in phase 1 and held low in phase 2
.subckt held_leg POL E VDDH VDDL VSS
BBASE BASE VSS V = v(VDDH, VSS) * v(POL, VSS) / v(VDDL, VSS)
VRISE1 RISE1 BASE PULSE(0 {phase1_rise} {start} {edge} {edge} {excursion_width-edge} {period} {phase1})
VFALL1 FALL1 RISE1 PULSE(0 {-phase1_dip} {start+duty1*period} {edge} {edge} {excursion_width-edge} {period} {phase1})
VRISE2 RISE2 FALL1 PULSE(0 {-e0_low} {start+(phase1+1)*period} {edge} {edge} {excursion_width-edge} {period} {phase2})
VFALL2 E RISE2 PULSE(0 {vdd+e0_high} {start+(phase1+1)*period+duty2*period} {edge} {edge} {excursion_width-edge} {period} {phase2})

XMNSW VDDH VSS VSS VSS leaky_nfet
XMPSW JUNCTION VDDH VDDH VDDH junction_pfet
IRISE1 VDDH JUNCTION PULSE(0 {phase1_current} {start} {edge} {edge} {excursion_width-edge} {period} {phase1})
.ends held_leg

* E1, held low in phase 1 and switched in phase 2
.subckt driven_leg POL E VDDH VDDL VSS
BBASE BASE VSS V = v(VDDH, VSS) * v(POL, VSS) / v(VDDL, VSS)
VGAP GAP BASE PULSE(0 {-gap_dip} {start+phase1*period+gap_delay} {edge} {edge} {gap_width-edge} 1 1)
VRISE RISE GAP PULSE(0 {e1_high} {start+(phase1+1)*period} {edge} {edge} {excursion_width-edge} {period} {phase2})
VFALL E RISE PULSE(0 {-e1_low} {start+(phase1+1)*period+duty2*period} {edge} {edge} {excursion_width-edge} {period} {phase2})

XMNSW JUNCTIONN VSS VSS VSS junction_nfet
XMPSW JUNCTIONP VDDH VDDH VDDH junction_pfet
IGAP JUNCTIONN VSS PULSE(0 {gap_current} {start+phase1*period+gap_delay} {edge} {edge} {gap_width-edge} 1 1)
IDEAD JUNCTIONN VSS PULSE(0 {dead_current} {start+(phase1+1)*period+duty2*period} {edge} {edge} {excursion_width-edge} {period} {phase2})
IOFF JUNCTIONN VSS PULSE(0 {off_current} {start+(phase1+1)*period+duty2*period} {edge} {edge} {(1-duty2)*period-2*edge} {period} {phase2})
IRISE VDDH JUNCTIONP PULSE(0 {rise_current} {start+(phase1+1)*period} {edge} {edge} {excursion_width-edge} {period} {phase2})
.ends driven_leg

* JUNCTIONS
.subckt junction_nfet d g s b
Msky130_fd_pr__nfet_g5v0d10v5 d g s b junction_n
.ends junction_nfet

.subckt junction_pfet d g s b
Msky130_fd_pr__pfet_g5v0d10v5 d g s b junction_p
.ends junction_pfet

.subckt leaky_nfet d g s b
Msky130_fd_pr__nfet_g5v0d10v5 d g s b leaky_n
.ends leaky_nfet

.model junction_n nmos level=1 vto=100 is=1e-14
.model junction_p pmos level=1 vto=-100 is=1e-14
.model leaky_n nmos level=1 vto=100 is={leak_current}
