* Pandrop core: bias bank and error amplifier, drawn as one cell

.include bias_bank.spice
.include error_amp.spice

.subckt core VIN VSS IBIAS EN MODE INP INN X GATE_FAST GATE_RET OVR SENSE READY KEEP

Xbias VIN VSS IBIAS EN MODE PBIAS PFOL PRET FAST_ON RET_ON RAMP READY bias_bank
Xamp VIN VSS IBIAS PBIAS PFOL PRET INP INN X GATE_FAST GATE_RET FAST_ON RET_ON RAMP READY OVR SENSE KEEP error_amp


.ends core
