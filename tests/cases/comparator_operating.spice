* Stand-in comparator with a known gain, known currents and a decision window
.param gain=100 enabled_current=13u high_ohms=100meg low_ohms=20meg offset=0 ceiling=10
.param band_low=10 band_high=10

.subckt sustim_comparator INP INN CMP_EN CMP_STROBE CMP_OUT HOLD VDDH VDDL VSS
* PREAMPLIFIER
BDIODE DIODE VSS V = 1
BOUT OUT1 VSS V = max(0, min(v(VDDH, VSS), 1 + gain * v(INP, INN)))

* SUPPLY CURRENTS
BENABLED VDDH VSS I = enabled_current * (v(CMP_EN, VSS) > v(VDDL, VSS) / 2)
RHIGH VDDH VSS {high_ohms}
RLOW VDDL VSS {low_ohms}

* DECISION
* CMP_OUT is 1 only between offset and ceiling, so a ceiling inside the
* sweep gives a decision that changes twice. It is also 0 between band_low
* and band_high, so a band above offset adds two more changes.
BDECIDE DECIDED VSS V = v(VDDL, VSS) * (v(CMP_STROBE, VSS) > v(VDDL, VSS) / 2) * (v(INP, INN) > offset) * (v(INP, INN) < ceiling)
+ * (1 - (v(INP, INN) > band_low) * (v(INP, INN) < band_high))
ROUT DECIDED CMP_OUT 1k
COUT CMP_OUT VSS 20f
.ends sustim_comparator
