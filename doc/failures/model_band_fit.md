# Band fit of the behavioural model was not unique

The first band fit gave each of the model's two coupled tanks its own Q and fitted the magnitude of S21 from 1.2 to
2.4 GHz. On a pair of tanks with a known answer (1.52 and 1.95 GHz, Q of 2.2 and 1.8, k = 0.3) it returned 1.55 and
1.89 GHz, Q of 2.49 and 1.64 and k = 0.34, with a residual of 1e-14 dB. With its gain free, the transfer of two
coupled tanks has four shape coefficients against five tank parameters, so a family of tank sets gives one
magnitude response, and the fit stopped on any member of it.

## Fix

Both tanks share one Q. The fit then returns the tanks of the known case within 1 %, and it fits the transistors as
closely as before (0.20 dB rms from 1.2 to 2.4 GHz at tt, model bench on the extracted core).
