# iso-baseline

iso-baseline is transistor-level IP on SKY130 for the pixel channel of a photon-counting CT detector. It is a band-pass pulse shaper that turns the output of a charge-sensitive amplifier (CSA) into a pulse of about 17 ns FWHM, with a slew-limited baseline restorer (BLR) that holds the baseline at Vref against the first stage's offset and against count rate. Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The layout, the Verilog-A model and the configuration register are not built yet (signoff/pending).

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

Schematic figures, with estimated wire loads, from the run of `signoff run signoff/iso_baseline.toml` on this commit. No figure is extracted yet, because the layout is not drawn.

| figure | limit | tt | worst | worst corner | status |
|---|---|---|---|---|---|
| pulse check at tt | 1 | 1 | | | met |
| pulse check at every corner | 1 | 1 | 0 | ss_hot | missed, pending |
| FWHM | at most 25 ns | 17.2 ns | 22.1 ns | ss_hot | met |
| peak AC gain | at least 14 dB | 20.1 dB | 14.7 dB | ff_hot | met |
| baseline move for 5 mV offset | at most 0.5 mV | 0.36 mV | 0.47 mV | ff_hot | met |
| residual 40 ns after each of three peaks | at most 10% | 4.0% | 5.4% | ss_hot | met |
| supply rejection at 1 MHz | at least 20 dB | 10.3 dB | 4.9 dB | ss_cold | missed, pending |
| baseline error, 3 sigma of 30 samples | within 15 mV | | 12.2 mV | tt | met |
| power | at most 300 uW | 265 uW | | | met |
| BLR phase margin, worst code | at least 45 deg | 75.5 deg | 54.0 deg | ss_cold | met |
| start-up at code 7 | at most 500 us | | 85.9 us | ff_hot | met |
| inverter-chain disturbance (stretch) | at most 2 mV | | 6.0 mV | ff_cold | missed |

signoff/pending lists every row that is not met and every part that is not built, with its reason. doc/failures/ holds a note for each design failure met so far.

## Use

```
make typ     # the whole shaper at tt, prints peak_mv, fwhm_ns and baseline_mv
make test    # pytest, then signoff run on each configuration in signoff/
```

`make corners`, `make mc SEED=1` and `make psrr` run the longer sweeps and write their results, failures too, under results/.

## Ports of iso_baseline

| port | level | note |
|---|---|---|
| in | CSA baseline 0.9 V (0.6 to 1.2 V) | driven through 20 kOhm |
| out | baseline at vref, positive pulses | 100 fF load |
| vref | 0.9 V | gates only |
| code0, code1, code2 | 0 or VDD | bank code, mid code 4 |
| init | VDD during power-up, then 0 | holds lpf at VDD |
| ibp | 10 uA drawn out | PMOS tails |
| ibn | 1 uA pushed in | OTA tail and sinks |
| ibl | 10 nA drawn out | the lowpass follower |
| vdd | 1.62 to 1.98 V | 0 to 70 C |
| vss | 0 | |

## Tools

The project needs ngspice, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on the build machine, which runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

doc/architecture.rst describes the design and its departures from the plan, and doc/design_review.rst the review findings with the bench or test that covers each.
