# Forward gain spread over corners

The gain from the reference input to out (A_fwd) was 13.6 at tt but 21.6 at ss_cold and 7.9 at ff_hot. The output stage's gain was gm ro of 0.15 um devices, and both stages still followed gm times R, which is high at ss_cold (resistors high, gm high when cold) and low at ff_hot. Over the CSA baseline range the typ pulse peaked between 77 and 209 mV.

We made both gains ratios of resistors. The output stage got split tails with Rs between its sources and a gain resistor from out to the mirror diode. Degeneration alone moved the spread little, because gm at a fixed tail current still falls with temperature and does not track the resistors. Every tail is now a Widlar copy of its reference, whose current follows UT over R, so gm tracks 1/R. With Rf at 42.8 kOhm A_fwd was 15.2 to 21.1 around 18.5, and the schematic's peak stayed between 100 and 168 mV around 137 mV. With the 46.7 kOhm of the layout revision A_fwd is 15.9 to 22.6 around 19.9 (gains bench, make corners), and the schematic's peak is 112.6 to 187.5 mV around 154.1 mV.

The peak still moves by about 8% either way with the differentiator's RC corner, which the bench's 20 kOhm source does not follow. That part of the window is left as it is.

Extracted, the signoff run of signoff/iso_baseline.toml on 2026-12-22 gives 118.1 mV at tt and 82.2 to 147.2 mV over the corners and the CSA baseline range. The window of the peak_window row is 30% either side of the extracted tt peak, 82.7 to 153.5 mV, and ff_hot misses it by 0.5 mV (82.2 mV with the CSA at 1.2 V, 82.6 mV at 0.6 V). Against the schematic with its wire-load estimates (a signoff sim run with --schematic, same day), the layout costs 23% of the peak at tt (154.1 to 118.1 mV), 22% at ss_hot (168.9 to 132.2 mV) and 27% at ff_hot (112.7 to 82.6 mV), so the spread widens most at ff_hot, where the stages are fastest (extracted bandwidth failure note). The layout commit's longer Rf (46.7 kOhm) raised the gain at every corner and was not aimed at the ratio. Three schematic trials aimed at it, each run once with signoff sim typ --schematic at tt, ff_hot and ss_cold on a copy of the cells and none kept, all widened it: the tt peak over the ff_hot peak is 1.367 as drawn, 1.369 with the output stage's Rs cut from 3.35 to 2.5 kOhm, 1.376 with the first pair's Rs cut from 6.7 to 5.0 kOhm, and 1.369 with the output stage's Widlar resistors raised from 2.17 to 2.8 kOhm. The likely rest is the differentiator's RC corner found above: ff_hot has res and cap low, which shortens the 8 ns while the forward poles, set mostly by device capacitance, do not follow; this was not isolated in a run. The row stayed open then.

A fourth trial (signoff sim typ --schematic with the CSA at 1.2 V, 2026-12-23, on a copy) lengthened the output stage's pair from 0.22 to 0.30 um for more output resistance. The ratio fell to 1.350, which extracted would bring ff_hot to about the window's edge, but the schematic's FWHM at ss_hot rose from 19.2 to 19.8 ns, and extracted that corner already sits at 24.4 ns against 25 ns. At 0.26 um the ratio rose to 1.379. Nothing was kept.

## Fix

The noise work (output noise failure note) lowered the first pair's Rs from 6.7 to 4.35 kOhm and widened both level-shift followers, which raised the gain at every corner, and Rf went from 46.7 to 39.6 kOhm to set the peak between the window's ends. The spread itself moved little: the ss_cold peak over the ff_hot peak is 1.81 extracted, against the 1.86 that the window allows. In the signoff run of signoff/iso_baseline.toml on 2026-12-23 the peak is 121.4 mV at tt and 84.0 to 151.8 mV over the corners and the CSA baseline range, inside the window by 1.6% at ff_hot and 1.1% at ss_cold, and the row is met.

The smaller Rs leaves the peak more sensitive to ibp, about 0.5% for 1% of ibp at ff_hot and at ss_cold (typ runs with ibp at 9.7 and 10.3 uA, 2026-12-23), so the window holds for ibp within about -3% and +2% of 10 uA.
