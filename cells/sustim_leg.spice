.subckt sustim_leg EN POL HOLD WAKE E VDDH VDDL VSS
* The layout places the devices of each voltage in the order listed here.

* DECODE
* The PMOS are 0.25 um long. Their threshold sets the lowest VDDL at which
* the shifters follow POL, about 1 V at -40 C at 0.5 um, and at 0.25 um
* they still leak under 0.1 nA/um at 125 C (0.21 uA/um at 0.15 um).
XMPOLBN POLB POL VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 m=1
XMPOLBP POLB POL VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=4 m=1

XMHSBN1 HSB EN HSBSTACK VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 m=1
XMHSBN2 HSBSTACK POL VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 m=1
XMHSBP1 HSB EN VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=6 m=1
XMHSBP2 HSB POL VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=6 m=1
XMHSN HS HSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 m=1
XMHSP HS HSB VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=8 m=1

XMLSBN1 LSB EN LSBSTACK VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 m=1
XMLSBN2 LSBSTACK POLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 m=1
XMLSBP1 LSB EN VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=6 m=1
XMLSBP2 LSB POLB VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=6 m=1
XMLSN LS LSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 m=1
XMLSP LS LSB VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=8 m=1

* LEVEL SHIFTERS
XMHSHIFTN1 HS5B HS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMHSHIFTN2 HS5 HSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMHSHIFTP1 HS5B HS5 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 m=1
XMHSHIFTP2 HS5 HS5B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 m=1

XMLSHIFTN1 LS5B LS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMLSHIFTN2 LS5 LSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMLSHIFTP1 LS5B LS5 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 m=1
XMLSHIFTP2 LS5 LS5B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 m=1

* HOLD sets both shifters to the state that turns their switches off
* while VDDL is absent, since their inputs are then both off.
XMHSHOLD HS5 HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMLSHOLD LS5 HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

* WAKE
* Pulls the detector's timer up while the high-side shifter is on, which
* biases its brown-out senses while the bridge is active.
XMWAKE WAKE HS5B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=1

* INTERLOCK
* The long weak devices charging the wide gate inputs on GNLOW and GPHIGHB set the dead time.

XMGPNANDN1 GPNAND HS5 GPSTACK VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 m=1
XMGPNANDN2 GPSTACK GNLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2.5 m=1
XMGPNANDP1 GPNAND HS5 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 m=1
XMGPNANDP2 GPNAND GNLOW VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.5 m=1
XMGNLOWP GNLOW GN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=12 W=0.42 m=1
XMGNLOWN GNLOW GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1

* HOLD is a third input of the NOR. Holding LS5 low does not turn the
* low-side switch off by itself while VDDL still drives the shifter's input,
* because the input keeps LS5B low too.
XMGNNORP0 GNHOLD HOLD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 m=1
XMGNNORP1 GNSTACK LS5B GNHOLD VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 m=1
XMGNNORP2 GNNOR GPHIGHB GNSTACK VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 m=1
XMGNNORN0 GNNOR HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1
XMGNNORN1 GNNOR LS5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 m=1
XMGNNORN2 GNNOR GPHIGHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 m=1
XMGPHIGHN GPHIGHB GP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=14 W=0.42 m=1
XMGPHIGHP GPHIGHB GP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=15 m=1

* GATE DRIVERS
XMGPDRIVEN GPDRIVE GPNAND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1
XMGPDRIVEP GPDRIVE GPNAND VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 m=1
XMGPN GP GPDRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 m=1
XMGPP GP GPDRIVE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=15 m=1

XMGNDRIVEN GNDRIVE GNNOR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 m=1
XMGNDRIVEP GNDRIVE GNNOR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 m=1
XMGNN GN GNDRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=9 m=1
* GN's pull-up is two gates of 10 um, so that the PMOS row is no taller than
* the 15 um gates of GP's pull-up and GPHIGH.
XMGNP1 GN GNDRIVE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 m=1
XMGNP2 GN GNDRIVE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 m=1

* SWITCHES
* The NMOS is 1 um long, at the width that keeps the on-resistance of 96 um
* at 0.5 um (ff, 125 C), because off with its electrode at VDDH it leaks a
* tenth as much per um (leakage row; Leg and channel note, Leakage).
XMPSW E GP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=24 m=5
XMNSW E GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=21.4 m=8

.ends sustim_leg
