# Two samples at one printed time

The whole bench's post script stopped with "the time column does not rise strictly" once the drive reached the
top of the sweep with the envelope detector in place.

## Cause

Near the top drive ngspice cut its step to a few femtoseconds. At `option numdgt=9` the times print with ten
significant digits, 1 fs at 4 µs, so two samples printed as one time.

## Fix

The whole, power and model transistor benches print 12 digits. The post scripts still refuse a time column that
does not rise, because a repeated time from any other cause would be an error.

The ACLR bench's model runs then failed the same way, with all three blocks extracted, in the search for the
drive at −33 dBc at tt: two samples printed as 10.796875 µs with a step of 1 fs between them, at 10 digits. The
behavioural deck prints 12 digits now too.
