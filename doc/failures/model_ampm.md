# Behavioural model without AM-PM

The first behavioural model carried AM-AM compression and the band shape alone. The model bench measures the phase
of the fundamental at the output against the source at each settled drive step at 1.9 GHz. From the lowest step up
to Psat (3 dB of compression) the transistors turned their phase by 3.4° at tt, 6.8° at ss_cold, 9.3° at ss_hot and
5.5° at ff_cold. A quasi-static model that ignores more than 5° would misplace the spectral regrowth of the ACLR run.
The phase does not move one way. At ff_cold it leads by 2.4° at −4 dBm available, lags by 5.5° at +6 dBm and comes
back towards zero at +12 dBm.

## Fix

The model turns the output of its core by a phase that is the sum of four steps an octave apart in input amplitude,
the last at the amplitude of the top drive step. It mixes in the quadrature of the input, which the model takes as
the derivative of the input over 2π fc, so no `absdelay` or `idtmod` is needed. The step heights are fitted by linear
least squares to the transistors' phase change. The table gives the figures of the model bench after the fix
(`signoff sim signoff/abeam_drive.toml model --corner CORNER`, extracted core).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| phase change up to Psat, transistors | 3.39° | 6.78° | 9.28° | 5.51° |
| phase change up to Psat, model | 3.21° | 6.85° | 9.30° | 5.34° |
| largest difference at a drive step | 0.41° | 0.13° | 0.12° | 0.86° |
