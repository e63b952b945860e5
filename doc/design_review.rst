Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was a
failing case worked by hand on the kit's model cards, and the plan was changed
to carry its fix. The last column names the bench, figure or test that now
covers it. Findings R1 to R8 come from the first review of the plan; C1 to C4
from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 10 MOhm shunt across each bench bias source adds 70 to 140 nA to the
       10 nA follower bias. The follower's gm, and with it the loop's
       crossover, rises tenfold past the OTA and slew poles, and the loop rings
       at every corner.
     - high
     - Each bench bias source has 100 times a 2 V pin swing over its current
       across it (20 MOhm on ibp, 200 MOhm on ibn, 20 GOhm on ibl).
     - loop bench, crossover_mhz at every code; typ and power benches,
       follower_na
   * - R2
     - With lpf near Vref, the slew node sits at Vref less the follower's VSG,
       while its diode load needs its own VGS at 1 uA. The two drift apart
       with process and temperature, so the slew stage starves at ss_cold and
       saturates its current limit at ff_hot.
     - high
     - iso_replica copies the slew load at 1 uA, the follower and the level
       shifter to make vcm, so the loop balances with the slew stage at 1 uA at
       every corner.
     - typ bench, slew_ua and ota_out_v; every bench fails when out or the
       OTA output sits within 0.1 V of a rail
   * - R3
     - pfet_01v8's high threshold leaves the output stage's tail no headroom
       at ss and 1.62 V when its gates sit near 0.6 V, and the first pair's tail
       only 70 to 140 mV at ss_cold.
     - high
     - Pairs near gm/Id 15, the first pair's output common mode near 0.44 V,
       and a window on the output stage's common source: 0.1 V above a 1.0 V
       output at ff_hot, 0.15 V below VDD at ss_cold.
     - typ bench at every corner, tail_vsd_min_mv and source_margin_mv
   * - R4
     - The crossover scales as 1 / C_LPF, so code 0 crosses at 1.8 times the
       mid-code frequency and the margin falls to 31 to 42 degrees at ff_cold.
       A crossover .meas that fails at one code keeps the previous code's
       value, so the worst of eight can be stale.
     - high
     - Bank of 3.0 to 6.0 pF, a_blr 13 to 14, OTA and slew poles at 25 MHz or
       more, loop designed at code 0 and ff_cold. Each code writes its own
       file and the measurement fails when one is missing.
     - loop bench at all eight codes and every corner; pytest cases with a
       missing code and with a code that never crosses unity
   * - R5
     - The PMOS follower only sinks, so lpf rises from 0 V at 10 nA / C_LPF and
       takes 540 to 610 us at code 7, past the 500 us start-up limit.
     - medium
     - init holds lpf at VDD through a PMOS switch during power-up. After
       release the follower pulls lpf down, its strong direction.
     - powerup bench at code 7, every corner
   * - R6
     - Both operating points of the offset bench can sit clipped at a rail,
       giving a shift near 0 mV and a false pass.
     - medium
     - The offset bench prints no figure unless both points hold out within
       15 mV of Vref and the OTA output 0.1 V or more off its rails.
     - offset bench guard; the planted fault that reverses the OTA inputs is
       not built yet and is listed in signoff/pending
   * - R7
     - The output noise is about 2.4 mV rms, not 1 mV, so the 8-sigma
       threshold is near 19 mV.
     - low
     - Noise budget of 2.5 mV; the count-loss threshold always comes from
       .noise.
     - rate bench, not built yet (signoff/pending)
   * - R8
     - Twelve 0.5 pF MIM units with a dummy ring need about 85 um by 102 um
       before Cd, C_SR and Rpz.
     - low
     - Area budget of 100 um by 110 um.
     - iso_baseline.area_um2 from the layout, not drawn yet (signoff/pending)
   * - C1
     - A CSA baseline of 1.2 V and the pair's offset need ref above vcm, but a
       weak-inversion diode on the slew node lifts ref only about 25 mV before
       the current limit.
     - high
     - 80 kOhm in series with the slew stage's diode load. An operating-point
       sweep of a DC offset at the pair, run once outside CI at tt, ss_cold
       and ff_hot with the CSA at 1.2 V, held out within 10 mV of Vref with
       ref 75 mV above vcm.
     - baseline_mc_csa_high row (mc bench at csa_base 1.2 V, 30 samples)
   * - C2
     - A code loaded after init is released steps lpf through the switched
       units, and lpf can only rise again at 10 nA / C_LPF, so the baseline
       can stay off for hundreds of microseconds.
     - medium
     - iso_cfg must raise init at every load of a new code and hold it until
       lpf is recharged. Not built yet.
     - signoff/pending (iso_cfg), and the powerup bench will step the code
       from 4 to 7 after release once iso_cfg exists
   * - C3
     - While init holds lpf at VDD the follower's VSG is large, and it draws
       current from the init switch.
     - medium
     - An NMOS switch in the follower's drain opens while init is high.
     - power_init row (power bench with init held high), 264 uW at tt
   * - C4
     - The forward gain from the reference input is high and spreads with gm
       over the corners, so the loop gain and the offset figure spread with it.
     - medium
     - Split-tail degeneration in the first pair. The output stage still
       spreads the gain from 7.9 to 21.6, so the case stays open
       (doc/failures/forward_gain_spread.md).
     - offset and loop benches at every corner
