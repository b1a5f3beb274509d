* abeam-drive shunt feedback, one half

.subckt pa_feedback D G VSS

* Rf of 2.6 kohm costs 0.5 dB of S21, 1.3 kohm cost 1.5 dB with K no better
xrf D nf VSS rppd w=4u l=40u b=0

* Cf only blocks DC, 0.6 pF is 190 ohm at 1.4 GHz against Rf
* At baseband Cf hangs on the balun centre tap through Rf, so a larger Cf slows the bias recovery
* after a drive step (2.2 pF added 4.4 pF to the tap and a 5.7 ns mode).
xcf nf G cap_cmim w=20u l=20u

.ends pa_feedback
