# Overload recovery at ss

After the quiet-input change (supply filter, MIM bypass across both stages' Rs) a 300 mV CSA step left out 4.77 mV from its baseline at ss_cold and 2.98 mV at ss_hot after 500 ns, against the 3 mV of the overload_recovery row (`signoff sim signoff/iso_baseline.toml overload` at five corners, extracted, 2026-12-23). At tt and ff the figure was below 1 mV.

## Cause

The waveforms of out, ref, vcm and lpf (a copy of the overload bench with wrdata lines, extracted, tt, ss_hot and ss_cold) show the sequence. The large pulse ends in an undershoot of 29 mV at ss_cold and 5 mV at tt. The restorer corrects an undershoot in its fast direction, so it overshoots by about 5 mV at ss_cold, and the overshoot then decays in the slow direction over about 1.5 us.

The undershoot belongs to the pulse itself. Each stage has Rs between its sources with a MIM across it, so its gain steps up from the degenerated value below the band to the whole gm above it. After the pulse the lower gain below the band takes over, and the output dips below the baseline. At ss both Rs and the MIM are high, so the step lies lower in the band and the dip is deepest there. On the schematic with a nominal step, and the pair and followers of the fix below, the dip after the typ pulse was 6.9 mV at ss_cold and none at ff_hot, where the pulse instead ends in a 1.1 mV overshoot.

## Trials

Each was one run of a copy of the typ bench with an extra ideal capacitor across a stage's Rs, on the schematic at ss_cold and ff_hot, 2026-12-23, with the first pair already at L 0.22 and the 4/2 followers of the fix below. The dip at ss_cold is given.

| change | peak at ss_cold (mV) | dip at ss_cold (mV) |
|---|---|---|
| none | 153.8 | 6.9 |
| 4 pF more across the first pair's Rs | 169.6 | 13.3 |
| 2 pF more across the output stage's Rs | 184.4 | 21.4 |
| 1 pF less across the first pair's Rs | 142.3 | 1.4 |
| 0.5 pF less across the output stage's Rs | 135.9 | 0.8 |

Less bypass removes the dip but also the gain that the noise work bought with it. A smaller Rs makes the step between the two gains smaller instead and keeps the bypass. The first pair's Rs at three lengths, with the pair at L 0.22 and the 4/2 followers of the same change (copy of the typ bench, schematic, 2026-12-23), gave a dip at ss_cold of 6.9 mV at 4.35 kOhm, 3.4 mV at 3.4 kOhm and 1.1 mV at 2.7 kOhm, and the loop bench's phase margin at tt moved only from 83.8 to 81.2 degrees.

## Fix

The first pair's Rs is now 2.94 kOhm, and the MIM units stay as drawn. The lower degeneration raises the gain below the band, and the larger Rd and smaller Rf of the same change set the peak back in its window (forward gain spread failure note). Extracted, the signoff run of signoff/iso_baseline.toml on 2026-12-23 gives 0.35 to 1.87 mV at the five corners, and rate_shift -0.82 to 0.59 mV, where it was 2.02 mV at ss_cold before the change.
