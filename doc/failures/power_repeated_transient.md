# Power bench: false gain after the first drive sweep

The first power bench ran one transient for each of the four frequencies in one ngspice run. The first sweep
(1.4 GHz) gave 12.7 dB of gain at the lowest drive, in line with S21. Every later sweep gave 21.6 to 23.0 dB, and
the hv drain reached 9.5 V in one trial. The same deck with 1.9 GHz alone as the first sweep gave 13.3 dB. A
second transient at the same frequency also read differently from the first, so the fault lies in ngspice's
state after a transient, not in the circuit.

Fix: the four sweeps now run in turn inside one transient, with the drive frequency and the staircase made by
behavioural sources on the bench side, and the post script splits the file by its frequency column. The
calibration bench likewise holds the untrimmed and the searched code in one transient.
