# ACLR of the model misses −33 dBc at 3 dB below P1dB

The ACLR bench fits the behavioural model to the extracted core at tt and drives it with a multicarrier signal of
145 16-QAM subcarriers 62.5 kHz apart across 9 MHz (seed 1, crest factor 7.40 dB), centred on 1.9 GHz. At 3 dB below
the model's own output P1dB (15.72 dBm in the main channel against a P1dB of 18.79 dBm, 2.04 dBm available in), the
adjacent channels read −22.83 dBc (lower) and −23.32 dBc (upper), against the stretch row's −33 dBc. These figures
come from `signoff sim signoff/abeam_drive.toml aclr --corner tt`.

## Cause

With a crest factor of 7.4 dB the envelope peaks reach 4.4 dB above P1dB, close to Psat (19.08 dBm from the model).
The class-AB core also expands by 2.5 dB between −20 and 0 dBm available before it compresses, and the expansion
itself makes intermodulation at every drive. A quasi-static calculation in Python on the same signal, with the same
fitted parameters (`abeam.behaviour` and `abeam.aclr`, run once outside the benches), matched the bench within
0.1 dB and gave the figures below. AM-PM moves the ACLR by less than 0.1 dB.

| Output power below the model's P1dB | Worse adjacent channel |
|---|---|
| 3.0 dB | −23.0 dBc |
| 5.0 dB | −28.3 dBc |
| 7.7 dB | −31.4 dBc |
| 11.1 dB | −30.3 dBc |
| 17.0 dB | −33.6 dBc |

The ACLR stays between −30 and −31.5 dBc from 6 to 15 dB below P1dB, where the expansion sets it, and reaches
−33 dBc only about 17 dB below P1dB. The ACLR bench finds that point on the model itself and prints it as
pout_aclr33_dbm: 2.13 dBm in the main channel at tt, 16.7 dB below the model's P1dB.

## Status

No fix was made. The row is a stretch row, so it is printed and gates nothing. A lower ACLR needs less expansion
(a class-AB bias nearer class A, at a cost in PAE at saturation, which ss_hot holds with 2.7 points to spare) or
predistortion ahead of the driver.

## With the envelope detector

The envelope detector on the gates (circuits/pa_core.spice) takes about 0.6 dB off the expansion. In the
clean-clone CI run of commit 94a193d the model gives −23.6 dBc at 3 dB below its P1dB, and the ACLR bench's search
finds −33 dBc at 11.6 dBm of output, against 2.1 dBm before, 6.6 dB below P1dB.
