# Forward gain spread over corners

The gain from the reference input to out (A_fwd) was 13.6 at tt but 21.6 at ss_cold and 7.9 at ff_hot. The output stage's gain was gm ro of 0.15 um devices, and both stages still followed gm times R, which is high at ss_cold (resistors high, gm high when cold) and low at ff_hot. Over the CSA baseline range the typ pulse peaked between 77 and 209 mV.

We made both gains ratios of resistors. The output stage got split tails with Rs between its sources and a gain resistor from out to the mirror diode. Degeneration alone moved the spread little, because gm at a fixed tail current still falls with temperature and does not track the resistors. Every tail is now a Widlar copy of its reference, whose current follows UT over R, so gm tracks 1/R. With Rf at 42.8 kOhm A_fwd was 15.2 to 21.1 around 18.5, and the schematic's peak stayed between 100 and 168 mV around 137 mV. With the 46.7 kOhm of the layout revision A_fwd is 15.9 to 22.6 around 19.9 (gains bench, make corners), and the schematic's peak is 112.6 to 187.5 mV around 154.1 mV.

The peak still moves by about 8% either way with the differentiator's RC corner, which the bench's 20 kOhm source does not follow. That part of the window is left as it is.

Extracted, the signoff run of signoff/iso_baseline.toml on 2026-12-22 gives 118.1 mV at tt and 82.2 to 147.2 mV over the corners and the CSA baseline range. The window of the peak_window row is 30% either side of the extracted tt peak, 82.7 to 153.5 mV, and ff_hot misses it by 0.5 mV (82.2 mV with the CSA at 1.2 V, 82.6 mV at 0.6 V). Against the schematic with its wire-load estimates (a signoff sim run with --schematic, same day), the layout costs 23% of the peak at tt (154.1 to 118.1 mV), 22% at ss_hot (168.9 to 132.2 mV) and 27% at ff_hot (112.7 to 82.6 mV), so the spread widens most at ff_hot, where the stages are fastest (extracted bandwidth failure note). The layout commit's longer Rf (46.7 kOhm) raised the gain at every corner and was not aimed at the ratio. Three schematic trials aimed at it, each run once with signoff sim typ --schematic at tt, ff_hot and ss_cold on a copy of the cells and none kept, all widened it: the tt peak over the ff_hot peak is 1.367 as drawn, 1.369 with the output stage's Rs cut from 3.35 to 2.5 kOhm, 1.376 with the first pair's Rs cut from 6.7 to 5.0 kOhm, and 1.369 with the output stage's Widlar resistors raised from 2.17 to 2.8 kOhm. The likely rest is the differentiator's RC corner found above: ff_hot has res and cap low, which shortens the 8 ns while the forward poles, set mostly by device capacitance, do not follow; this was not isolated in a run. The row stayed open then.

A fourth trial (signoff sim typ --schematic with the CSA at 1.2 V, 2026-12-23, on a copy) lengthened the output stage's pair from 0.22 to 0.30 um for more output resistance. The ratio fell to 1.350, which extracted would bring ff_hot to about the window's edge, but the schematic's FWHM at ss_hot rose from 19.2 to 19.8 ns, and extracted that corner already sits at 24.4 ns against 25 ns. At 0.26 um the ratio rose to 1.379. Nothing was kept.

## Fix

The noise work (output noise failure note) lowered the first pair's Rs from 6.7 to 4.35 kOhm and widened both level-shift followers, which raised the gain at every corner, and Rf went from 46.7 to 39.6 kOhm to set the peak between the window's ends. The spread itself moved little: the ss_cold peak over the ff_hot peak is 1.81 extracted, against the 1.86 that the window allows. In the signoff run of signoff/iso_baseline.toml on 2026-12-23 the peak is 121.4 mV at tt and 84.0 to 151.8 mV over the corners and the CSA baseline range, inside the window by 1.6% at ff_hot and 1.1% at ss_cold, and the row is met.

The smaller Rs leaves the peak more sensitive to ibp, about 0.5% for 1% of ibp at ff_hot and at ss_cold (typ runs with ibp at 9.7 and 10.3 uA, 2026-12-23), so the window holds for ibp within about -3% and +2% of 10 uA.

## Spread after the quiet input

The quiet-input change (supply filter, the first pair at twice its current, MIM across both stages' Rs) moved the window's ends past each other. `signoff sim signoff/iso_baseline.toml typ` at five corners, extracted, 2026-12-23, gave 118.5 mV at tt and 87.8 to 158.3 mV over the corners, a ratio of 1.80 against the 1.86 that the window allows, with ss_cold 4.8 mV over the top.

A copy of the typ bench that measures each stage on the schematic (2026-12-23) split the ratio of ss_cold to ff_hot into 1.135 at dif, 1.35 across the first pair and 1.22 across the output stage. The first pair's gm moved by only 9% between the two corners, while its output resistance fell from 89 kOhm at ss_cold to 34 kOhm at ff_hot. At L 0.18 that resistance lies across the 19.3 kOhm loads, so the first stage followed the process more than the resistors.

Trials, each one run of that copy at five corners:
- The pair at L 0.25 gave a ratio of 1.57, and at L 0.22 1.55, but both only because the tails at ss_cold left saturation (89 mV across them at L 0.18, vdsat 75 mV), which cut that corner's gain. It would not hold at the crossings.
- The level shifter's and the replica's followers at 4/2 instead of 16/2 lower ref and vcm by 80 to 95 mV at the corners. With the pair at L 0.22 the tails then keep 107 mV at ss_cold, and the ratio is 1.65 on the schematic, split into 1.145, 1.18 and 1.22. At 8/2 the tails keep only 69 mV.
- Rd at 46.2 kOhm instead of 35.8 kOhm raised the peak by 11% at every corner and left the ratio at 1.64. It buys signal against Rd's own noise (output noise failure note), and Rf takes the gain back.

## Fix, quiet input

The first pair is at L 0.22, both followers are 4/2, the first pair's Rs is 2.94 kOhm (overload undershoot failure note), Rd is 46.2 kOhm and Rf is 29.4 kOhm, which centres the peak in the window. In the run of `make corners` on 2026-12-23 (results/corners.md) the peak is 113.9 mV at tt and 86.0 (ff_hot) to 149.3 mV (ss_cold) over the corners and the CSA baseline range, a ratio of 1.74, so the window holds by 4.0% at the bottom and 2.7% at the top. The peak AC gain at ff_hot follows the peak there and is 14.9 dB, short of the 15.5 dB that a 10% margin on the 14 dB row would need. With this spread the two aims cannot both be met, as raising the gain at ff_hot by 4% would take ss_cold past the window.

With ibp at 9.7 and 10.3 uA (`signoff sim benches/crossings.toml typ --at ibp_bias=9.7e-6,10e-6,10.3e-6`, extracted, 2026-12-23) the peak moves by 0.66 (ss_cold) to 0.74 (tt) of ibp's relative change. At the corners the window then holds for ibp within about -5% and +4% of 10 uA.

## At the crossings

`make crossings` on 2026-12-23 (results/crossings.md) gives 80.7 mV at ff, 1.62 V, 70 C with low passives, under the window by 2.4%, and 146.6 mV at ss, 1.98 V, 0 C. On the schematic the same crossing peaks 3% above ff_hot, and extracted 6% below it. A copy of the typ bench on the extracted shaper, 2026-12-23, shows that the first stage's output is the same at both supplies and only the output stage's pulse falls. ota sits at vddq less the OTA mirror's VSG, 1.06 V at 1.98 V and 0.70 V at 1.62 V, so at the low supply the OTA's out-side device reaches triode earlier in each pulse, and its gate-drain capacitance loads out.

A resistor between out and the OTA's input hides that capacitance from the pulse and costs the restorer only a pole far above its 1 MHz crossover. On the schematic with wire loads (copy of the typ bench with an ideal resistor, 2026-12-23) the peaks were:

| resistor | ff_hot (mV) | ff, 1.62 V, 70 C (mV) | ss_cold (mV) | tt (mV) | largest over smallest |
|---|---|---|---|---|---|
| none | 90.1 | 83.8 | 146.4 | 115.1 | 1.75 |
| 50 kOhm | 92.8 | 91.2 | 145.9 | 122.6 | 1.60 |
| 100 kOhm | 94.5 | 93.5 | 150.5 | 126.1 | 1.61 |
| 150 kOhm | 95.7 | 94.7 | 153.4 | 127.8 | 1.62 |

50 kOhm needs about 49 um of res_high_po. The OTA's leaf is 84.4 um tall under a row limit of 91 um, and the row has 1.5 um of width left, so the resistor was not drawn in this change. The crossing stays in signoff/pending.
