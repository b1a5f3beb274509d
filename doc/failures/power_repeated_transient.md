# Power bench: false gain after the first drive sweep

The first power bench ran one transient for each of the four frequencies in one ngspice run. The first sweep
(1.4 GHz) gave 12.7 dB of gain at the lowest drive, in line with S21. Every later sweep gave 21.6 to 23.0 dB, and
the hv drain reached 9.5 V in one trial. The same deck with 1.9 GHz alone as the first sweep gave 13.3 dB. A
second transient at the same frequency also read differently from the first, so the fault lies in ngspice's
state after a transient, not in the circuit.

## Cause

A second `tran` in the same run does not start from a clean operating point. In a trial at tt (1.9 GHz, 14
periods at −20 dBm, then 14 at +6 dBm, calibrated code 10), the second transient began with +20.7 mA in the
VDDPA source instead of the −18.3 mA of the first, and its output peaked at 2.95 V instead of 2.26 V.

## Fix

The bench calls `reset` before every transient. A `reset` parses the deck again, which keeps the values set by
`alterparam` but drops every `alter` and the `save` list, so the bench applies the searched code and the save list
again after it. In the same trial, a transient after `reset` reproduced the first one exactly (the same time
points, and no difference in the output voltage or the VDDPA current).

Each frequency now has its own transient from the calibrated operating point, with the drive frequency passed by
`alterparam`, and writes its own file. The calibration bench still holds the untrimmed and the searched code in
one transient, which needs no second analysis.
