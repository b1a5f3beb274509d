* abeam-drive analog part

* lumped passives outside the drawn core
.include $ROOT/circuits/balun_in.spice
.include $ROOT/circuits/xfmr_out.spice
.include $ROOT/circuits/trap_2f.spice
.include $ROOT/circuits/tap_decap.spice
.include $ROOT/circuits/core_leads.spice

.subckt abeam_analog RFIN RFOUT VDDPA VDD VSS IREF D4 D3 D2 D1 D0 DH CMP EN

* input balun, gates biased from VGB through its centre tap
xbalun RFIN ga gb vgb VSS balun_in

* core with replicas, envelope detector, feedback and tuning capacitors
* The secondaries are in series, so Cs1 sits across S1 and Cs2 from the middle node to VSS.
* The core's cascode gate feed runs from bias_gen's switched supply, not from VDD.
xcore da db ga gb vg vsg isns s1c sm sm VSS vcs VSS pa_core
xleads s1c s1 core_leads

* output transformer, primary centre tap on VDDPA
xout da db VDDPA s1 sm RFOUT VSS xfmr_out

* second-harmonic traps, one a drain, and the centre tap's decoupling
xtrapa da VSS trap_2f
xtrapb db VSS trap_2f
xdecap VDDPA VSS tap_decap

* bias generator
xbias IREF D0 D1 D2 D3 D4 DH EN vg vgb vsg irf biasn vcs VDD VSS bias_gen

* sense comparator
xcmp isns irf biasn EN CMP VDD VSS comparator

.ends abeam_analog
