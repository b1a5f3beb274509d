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
