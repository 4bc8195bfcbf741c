.param ideal_ron=50

.subckt sustim_channel EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS
X0 EN0 POL0 E0 VDDH VSS ideal_leg
X1 EN1 POL1 E1 VDDH VSS ideal_leg
.ends sustim_channel

* Two switches in series on each side, so that each side is on only with EN high.
.subckt ideal_leg EN POL E VDDH VSS
SHIGHENABLE VDDH HIGH EN VSS above
SHIGH HIGH E POL VSS above
SLOWENABLE E LOW EN VSS above
SLOW LOW VSS VSS POL below
.ends ideal_leg

.model above sw vt=0.9 vh=0 ron={ideal_ron/2} roff=1e12
.model below sw vt=-0.9 vh=0 ron={ideal_ron/2} roff=1e12
