# Cap device drawn as one wide finger

The envelope detector's cap device was first probed as one 300 µm finger (ng=1) and then written with 30
fingers of 10 µm, as it would be drawn. The power bench at tt then gave 1.17 dB of expansion at 2.1 GHz where
the probe had given 0.38 dB.

## Cause

In the kit's model one 300 µm finger carries 4.10 mA at VGS = 0.48 V and VDS = 0.3 V, and thirty 10 µm fingers
1.71 mA, the same as thirty separate 10 µm devices. The cap on the detector's pull fell by the same ratio.

## Fix

The cap device is 720 µm in 72 fingers of 10 µm, sized with fingers as drawn, and every probe of the detector
since uses the finger count of the netlist.
