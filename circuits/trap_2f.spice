* abeam-drive second-harmonic trap, lumped model

.subckt trap_2f D VSS

* series resonance at 3.8 GHz, twice the band point where PAE is judged
* The output primary leaves each drain 19 ohm of common mode at 3.8 GHz, which costs
* about 5 points of PAE, so the trap shorts each drain there to about 3 ohm. L has
* Q = 10 at 1.9 GHz like the windings.
lt D nt 2.506n
rt nt nc 2.99
xct nc VSS cap_cmim w=21.5u l=21.5u

.ends trap_2f
