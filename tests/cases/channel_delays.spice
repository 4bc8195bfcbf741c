* Stand-in channel with known gate timing for the switching bench. POL0 is
* delayed by ideal lines of 3, 4, 12 and 13 ns. GN falls 3 ns after POL0
* rises and rises 12 ns after it falls. GP falls 13 ns after the rise and
* rises 4 ns after the fall. E0 follows GP through 10 Ohm, which with the
* bench's 10 pF adds 0.1 ns.
.param low_side_hold=12n

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
X0 POL0 E0 VDDH VSS timed_leg
RE1 E1 VSS 1k
.ends sustim_channel

.subckt timed_leg POL E VDDH VSS
TA POL VSS A VSS Z0=50 TD=3n
TC POL VSS C VSS Z0=50 TD=4n
TD POL VSS D VSS Z0=50 TD={low_side_hold}
TB POL VSS B VSS Z0=50 TD=13n
RA A VSS 50
RC C VSS 50
RD D VSS 50
RB B VSS 50
BGN GN VSS V = v(VDDH, VSS) * (v(A, VSS) < 0.9 && v(D, VSS) < 0.9)
BGP GP VSS V = v(VDDH, VSS) * !(v(B, VSS) > 0.9 && v(C, VSS) > 0.9)
BDRIVE DRIVE VSS V = v(VDDH, VSS) - v(GP, VSS)
RDRIVE DRIVE E 10
.ends timed_leg
