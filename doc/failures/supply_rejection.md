# Supply rejection below 20 dB

10 mV at 1 MHz on VDD gave 10.3 dB of rejection at tt and 4.9 dB at ss_cold in the first landed shaper. The path was vcm. Its replica follower's gate was a bare 10 nA node, which VDD reached through the overlap capacitance of its current source and of the followers, and vcm feeds dif through Rd.

MIM now holds the replica's follower node (7 units, 1.0 pF) and vcm (15 units, 2.1 pF), and the tails' filtered gates are bypassed to vdd. On the schematic with the wire-load estimates the rejection at ss_cold is 22.1 dB (an ac run at 1 MHz, outside CI).

Extracted, the signoff run of signoff/iso_baseline.toml on 2026-12-22 gives 18.9 dB at ss_cold and 20.0 to 22.3 dB at the other corners, so the row is open. make crossings (results/crossings.md) gives 17.6 dB at ss, 1.62 V, 0 C with low passives and 19.7 dB at ss, 1.8 V, 27 C with low passives: both have low resistors, which fits the diagnostic run below in which a lower filter resistance lowered the rejection. Attempts on the drawn block:
1. A PMOS gate capacitor from the ibl line to vdd (xc_ibl), since the extracted line follows vdd only at 0.81. At a VSG of 0.55 V the device is below threshold and adds tens of fF; even an ideal 1 pF there, in a diagnostic ac run, raises the rejection by only 1.0 dB at ss_cold.
2. The lpf_copy hold from 3 to 7 MIM units: the ripple on lpf_copy falls, the output's hardly moves.
3. The lpf_copy hold at 11 units: no gain at ss_cold, and four units of the array taken from vcm; reverted to 7.

Diagnostic ac runs on the extracted netlist at ss_cold, with one ideal element added at a time, show where the rest comes from. Holding vcm (10 pF), lpf_copy (3 pF) or lpf (3 pF) to vss lowers the rejection (to 18.0, 18.3 and 17.4 dB): their ripple partly cancels the forward path's own. Holding the output stage's tail bias to vdd with 10 pF raises it to 21.5 dB, and both tail biases with 3 pF each to 21.1 dB; 1 pF each gives only 19.7 dB. The forward path's tails, whose filtered gates follow vdd at about 0.95, are the larger part, and a bypass that fixes it is several pF, more than the area holds. A lower filter resistance makes it worse (17.2 dB with 10 kOhm), since ibp lags vdd too.

## Fix

The fourth attempt lengthened the output stage's filter resistor instead. With the capacitor to vdd unchanged, a longer resistor leaves the tails' gates to follow vdd through the capacitor rather than follow the lagging ibp. Diagnostic ac runs on the extracted netlist at ss_cold, with only that resistor's length changed, gave 19.0 dB at 50 kOhm, 21.2 dB at 90 kOhm, 24.0 dB at 150 kOhm and 27.0 dB at 500 kOhm. The first pair's filter does not matter here: the same change there moved the schematic's figure by 0.1 dB.

The stage's two left columns hold 114 kOhm in three segments (49.3, 30 and 33 um) without widening the cell, since the leaf row has no width to spare under the MIM array. Extracted, `signoff sim signoff/iso_baseline.toml psrr` on 2026-12-23 gives 22.3 dB at ss_cold and 22.7 to 24.4 dB at the other corners. The typ, ac, train, noise and powerup figures at tt, ss_hot, ss_cold and ff_hot were unchanged within 0.1 dB, 0.02 mV of noise and 0.1 us.

At the crossings (`signoff sim benches/crossings.toml psrr`, 2026-12-23) the rejection is 21.0 to 24.3 dB, except 19.8 dB at ss, 1.62 V, 0 C with low passives, which was then listed in signoff/pending. There an ideal 1 pF more from the output stage's tail bias to vdd moved it by less than 0.1 dB, so that path no longer set it.

The noise work of the same day (16/2 followers, a lighter Rs in the first pair, a shorter Rf) raised the figures. The signoff run of signoff/iso_baseline.toml on 2026-12-23 gives 23.1 to 24.3 dB extracted, and `make crossings` gives 21.2 dB at that crossing and 21.7 to 24.3 dB at the others, so the crossing has left signoff/pending. That run did not separate the part of each change.

## Supply rejection in the pulse band

The quiet-input change put the whole block behind iso_supply. At 1 MHz the rejection rose to 28.2 to 35.5 dB extracted (make corners, 2026-12-23), and the inverter chain's disturbance fell from 4.4 to 10.4 mV to 0.31 to 0.95 mV. The small-signal curve in the pulse band did not follow. In the run of make curves on 2026-12-23 the rejection is 14.6 to 21.4 dB at 10 MHz and -0.6 to 6.6 dB at 40 MHz, and it has its minimum near 85 to 120 MHz, -4.6 dB at ss_cold and -1.3 to 1.0 dB at the other corners, where the curve of the previous circuit lay at 6 to 9 dB. Above 300 MHz it recovers to 18 to 27 dB.

The filter's corner lies near 600 MHz (150 Ohm and 1.7 pF with the wells), so below that it passes supply ripple. A corner inside the band would need several kOhm or some nF, which neither the headroom nor the area holds. A likely reason for the lower floor is the stages' higher gain in the band now that MIM bypasses both Rs, but the path was not isolated in a run, and no row bounds the rejection there. The aggressor bench, which shares the supply with a toggling inverter chain through 2 Ohm and 1 nH, gives the figure that the stretch row judges.
