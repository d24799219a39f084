* core for the substitution tests, the amplifier's INN on the core port FBK
.include bias_bank.spice
.include error_amp.spice
.subckt core VIN VSS IBIAS EN MODE INP FBK X GATE_FAST GATE_RET OVR SENSE READY
Xbias VIN VSS IBIAS EN MODE PBIAS PFOL PRET FAST_ON RET_ON RAMP READY bias_bank
Xamp VIN VSS PBIAS PFOL PRET INP FBK X GATE_FAST GATE_RET FAST_ON RET_ON RAMP READY OVR SENSE error_amp
CWP PFOL VSS 40f
.ends core
