# Comparator trip error 2.8 % at tt (7.7 % at ss_hot)

The comparator's first bench (benches/comparator.sp) tripped 2.84 % above 22.5 x I(IRF) at tt and 7.7 % at ss_hot.
Mismatch samples gave an offset sigma of 4.5 mV against the 1 mV budget. The Rsense/Rref ratio was exact, so the
fault was in the amplifier. The cascode bias diode xmpbc (w=1u l=4u) needed 1.25 V of Vsg, which put the folding
nodes about 0.6 V below VDD. That left the NMOS input pair 67 mV of Vds (Vdsat 0.24 V). The pair ran in triode, the
first-stage gain fell to 11, and the second stage's offset appeared almost unreduced at the input: xms2n (1u/2u)
needs 51 mV more Vgs than the load diode.

Fix: xmpbc is now w=3u. The folding nodes sit 0.29-0.38 V below VDD and the pair keeps 0.26-0.37 V of Vds at
every corner, so the first-stage gain is 115-155. xms2n is now w=1.5u, which gives it the load diode's Vgs, so
x1 = x2 at the trip. Now the trip error is 0.05-0.16 % at the four corners, and the offset sigma is 0.77-0.81 mV
(64-96 samples per corner). The decision takes at most 45 ns.
