# Thin-oxide gate swing asleep at the maximum input power

With EN low the bias generator holds VG, and through its feeds the balun centre tap, at VSS, and the cascode gate
supply falls to VSS too. An RF input that is still present then swings each lv gate about VSS through the input
balun and the gate capacitance alone. In the shutdown bench at +12 dBm available, 1.9 GHz, on the extracted blocks
at tt, the gate reaches −2.01 V and +1.83 V against its grounded source, and 1.83 V against its drain, which the
cascode held off leaves within 0.26 V of VSS. Over the four corners of the CI run of bf075a3 the largest are
2.05 V against the source (ss_cold) and 1.84 V against the drain (ss_hot). The kit's limit for the lv device is 1.6 V between any two terminals.

The cascode gates are held at VSS so that the lv drain cannot float up towards VDD less a threshold while the gate
swings to −2 V. That case, with the cascode gates left at VDD, was not simulated. What is left is the same input swing that limits the awake rows lv_vgs_stress and lv_vgd_stress, whose three
recorded attempts are in 'Thin-oxide gate swing beyond 1.6 V at the maximum input power'. A clamp on the gates
would meet the same substrate diode as attempt 5 there.

Status: rows lv_vgs_stress_off and lv_vgd_stress_off are listed in `signoff/pending` with their figures. No attempt
of their own has been recorded yet. The thick-oxide cascode and the lv drain stay well inside their limits asleep.
