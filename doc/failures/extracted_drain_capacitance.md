# Drawn core: drain wiring raised the output network's loss at ff_cold

The drawn core adds 1.28 pF of wiring to each drain (0.46 pF to VSS, 0.50 pF to the lv drain node and 0.30 pF
to the cascode gate under the TopMetal2 drain plate), so each half carries about 3.1 pF against the 1.9 pF that
the output network was placed for. On the extracted core (merged-finger netlist, Cs1 and Cs2 unchanged) the
loaded network peaked at 1.50 and 1.94 GHz at tt. Moving the tanks back to 1.53 and 1.98 GHz (Cs1 45.3 µm,
Cs2 27.4 µm) left S21 flat within 1.6 dB at every corner, but the xfmr bench read 2.16 dB of loss at 1.9 GHz at
ff_cold against the 2.0 dB budget (row xfmr_loss_1g9). The bcs capacitors move both peaks up 5 % there, which
puts 1.9 GHz in the dip, and the larger drain capacitance deepens the dip.

Runs of the xfmr bench on the extracted core at ff_cold, loss at 1.9 GHz:

| Change | Loss at 1.9 GHz |
|---|---|
| tanks re-centred, kp2 = 0.70 | 2.16 dB |
| peaks moved closer (Cs1 44.5 µm, Cs2 28.3 µm) | 2.13 dB |
| primary 10 % smaller or larger | 2.13 dB |
| kp2 = 0.75 (S2 under the primary on the two top metals) | 1.93 dB |

Fix: kp2 = 0.75, Cs1 four plates of 45.3 µm and Cs2 27.4 µm. The loaded network peaks at 1.50 and 1.90 GHz at tt,
and loses 1.83 dB at 1.9 GHz at tt and 1.93 dB at ff_cold. S21 at 1.9 GHz is 12.95 dB at tt and 11.82 dB at
ss_hot, and the in-band drop is at most 1.95 dB (ss_cold), all on the extracted core.
