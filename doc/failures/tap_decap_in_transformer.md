# Centre-tap decoupling inside the transformer model

The 40 pF that decouples the primary's centre tap was first written inside `xfmr_out`. The xfmr bench then stopped
with "a winding is not inductive", because the winding measurements leave the centre tap open and the capacitor
closed it to ground, so the primary measured end to end became two half-windings into a capacitor.

## Fix

The decoupling is its own block, `circuits/tap_decap.spice`, placed beside the transformer in `abeam_analog`, so
the windings are measured alone and the common-mode cases of the bench add it explicitly.
