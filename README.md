# iso-baseline

iso-baseline is transistor-level IP on SKY130 for the pixel channel of a photon-counting CT detector. It is a band-pass pulse shaper that turns the output of a charge-sensitive amplifier (CSA) into a pulse of about 20 ns FWHM (extracted, at tt), with a slew-limited baseline restorer (BLR) that holds the baseline at Vref against the first stage's offset and against count rate. Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. One klayout.db script draws the whole shaper (doc/layout.png). A small SystemVerilog register, iso_cfg, holds the bank code and drives init, and a Verilog-A model of the shaper carries the count-rate study. doc/datasheet.rst is the block's datasheet.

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

From `signoff run signoff/iso_baseline.toml` on 2026-12-23, the run behind doc/datasheet_table.rst (SIGNOFF OPEN: every failure is listed in signoff/pending). Rows marked extracted run on the extracted layout of iso_baseline; the schematic column for them comes from `signoff sim` with `--schematic` on 2026-12-23, with the estimated wire loads. The other rows compose the blocks on the schematic, with the wire loads, as the specification asks. doc/datasheet_table.rst holds every row with its min, typ and max.

| figure | limit | schematic, worst | extracted, tt | extracted, worst | corner | status |
|---|---|---|---|---|---|---|
| pulse check, tt and every corner | 1 | 1 | 1 | 1 | | met |
| FWHM | at most 25 ns | 18.4 ns | 20.1 ns | 23.3 ns | ss_hot | met |
| peak AC gain | at least 14 dB | 17.3 dB | 17.9 dB | 14.9 dB | ff_hot | met |
| residual 40 ns after each of three peaks | at most 10% | 4.7% | 4.5% | 7.1% | ss_hot | met |
| supply rejection at 1 MHz | at least 20 dB | | 23.1 dB | 23.1 dB | tt | met |
| peak within 30% of the tt peak, CSA 0.6 and 1.2 V | 82.7 to 153.5 mV | | 121.4 mV | 84.0 and 151.8 mV | ff_hot, ss_cold | met |
| output noise, .noise estimate | at most 3 mV | 3.74 mV | 2.86 mV | 3.13 mV | ss_hot | missed, pending |
| model against the extracted shaper, pulse peak | at most 10% | | 0.9% | 3.2% | ff_hot | met |
| inverter-chain disturbance (stretch) | at most 2 mV | | 7.5 mV | 10.4 mV | ff_cold | missed |

| figure (schematic, composed blocks) | limit | tt | worst | corner | status |
|---|---|---|---|---|---|
| baseline move for 5 mV offset, either sign | at most 0.5 mV | 0.29 mV | 0.36 mV | ff_hot | met |
| baseline error, 3 sigma of 30 samples, CSA 0.9 and 1.2 V (200 samples in make mc SEED=1: 11.2 and 11.6 mV, results/mc.md) | within 15 mV | | 9.8 mV | CSA 1.2 V | met |
| power | at most 300 uW | 264 uW | | | met |
| power with init high | at most 300 uW | 276 uW | | | met |
| BLR phase margin, worst code | at least 45 deg | 76.5 deg | 71.2 deg | ss_hot | met |
| BLR gain margin, worst code | at least 10 dB | 20.6 dB | 19.4 dB | ss_cold | met |
| replica follower's closed-loop peaking | at most 2.3 dB | 1.2 dB | 1.4 dB | ff_hot | met |
| start-up, then code 4 to 7 through iso_cfg's gate netlist | at most 500 us | 62 us | 107 us | ff_hot | met |
| slew stage's limit, fitted for the model | 1.6 to 2.4 uA | 1.97 uA | 1.92 uA | ss_hot | met |
| count loss at 2 Mcps on the model (stretch) | at most 10% | 7.7% | 8.8% | ss_cold | met |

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

The drawn cells pass Magic and KLayout DRC, netgen LVS and extraction, and the block is 97.6 um by 106.3 um (10,377 um2 against 11,000 um2): `signoff run signoff/iso_layout.toml` on 2026-12-23, SIGNOFF PASS, with the planted layout fault caught by LVS and the LEF abstract checked by its lef check. results/ holds the longer runs (make corners, make crossings, make mc, make psrr), each naming its run.

signoff/pending lists every row that is not met and every part that is not built, with its reason. doc/failures/ holds a note for each design failure met so far.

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
| ibp | 10 uA drawn out, within -3% and +2% | PMOS tails; the peak follows it at about half its change, and the peak window needs it inside that tolerance (typ runs at 9.7 and 10.3 uA, design review E5) |
| ibn | 1 uA pushed in | OTA tail and sinks |
| ibl | 10 nA drawn out | the lowpass follower |
| vdd | 1.62 to 1.98 V | 0 to 70 C |
| vss | 0 | |

## Tools

The project needs ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the ORFS flow scripts ($FLOW_HOME) and the sky130A PDK ($PDK_ROOT), Python 3 with numpy, matplotlib, pytest and the klayout module, and `signoff`, the sign-off command installed on the build machine, which runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

doc/architecture.rst describes the design and its departures from the plan, and doc/design_review.rst the review findings with the bench or test that covers each.
