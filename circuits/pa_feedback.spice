* abeam-drive shunt feedback, one half

.subckt pa_feedback D G VSS

* Rf of 2.6 kohm costs 0.5 dB of S21, 1.3 kohm cost 1.5 dB with K no better
xrf D nf VSS rppd w=4u l=40u b=0

* Cf only blocks DC, 2.2 pF is 52 ohm at 1.4 GHz against Rf
xcf nf G cap_cmim w=38u l=38u

.ends pa_feedback
