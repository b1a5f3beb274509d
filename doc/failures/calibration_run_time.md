# Calibration run with the logic took two minutes a sample

The first calibration bench with cal_sar through d_cosim took 128 s of CPU time for one 5 µs transient at tt on
the extracted core, against the 20 s of the plan, which would have made the 84 calibration runs of CI about
180 CPU minutes. Of those 128 s, 113 s went into loading the device equations, 41,000 iterations at 2.75 ms each.
Every clock edge passed through a standard-cell input buffer, which cost about 45 time points an edge, and the
bench ran at the reltol of 1e-4 that the RF benches need.

Fix: CLK reaches its bridge without an input cell (the flops it clocks are inside the logic model), and the
calibration bench runs at reltol 1e-3 with a 10 ns step limit. A run now takes about 43 s. The currents are
unchanged within 0.01 mA at tt (18.289 mA core and 21.49 mA total in both runs), and the code is the same at all
four corners. ngspice lowers trtol to 1 whenever XSPICE devices are present and ignores a trtol option, so the
step control stays tighter than in a plain transient. Each code change still costs about 230 time points, most of
them in the 4 ns in which the output cells switch the DAC.

Second fix: the control variable xtrtol does override the lowered trtol. The supply ramp before reset release and
the time after DONE now run at trtol 100, and the search between them keeps trtol 1, through stops at 400 ns and
3.85 µs. A run at tt takes 22 s of CPU time against 28 s beside it on the same machine (8,313 iterations against
10,944), and about a fifth less at the other corners. All 84 runs of the calibration rows give the same code,
cycle count and error flag as before, and currents within 0.005 mA.

The search cannot be loosened as well. With trtol 7 and a 50 ns step limit from reset release to DONE, the 84 runs
took 46 % less CPU time, but two of them found the next code: sample 14 at tt found 9 in place of 10 (18.08 mA in
place of 18.67 mA) and sample 9 at ss_hot 13 in place of 14. In both, the comparator sits at its trip point during
one trial and CMP toggles between the rails after the clock edges, so the synchroniser catches it at whatever phase
the integration gives. A run of sample 14 at reltol 1e-4 and trtol 1 also finds 10. Most of a run is now the
search, in which the clock's four breakpoints cost about 30 time points a period and each code change 50 to 240
more.
