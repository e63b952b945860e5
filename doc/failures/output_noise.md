# Output noise above 3 mV

.noise with the CSA source as the input gave 3.05 to 3.68 mV rms at out on the schematic (worst at ss_hot) against the 3 mV that we aim for. With the longer Rf of the layout revision the schematic gives 3.31 to 4.01 mV (signoff sim --schematic, 2026-12-22). Extracted, the signoff run of signoff/iso_baseline.toml on 2026-12-22 gives 2.78 to 3.38 mV (ss_hot): the layout's lower gain lowers the noise with the signal, and the ratio of the tt peak to the tt noise falls from 42 (154.1 mV over 3.70 mV) to 38 (118.1 mV over 3.10 mV). With the output stage's longer tail-bias filter (supply rejection failure note) the signoff run of 2026-12-23 gives 2.77 to 3.37 mV extracted, and `signoff sim noise --schematic` the same day 3.29 to 3.99 mV. At ss_hot the largest parts are Rd (1.6 to 1.9 mV), the first pair with its source and load resistors (about 2.2 mV together), the replica's follower and the level shifter (about 1 mV each) and the 20 kOhm CSA source (0.9 mV).

Attempts before the current design:
- 1 pF of MIM on ref, which took the level shifter from 2.1 to 1.3 mV and the total from 3.96 to 3.68 mV at ss_hot.
- More MIM on vcm (19 units instead of 14), which changed the total by less than 0.01 mV.
- Two more MIM units on ref (9 units, 1.3 pF), taken from lpf_copy: 4.009 to 4.006 mV at ss_hot on the schematic of the layout revision (signoff sim noise --schematic, 2026-12-22), with the worst phase margin down from 66.1 to 62.6 degrees. Not kept.

## Where the noise lies

The .noise run at ss_hot on the schematic, split by frequency and by device (2026-12-23), shows why filtering ref and vcm did little. A third of the noise power lies between 1 and 8 MHz. That band is above the restorer's crossover (1.7 MHz at code 4) and below the pulse's band (the AC gain peaks at 18 to 25 MHz), and there Rd, the first pair and the two followers reach out with the whole forward gain of about 20. A faster restorer does not help: code 2, with its crossover 25% higher, changed the figure by 0.1%. Capacitance on ref or vcm filters only above its corner, which lay at 10 to 15 MHz.

## Fourth attempt, kept

The followers were 4/2 devices in moderate inversion, and the first pair's Rs put 6.7 kOhm of thermal noise in series with its inputs. Both followers are now 16/2, drawn as one tall finger because the leaf row has no width to spare, the first pair's Rs is 4.35 kOhm and Rf is 39.6 kOhm, which puts the peak back in its window (forward gain spread failure note). The replica's source is 4/0.88 so that its current matches the wider shifter's at tt (5.5 and 5.6 uA, gains bench). In the signoff run of signoff/iso_baseline.toml on 2026-12-23 after this change the noise is 2.55 to 3.13 mV extracted, worst at ss_hot, and 3.0 mV or less at every other corner. `make crossings` the same day gives 2.63 to 3.02 mV, the last at ss, 1.98 V, 0 C. The FWHM at ss_hot fell from 24.4 to 23.3 ns and the phase margin rose.

## What the rest would take

After the change the schematic's noise at ss_hot is 28.5% Rd, 18% the pair's devices, 14.5% the two followers, 3.5% the replica's source and isolation resistor, 10% Rs, 8.4% the CSA source and 7% RL (shares of the noise power). Trials on a copy, each run once with signoff sim at tt, ss_hot, ss_cold and ff_hot and none kept:
- The followers at 1.7 times their current (shorter sink resistors, shorter replica source) gave 3.07 mV extracted at ss_hot, for 9 uW more at tt (273 uW against 264 uW, and 291 uW against 276 uW with init held high). The row would still be missed.
- A smaller Rs lowers the noise, but it widens the peak's spread over the corners by about as much, so the window of the peak_window row leaves no room to take the gain back.
- The first pair at 1.5 times its current, with its devices, tails and resistors scaled to keep its gain, and the output stage's tails at three quarters of their current to pay for it (267 uW at tt), gave 3.48 mV on the schematic at ss_hot against 3.74 mV. Scaled by the layout's present ratio of extracted to schematic figures, that is 2.97 mV with the peak window met by less than 1% at each end. Its loads at two thirds of their resistance make the cell too short for the wider tails, which then need a cell about 20 um wider, and the leaf row has 0.2 um of width left under the MIM array.

The row therefore needed more area for the first pair, or a differentiator with less resistor noise than Rd, and stayed open in signoff/pending with its best figure.

## Fifth attempt, the quiet input

The quiet-input change put the whole block behind a supply filter, ran the first pair at twice its current (its tails 144/1 with 4.25 kOhm Widlar resistors), the output stage at 0.6 of its current, and bypassed both stages' Rs with MIM (2 pF and 1.1 pF), so that Rs and its noise leave the pulse band. `signoff sim signoff/iso_baseline.toml noise` at five corners, extracted, 2026-12-23, gave 2.17 to 2.67 mV (ss_hot), with 118.5 mV of peak at tt over 2.45 mV of noise, a ratio of 48. The shares at ss_hot were Rd 1.46, the pair 1.20, ref 1.10, vcm 0.65, the output stage 0.60, the CSA source 1.04 and the rest 0.70 mV. The row and the 2.7 mV budget were met, but the peak left its window at ss_cold and a 300 mV step no longer recovered within 3 mV (forward gain spread and overload undershoot failure notes).

## Sixth attempt, kept

Rd went from 35.8 to 46.2 kOhm, so that 70% of the CSA step reaches dif where 64% did. Rf (29.4 kOhm) takes the gain back, and Rd's share of the noise at ss_hot fell from 1.46 to 1.23 mV while the peak at tt fell only from 118.5 to 113.9 mV. The same change set the first pair at L 0.22, its Rs at 2.94 kOhm and both followers at 4/2. In the run of `make corners` on 2026-12-23 (results/corners.md) the noise is 1.98 to 2.37 mV extracted, worst at ss_hot, with 113.9 mV of peak at tt over 2.21 mV of noise, a ratio of 52. At ss_hot the shares are Rd 1.23, the pair 1.07, ref 0.98, vcm 0.63, the output stage 0.52, the CSA source 0.97 and the rest 0.63 mV.

The row and the 2.7 mV budget are now met at every corner and at every crossing (make crossings on 2026-12-23, at most 2.40 mV at ss, 1.98 V, 0 C), and the row has left signoff/pending.
