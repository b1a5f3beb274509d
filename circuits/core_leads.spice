* abeam-drive leads from the core's Cs1 to the output secondary S1

.subckt core_leads S1_CORE S1

* 75 pH of lead from the core's edge to S1, the middle of the 50 to 100 pH that the drawn
* core and the winding's taps leave, with Q = 30 at 1.9 GHz. A capacitance-only extraction
* does not see it, so it is taken out of S1 and kept here.
llead S1_CORE nlead 75p
rlead nlead S1 0.03

.ends core_leads
