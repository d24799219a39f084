* Pandrop core: bias bank and error amplifier, drawn as one cell

.include bias_bank.spice
.include error_amp.spice

.subckt core VIN VSS IBIAS EN MODE INP INN X GATE OVR

Xbias VIN VSS IBIAS EN MODE PBIAS PFOL bias_bank
Xamp VIN VSS PBIAS PFOL INP INN X GATE EN MODE OVR error_amp

* estimated wire loads of the inner bias lines
CWB PBIAS VSS 20f
CWP PFOL VSS 40f

.ends core
