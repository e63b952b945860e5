# iso-baseline

iso-baseline is transistor-level IP on SKY130 for the pixel channel of a photon-counting CT detector. It is a band-pass pulse shaper that turns the output of a charge-sensitive amplifier (CSA) into a pulse of about 10 ns FWHM (extracted, at tt), with a slew-limited baseline restorer (BLR) that holds the baseline at Vref against the first stage's offset and against count rate. The whole block runs from an internal rail, vddq, behind its own supply filter. Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. One klayout.db script draws the whole shaper (doc/layout.png). A small SystemVerilog register, iso_cfg, holds the bank code and drives init, and a Verilog-A model of the shaper carries the count-rate study. doc/datasheet.rst is the block's datasheet.

```
                iso_differentiator         iso_forward                        out
 CSA --20k--> in -- Cd || Rpz --+-- dif --> [input pair] ==> [output stage] --+--> 100 fF
                                Rd                ^ ref                       |
                                |                 |                           |
                               vcm <- iso_replica |      iso_restorer         |
                                       [level shift] <- lpf                   |
                                       [10 nA follower, 3-bit MIM, init] <- sr
                                       [slew stage, 1 uA, 2 uA limit] <- ota  |
                                       [BLR OTA: out against vref] <----------+
```

## Results

From `signoff run signoff/iso_baseline.toml` on 2026-12-23, the run behind doc/datasheet_table.rst, in which every row is met. Its verdict was SIGNOFF FAIL only because signoff/pending still listed the noise row, which the run found met and which has since left the list. Rows marked extracted run on the extracted layout of iso_baseline. The schematic column for them comes from `signoff sim` with `--schematic` the same day, on the bare schematic without wire loads, whose higher gain also raises its noise. The other rows compose the blocks on the schematic, with the wire-load estimates, as the specification asks. doc/datasheet_table.rst holds every row with its min, typ and max.

| figure | limit | schematic, worst | extracted, tt | extracted, worst | corner | status |
|---|---|---|---|---|---|---|
| pulse check, tt and every corner | 1 | 1 | 1 | 1 | | met |
| FWHM | at most 25 ns | 9.2 ns | 10.3 ns | 11.8 ns | ss_hot | met |
| peak AC gain | at least 14 dB | 18.5 dB | 17.9 dB | 14.9 dB | ff_hot | met, aim 15.5 dB short |
| residual 40 ns after each of three peaks | at most 10% | 2.3% | 1.3% | 3.7% | ff_hot | met |
| supply rejection at 1 MHz | at least 20 dB | | 28.3 dB | 28.2 dB | ff_cold | met |
| peak within 30% of 118.1 mV, CSA 0.6 and 1.2 V | 82.7 to 153.5 mV | | 113.9 mV | 86.0 and 149.3 mV | ff_hot, ss_cold | met, margins 4.0% and 2.7% |
| output noise, .noise estimate | at most 3 mV | 3.05 mV | 2.21 mV | 2.37 mV | ss_hot | met |
| baseline after ten 90 mV steps at 2 Mcps | within 3 mV | | -0.27 mV | -0.82 mV | ff_hot | met |
| baseline error 0.5 to 2 us after a 300 mV step | at most 3 mV | | 0.35 mV | 1.87 mV | ss_hot | met |
| recharge of lpf into the code 7 bank | at most 2000 ns | | 475 ns | 746 ns | ss_cold | met |
| model against the extracted shaper, pulse peak | at most 10% | | 6.9% | 8.5% | ff_cold | met |
| inverter-chain disturbance (stretch) | at most 2 mV | | 0.59 mV | 0.95 mV | ff_cold | met |

| figure (schematic, composed blocks) | limit | tt | worst | corner | status |
|---|---|---|---|---|---|
| baseline move for 5 mV offset, either sign | at most 0.5 mV | 0.31 mV | 0.38 mV | ff_hot | met |
| baseline error, 3 sigma of 30 samples, CSA 0.9 and 1.2 V (200 samples in make mc SEED=1: 9.9 and 10.4 mV, results/mc.md) | within 15 mV | | 9.8 mV | CSA 1.2 V | met |
| power | at most 300 uW | 248 uW | | | met |
| power with init high | at most 300 uW | 256 uW | | | met |
| BLR phase margin, worst code | at least 45 deg | 84.6 deg | 82.8 deg | ss_hot | met |
| BLR gain margin, worst code | at least 10 dB | 29.7 dB | 28.2 dB | ss_cold | met |
| replica follower's closed-loop peaking | at most 2.3 dB | 0.75 dB | 0.91 dB | ff_cold | met |
| start-up, then code 4 to 7 through iso_cfg's gate netlist | at most 500 us | 26 us | 94 us | ff_hot | met |
| slew stage's limit, fitted for the model | 1.6 to 2.4 uA | 1.97 uA | 1.92 uA | ss_hot | met |
| count loss at 2 Mcps on the model (stretch) | at most 10% | 3.6% | 4.4% | ss_hot | met |

| figure (iso_cfg) | limit | value | status |
|---|---|---|---|
| self-checking testbench failures, Icarus | 0 | 0 | met |
| unknown outputs in the reset test | 0 | 0 | met |
| setup slack, slow corner, 5% derate | at least 0 ns | 7.83 ns | met |
| hold slack, fast corner, 5% derate | at least 0 ns | 0.129 ns | met |
| routing violations | 0 | 0 | met |
| testbench failures on the routed netlist | 0 | 0 | met |
| routed netlist on transistors, every corner | 1 | 1 | met |

The start-up row runs the register's gate netlist from `make flow` on the kit's cells, which signoff labels schematic, beside the extracted shaper. The planted faults (OTA inputs swapped, the slew stage's limiter at twice its width, a load that does not raise init) are each caught by their row.

Two aims for margin are still short. The peak AC gain at ff_hot is 14.9 dB, 6.7% above its row, where we aim for 10%. It follows the peak at ff_hot, and with the peak's spread over the corners (1.74 extracted) it cannot rise without taking ss_cold out of the window, which itself holds by only 2.7% and 4.0%. Three attempts on that spread are recorded in doc/failures/forward_gain_spread.md.

`make crossings` (results/crossings.md) meets every row at the crossings of the specification's ranges but one. At ff, 1.62 V, 70 C the peak is 80.7 mV, under the window, and signoff/pending lists it with its cause. At ss, 1.62 V, 0 C with low passives the offset is 0.49999 mV, met with no margin (design review R3-1). The noise is at most 2.40 mV there.

The drawn cells pass Magic and KLayout DRC, netgen LVS and extraction, and the block is 97.6 um by 108.5 um (10,595 um2 against 11,000 um2): `signoff run signoff/iso_layout.toml` on 2026-12-23, SIGNOFF PASS, with the planted layout fault caught by LVS and the LEF abstract checked by its lef check. results/ holds the longer runs (make corners, make crossings, make mc, make psrr, make rate), each naming its run.

signoff/pending lists every figure that is not met, with its reason. doc/failures/ holds a note for each design failure met so far.

## Use

```
make typ              # the whole shaper at tt, prints peak_mv, fwhm_ns and baseline_mv
make layout           # draws every leaf and iso_baseline into build/gds, once the script or a cell is newer than the GDS
make extract          # extracts iso_baseline, then runs typ, ac, train and psrr on it at tt
make lef              # the LEF abstract of iso_baseline, build/lef/iso_baseline.lef
make layout_png       # redraws doc/layout.png from the GDS
make flow             # iso_cfg through the stock ORFS sky130hd flow, and its gate netlist build/flow/iso_cfg.sp, once its sources are newer
make logic            # iso_cfg's self-checking testbench and reset test in Icarus
make model            # fits the Verilog-A model at every corner and compares it with the extracted shaper
make rate RATE=2e6    # Poisson arrivals through the model at 2 Mcps; without RATE, 0.5 to 4 Mcps
make curves           # the datasheet's curves in doc/curves
make datasheet        # a whole sign-off run, the datasheet's electrical table and its curves
make test             # pytest, the layout, the LEF, the flow, then signoff run on each configuration in signoff/
```

Every target builds what it needs first, so each runs from a fresh clone. The layout comes first for make lef, make layout_png and the benches on the extracted shaper (make typ, psrr, extract, model, rate and curves). make corners, make crossings and make datasheet also run the flow, because the powerup bench runs iso_cfg's gate netlist. make mc and make logic need neither. A second run redoes neither the layout nor the flow unless its sources have changed.

`make corners`, `make crossings`, `make mc SEED=1`, `make psrr` and `make rate` run the longer sweeps and write their results, failures too, under results/. signoff/iso_baseline.toml holds the rows of the specification; signoff/iso_layout.toml the drawn cells, their areas, the LEF and the planted layout fault.

## Ports of iso_baseline

| port | level | note |
|---|---|---|
| in | CSA baseline 0.9 V (0.6 to 1.2 V) | driven through 20 kOhm |
| out | baseline at vref, positive pulses | 100 fF load |
| vref | 0.9 V | gates only |
| code0, code1, code2 | 0 or VDD | bank code, mid code 4 |
| init | VDD during power-up, then 0 | holds lpf at VDD |
| ibp | 10 uA drawn out, within -5% and +4% | PMOS tails. The peak follows it at 0.66 to 0.74 of its change, and the peak window at the corners needs it inside that tolerance (extracted typ runs at 9.7 and 10.3 uA, design review R3-2) |
| ibn | 1 uA pushed in | OTA tail and sinks |
| ibl | 10 nA drawn out | the lowpass follower |
| vdd | 1.62 to 1.98 V | 0 to 70 C. The block draws it through its own 150 Ohm filter into vddq, an internal rail 21 mV lower at tt (150 Ohm times the 137 uA of the power bench) |
| vss | 0 | |

## Tools

The project needs ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the ORFS flow scripts ($FLOW_HOME) and the sky130A PDK ($PDK_ROOT), Python 3 with numpy, matplotlib, pytest and the klayout module, and `signoff`, the sign-off command installed on the build machine, which runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

doc/architecture.rst describes the design and its departures from the plan, and doc/design_review.rst the review findings with the bench or test that covers each.
