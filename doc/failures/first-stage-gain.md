# First-stage gain too low with a short input pair

**Seen.** With an l = 0.25 um input pair the static error at tt reached 3.6 % (fast, 5 mA, 1.62 V) and 3.8 % (retention, 1 uA, 1.98 V), the 30-sample mismatch spread was 5.2 % and 5.4 % at 3 sigma, and supply rejection at 100 kHz was 20 dB (`signoff sim signoff/pandrop.toml regulation --corner tt` and `... psrr --corner tt`, schematic).

**Cause.** The output error is delta_x / (beta A1), and line and load move X over almost 1 V. The pfet_01v8 gm/gds is only about 32 at l = 0.25 um, so A1 was about 30. The same A1 sets the low-frequency supply rejection, because the pass gate is referred to VSS through the NMOS load, so the rejection is about beta A1.

**Fix.** The pair is now w = 120 um, l = 0.5 um (gm/gds about 120). Its V_SG rises by about 0.1 V, which the tail can still afford at tt and 1.62 V. The worst error at tt is 1.6 %, the mismatch spread 2.5 % at 3 sigma, and rejection at 100 kHz 24 dB. Rejection is still short of 26 dB and stays on the pending list.
