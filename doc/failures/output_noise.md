# Output noise above 3 mV

.noise with the CSA source as the input gave 3.05 to 3.68 mV rms at out on the schematic (worst at ss_hot) against the 3 mV that we aim for. With the longer Rf of the layout revision the schematic gives 3.31 to 4.01 mV (signoff sim --schematic, 2026-12-22). Extracted, the signoff run of signoff/iso_baseline.toml on 2026-12-22 gives 2.78 to 3.38 mV (ss_hot): the layout's lower gain lowers the noise with the signal, and the ratio of the tt peak to the tt noise falls from 42 (154.1 mV over 3.70 mV) to 38 (118.1 mV over 3.10 mV). With the output stage's longer tail-bias filter (supply rejection failure note) the signoff run of 2026-12-23 gives 2.77 to 3.37 mV extracted, and `signoff sim noise --schematic` the same day 3.29 to 3.99 mV. At ss_hot the largest parts are Rd (1.6 to 1.9 mV), the first pair with its source and load resistors (about 2.2 mV together), the replica's follower and the level shifter (about 1 mV each) and the 20 kOhm CSA source (0.9 mV).

Attempts so far:
- 1 pF of MIM on ref, which took the level shifter from 2.1 to 1.3 mV and the total from 3.96 to 3.68 mV at ss_hot.
- More MIM on vcm (19 units instead of 14), which changed the total by less than 0.01 mV.
- Two more MIM units on ref (9 units, 1.3 pF), taken from lpf_copy: 4.009 to 4.006 mV at ss_hot on the schematic of the layout revision (signoff sim noise --schematic, 2026-12-22), with the worst phase margin down from 66.1 to 62.6 degrees. Not kept.

Rd's noise sits in the band between the restorer's crossover and the differentiator's 20 MHz corner, where dif sees all of Rd, and the first pair runs at 11.8 uA a side. Either needs a change of the differentiator or more current than the power budget holds, so the noise row stays open.
