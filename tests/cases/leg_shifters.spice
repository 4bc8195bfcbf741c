.param high_vddl=0.7 low_vddl=1.1 high_delay=20n low_delay=20n

.subckt sustim_leg EN POL HOLD WAKE E VDDH VDDL VSS
* SHIFTERS
* Each shifter follows POL after its own delay while VDDL is above its own
* level. Below that level HS5 stays low and LS5 stays high.
THIGH POL VSS HIGHLATE VSS Z0=50 TD={high_delay}
RHIGH HIGHLATE VSS 50
TLOW POL VSS LOWLATE VSS Z0=50 TD={low_delay}
RLOW LOWLATE VSS 50
BHS5 HS5 VSS V = v(VDDH, VSS) * (v(VDDL, VSS) > high_vddl && v(HIGHLATE, VSS) > v(VDDL, VSS) / 2)
BLS5 LS5 VSS V = v(VDDH, VSS) * !(v(VDDL, VSS) > low_vddl && v(LOWLATE, VSS) > v(VDDL, VSS) / 2)
RE E VSS 1k
RWAKE WAKE VSS 1meg
.ends sustim_leg
