# Offset at the slow, cold, low-supply crossing

At the crossing ss, 1.62 V, 0 C with res and cap low, the offset bench gives 0.506 mV for -5 mV in series with the first pair's input, against 0.5 mV (make crossings, outside CI; the design review's row E1 found 0.51 to 0.56 mV there with the CSA at 1.2 V). The replica's flipped voltage follower runs on a fixed PMOS source near 4.7 uA, while the main level shifter's current is ref over its resistor: 3.0 to 5.7 uA over the corners (gains bench, make corners) and 2.4 to 7.4 uA over the crossings and the CSA range (review runs). Their VGS then differ most at this crossing, where the baseline moves most with an input offset; the mechanism was not traced further than that.

Fixes tried during the review, none adopted:
- the main shifter as a flipped voltage follower too: gain margin down to about 10 dB and noise up;
- an NMOS sink for the replica that copies the shifter's current: phase margin 36 degrees;
- a PMOS diode mirror of the shifter's current: no headroom at 1.62 V;
- the sink's gate taken from the follower's fvf node: phase margin 36 degrees and residual 11 to 13%.

The crossing is kept as the corner ss_cold_rc_low of benches/crossings.toml, and the miss was listed in signoff/pending until the change below.

## Resolution

The noise work widened both followers from 4/2 to 16/2 and set the replica's source to 4/0.88, so that the two currents match at tt (5.5 and 5.6 uA, gains bench). The wider shifter raises a_blr by about 7%, and `make crossings` on 2026-12-23 gives 0.41 mV at this crossing, so the row is met there and has left signoff/pending. The currents still differ over the corners (shifter 4.0 to 6.7 uA, replica 5.4 to 5.7 uA).

## After the quiet input

Both followers went back to 4/2 to give the first pair's tails headroom at ss_cold (forward gain spread failure note). The shifter now carries 2.9 to 5.7 uA over the corners and 7.3 uA at this crossing, against the replica's 5.4 to 5.7 uA (gains bench, make corners and make crossings, 2026-12-23). `make crossings` gives 0.49999 mV here, so the row is met with no margin, and the review's schematic runs gave 0.566 mV with the CSA at 1.2 V. The trials on it are in design review R3-1.
