# Narrow PMOS mirrors ran at twice their ratio

The replica's 1 uA source was first drawn as w=1 l=1 against the 10/1 reference. It carried 1.9 uA, because the narrow device has a lower threshold, and the slew stage settled at 1.8 uA with the baseline 17 mV off.

The narrow copies are now longer: w=1 l=1.7 gives 0.99 uA and the limiter w=2 l=1.3 about 2 uA, at tt, ss_cold and ff_hot. The slew stage now sits at 0.96 uA at tt.
