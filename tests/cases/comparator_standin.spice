* Stand-in comparator with a known offset. CMP_OUT follows INP - INN against
* offset while CMP_STROBE is high and is low otherwise. The inputs carry a
* gate's capacitance and take a small kick when CMP_EN rises, which the
* bench must let settle before the strobe.
.param offset=5m

.subckt sustim_comparator INP INN CMP_EN CMP_STROBE CMP_OUT HOLD VDDH VDDL VSS
BDECIDE DECIDED VSS V = v(VDDL, VSS) * (v(CMP_STROBE, VSS) > v(VDDL, VSS) / 2) * (v(INP, INN) > offset)
ROUT DECIDED CMP_OUT 1k
COUT CMP_OUT VSS 20f

* INPUTS
CINP INP VSS 50f
CINN INN VSS 50f
CKICKP CMP_EN INP 2f
CKICKN CMP_EN INN 2f
.ends sustim_comparator
