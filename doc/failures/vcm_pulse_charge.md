# Pulse charge on vcm

Once vcm stopped following dif, the three-pulse residual rose to 9 to 16%. Every pulse returns about 8 fC through Rd into vcm. A plain 5 uA follower has about 15 kOhm of output resistance, so with 2.7 pF vcm rose by a few millivolts and decayed in about 40 ns, and the first pair amplified the step with the full forward gain.

The replica's shifter is now a flipped voltage follower, whose shunt device takes the returned current, behind 4.9 kOhm to the vcm MIM. The residual is 3.7 to 5.2% over the corners on the schematic and 5.3 to 8.0% extracted (signoff sim --schematic and the signoff run, 2026-12-22). Without the resistor it fell to 1.1 to 3.9%, but the follower's wideband noise then reached out and the output noise rose to 4.0 mV at ss_hot.
