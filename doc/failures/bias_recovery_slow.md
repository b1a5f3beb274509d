# Gate and cascode bias recovered slowly after a drive step

At tt, with +8 dBm available at 1.9 GHz for 40 ns and then −20 dBm, the balun centre tap (the gates' DC feed) rose
38.7 mV above its idle value 5 ns after the step and was still 24 mV off after 25 ns. The cascode gate node rose
54.6 mV above VDD and was 4.8 mV off after 25 ns. A 10 MHz envelope has a 100 ns period, so this memory would enter
the AM-AM and the ACLR.

When the drive drops, the gates' average charge falls back to its idle value (the gate capacitance is strongly
non-linear over a 2.3 V swing), so about 0.5 pC leaves each node through its feed. An AC run with the feed removed
gave 11.7 pF at the centre tap at baseband (its bypass, both gates, and both 2.2 pF Cf through Rf, which alone added
a 5.7 ns mode) and 268 Ω at VG, the bias replica's 1/gm. Behind the 2.86 kΩ rhigh feed this is about 40 ns. The
cascode gate had 260 Ω of rppd into 20 pF of bypass and the hv gates.

Fix: the centre-tap feed is 125 Ω of rhigh (10.8 µm by 1 µm), Cf is 0.6 pF (190 Ω at 1.4 GHz against 2.6 kΩ of Rf),
the VG decoupling is 2.7 pF, and the cascode feed is 52 Ω of rppd. Runs at tt of the same step (deviation at 25 ns):

| Change | Tap | Cascode gate |
|---|---|---|
| as first built | 24 mV | 4.8 mV |
| feeds of 250 Ω (tap) and 52 Ω (cascode) | 4.7 mV | 0.21 mV |
| tap feed 125 Ω | 2.8 mV | 0.16 mV |
| Cf 0.6 pF | 0.51 mV | 0.07 mV |
| VG decoupling 2.7 pF | 0.26 mV | 0.04 mV |

A 2 pF centre-tap bypass was also tried. It settled faster, but it raised the gate's positive peak from 1.51 to
1.61 V at tt, so the 4 pF bypass was kept. S21 at 1.9 GHz stayed at 12.84 dB at tt and K at 2.86.

The recovery bench (`signoff sim signoff/abeam_drive.toml recovery`) now holds both nodes to 1 mV from 25 ns after
the step at every corner (own rows bias_recovery_tap and bias_recovery_cascode, worst 0.30 mV at ss_cold on the
schematic). The code-step settling of the centre tap, which the DAC bench had judged on a 6 pF stand-in, is now
judged by the settle bench on the whole amplifier. It fell from 144 ns to 30 ns at ss_cold.
