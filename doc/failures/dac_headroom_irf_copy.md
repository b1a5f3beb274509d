# DAC top codes 1.06 LSB short at ss_cold, IRF copy 0.77 % high

The DAC bench (benches/dac.sp) gave a step error of 1.06 LSB and a full-scale ratio of 1.482 at ss_cold. Code 0
read 0.5522 of nominal at ff_cold, and the IRF copy of IREF was 0.46 % high at tt and 0.77 % high at ff_cold.

At ss_cold VG rises to 0.63 V at the top code, so the NMOS output switches, with VDD on their gates and their
sources well above the bulk, could not pass a segment's 73 uA. The segment nodes rose to 1.16 V, and the cascodes
and unit sources went into triode. The two gain errors had one cause. The cascodes of the IRF copy and of the
50 uA DAC feed took their gate from vbnc, so their sources followed their drain voltage (20-50 mV per volt, barely
less at L=2u) and the replica current, which ran up to 10 % high because xmrf has its drain near VDD-Vsg. This put
nirf 7-35 mV and nfd up to 26 mV above V(IREF), at about 0.022 % of current per mV.

Fix: the output switches are PMOS, with the on-switch gate on the inverted bit, sized for about 9 uA per um. Every
cascode now keeps at least 0.26 V at the top code. The IRF and feed cascode gates are driven by one input unit
each (xmirfa, xmfda), cascoded on vbnc and loaded by 25 uA from a cascoded copy of one input unit, with 1 pF on
each gate. This holds nirf and nfd within 5 mV of V(IREF) and costs about 75 uA.

| Figure (`signoff sim signoff/abeam_drive.toml dac`, schematic) | Limit | ss_cold | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Code 0 over nominal | ≤ 0.55 | 0.5483 | 0.5487 | 0.5482 | 0.5491 |
| Code 31 with DH over nominal | ≥ 1.55 | 1.5637 | 1.5651 | 1.5637 | 1.5662 |
| Step error | ≤ 0.25 LSB | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| IRF error, worst from 1.35 to 1.65 V | | 0.054 % | 0.031 % | 0.066 % | 0.019 % |
| VGB settling | ≤ 150 ns | 144.2 | 105.7 | 110.3 | 94.1 |

Settling at ss_cold rose from 135 to 144 ns. The old figure was helped by an output current that stayed up to
1.5 % low for about 100 ns after the step down, which pulled VGB towards its end value. The current now settles
to 0.1 % within 20 ns, and what remains is the rhigh feed into the centre-tap capacitance.
