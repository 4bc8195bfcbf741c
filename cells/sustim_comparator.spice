.subckt sustim_comparator INP INN CMP_EN CMP_STROBE CMP_OUT HOLD VDDH VDDL VSS
* The layout places the logic devices of each voltage in the order listed here.

* INPUT INVERTERS
XMENBN ENB CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 m=1
XMENBP ENB CMP_EN VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.5 W=2 m=1
XMSTBN STB CMP_STROBE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 m=1
XMSTBP STB CMP_STROBE VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.5 W=2 m=1

* OUTPUT BUFFER
XMOUTN CMP_OUT OUTL VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 m=1
XMOUTP CMP_OUT OUTL VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.5 W=2 m=1

* 5 V TO 1.8 V
* The PMOS sit on VDDL in a well of their own. The second inverter loads
* the latch like the first.
XMDOWNN OUTL OUTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1
XMDOWNP OUTL OUTB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 m=1
XMDUMMYN OUTLA OUTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1
XMDUMMYP OUTLA OUTA VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 m=1

* LEVEL SHIFTERS
* HOLD keeps the preamplifier off and the latch in reset while VDDL is
* absent, as in the legs.
XMENSHIFTN1 EN5B CMP_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMENSHIFTN2 EN5 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMENSHIFTP1 EN5B EN5 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 m=1
XMENSHIFTP2 EN5 EN5B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 m=1
XMENHOLD EN5 HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

XMSTSHIFTN1 ST5B CMP_STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMSTSHIFTN2 ST5 STB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 m=1
XMSTSHIFTP1 ST5B ST5 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 m=1
XMSTSHIFTP2 ST5 ST5B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 m=1
XMSTHOLD ST5 HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

* BIAS
XMBIASR BIASN EN5B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 m=1
XMBIASOFF BIASN EN5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMTAILOFF BIASP EN5 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=1

* LATCH
XMLTAIL LTAIL ST5B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 m=1
XMLINP LP OUT1 LTAIL VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 m=1
XMLINN LN DIODE LTAIL VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 m=1
XMLCROSSP1 OUTA OUTB LP VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 m=1
XMLCROSSP2 OUTB OUTA LN VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 m=1
XMLCROSSN1 OUTA OUTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1
XMLCROSSN2 OUTB OUTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1
XMLRESETP LP ST5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMLRESETN LN ST5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMLRESETA OUTA ST5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1
XMLRESETB OUTB ST5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 m=1

* BIAS MIRROR
XMBIASD BIASN BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 m=1
XMBIASM BIASP BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 m=1

* PREAMPLIFIER
* Drawn from the mirror and common-centroid pair primitives, dummies included.
* The tail mirror keeps one pair of 4 um fingers for each step of its 1:2
* ratio, so both branches stay unit devices on one centre line.
XMTAILREF BIASP BIASP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 m=2
XMTAIL TAIL BIASP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 m=4
XMTAILDUMMY VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 m=2

* The input fingers are as tall as the n tap ring's reach allows with a
* multiple of 4 per side. 8 fingers of 25 um break LU.3, so each side is
* 12 of 16.665 um, 199.98 um in all against 200 um.
XMINA DIODE INP TAIL VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16.665 m=12
XMINB OUT1 INN TAIL VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16.665 m=12
XMINDUMMY TAIL TAIL TAIL VDDH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16.665 m=2

* The load mirror keeps four 2.5 um fingers a side. The mirror primitive
* centres a branch only on two pairs of fingers (A B B A), and one pair a
* side would put the two branches side by side.
XMLOADA DIODE DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=2.5 m=4
XMLOADB OUT1 DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=2.5 m=4
XMLOADDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=2.5 m=2

.ends sustim_comparator
