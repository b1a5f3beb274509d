# Shunt feedback cost 1.5 dB of S21

With Rf at 0.9 kohm (rppd 4 um by 14 um) and Cf at 2.2 pF, S21 at 1.9 GHz was 11.7 dB at tt, against the 13.5 dB
that the plan's gain chain asks for, and K was 1.67 at worst. Raising Rf to 1.6 kohm gave 12.5 dB with K at 2.10,
and 2.6 kohm gave 13.0 dB with K at 2.77. The cascode isolates the gate from the drain well enough that the
feedback adds nothing to stability here.

Fix: Rf is 2.6 kohm (rppd 4 um by 40 um). The feedback now costs about 0.5 dB.
