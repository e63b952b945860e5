# Extracted shaper slower than its wire-load estimate

The schematic carries estimated wire loads (iso_wire_load: 8 to 20 fF on the forward nets). The extracted iso_baseline carries much more wiring capacitance on the same nets: 34 fF on each of pdif and pref, 55 fF on out, 53 fF on dif, 92 to 98 fF on the output stage's two source nodes, 102 fF on ref and 166 fF on vcm (summed from the extracted netlist of the signoff run of 2026-12-22).

The pulse pays for it. From the schematic (signoff sim --schematic, same day) to the extracted run, the FWHM at ss_hot goes from 19.2 to 24.4 ns, the peak at tt from 154.1 to 118.1 mV, and the peak AC gain at ff_hot from 17.3 to 14.8 dB. Every row still holds, but three stay short of the margins that we aim at:
- width at half maximum, 24.44 ns at ss_hot against the 22.5 ns aim (limit 25 ns);
- peak AC gain, 14.76 dB at ff_hot against the 15.5 dB aim (limit 14 dB);
- power with init held high, 271.6 uW at tt against the 270 uW aim (limit 300 uW); this row stays on the schematic, so the layout does not move it, and its 10.7 uW over the settled power was not broken down by device.

The fix is in the layout: the output stage's 200/1 tails and 60/0.22 pair make long source nodes, and the forward nets cross the block between the differentiator's column and the output stage. A tighter forward floorplan, with the output stage next to the first pair and the OTA's input next to out, is the next step; it was not tried in this revision.

After the noise work of 2026-12-23 (a lighter Rs in the first pair, a shorter Rf, 16/2 followers) the signoff run of signoff/iso_baseline.toml gives 23.3 ns at ss_hot (18.4 ns on the schematic) and 14.9 dB at ff_hot, and power with init held high is 275.6 uW at tt. The FWHM stays 0.8 ns short of the 22.5 ns aim and the AC gain 0.6 dB short of the 15.5 dB aim, and power with init high is 5.6 uW over the 270 uW aim.
