Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was a
failing case worked by hand on the kit's model cards, and the plan was changed
to carry its fix. The last column names the bench, figure or test that now
covers it. Findings R1 to R8 come from the first review of the plan; C1 to C4
from a second reading of the plan and the specification. A1 to A5 and D1 to D5
come from reading the first landed netlists and waveforms and from the review
of the revision that followed them. E1 to E5 come from a review of the revised
circuit and its benches before the layout was assembled. G1 to G5 come from
reading the drawn shaper, and P1 to P5 from the review of the plan's second
revision. R2-1 to R2-8 come from a review of that revision's circuit before its
layout was redrawn, and R3-1 to R3-3 from a review of the final sizes.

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
     - offset bench guard; the planted fault ota_inputs_swapped, which must
       fail the offset row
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
     - iso_cfg raises init at every load of a new code and holds it for 200
       cycles of 20 ns, about 5.5 times the slowest recharge of the code 7
       bank. lpf rises from 0 V to within 10 mV of VDD in 730 ns at ss_cold,
       extracted (recharge bench, signoff sim signoff/iso_baseline.toml
       recharge --corner tt,ss_hot,ss_cold,ff_cold,ff_hot on 2026-12-23).
     - startup row: the powerup bench runs iso_cfg's routed gate netlist on
       transistors and steps the code from 4 to 7 after release; the logic
       bench checks the hold, and the planted fault load_without_init is
       caught by it; init_recharge row at every corner
   * - C3
     - While init holds lpf at VDD the follower's VSG is large, and it draws
       current from the init switch.
     - medium
     - An NMOS switch in the follower's drain opens while init is high.
     - power_init row (power bench with init held high), 276 uW at tt in the
       signoff run of 2026-12-23
   * - C4
     - The forward gain from the reference input is high and spreads with gm
       over the corners, so the loop gain and the offset figure spread with it.
     - medium
     - Split-tail degeneration in both stages, a gain resistor in the output
       stage and Widlar tails; see A2.
     - offset and loop benches at every corner; peak_window row
   * - A1
     - vcm is no AC ground. The replica's follower node is a bare 10 nA node,
       so a 14 mV pulse on dif lifts vcm by 5.5 mV at tt, and VDD couples into
       the same node. Supply rejection was 4.9 to 13.1 dB and the ss_hot tail
       missed the pulse check.
     - high
     - MIM on the replica's follower node (now 7 units) and on vcm (now 15). The
       replica's shifter became a flipped voltage follower behind 4.9 kOhm,
       because the charge that Rd returns on every pulse then raised the
       residual to 16% (doc/failures/vcm_pulse_charge.md).
     - psrr, function and residual rows at every corner; make crossings
   * - A2
     - The forward gain spreads 2.7 times over the corners and the CSA
       baseline range, because the output stage's gain is gm ro.
     - high
     - The output stage's gain is Rf over its degeneration, and every tail is a
       Widlar copy whose current follows UT over R, so gm tracks 1/R. A_fwd is
       15.5 to 22.4 (gains bench, make corners). Extracted, the peak is 84.0
       to 151.8 mV around 121.4 mV, inside the window by 1.6% at ff_hot and
       1.1% at ss_cold (signoff run of 2026-12-23).
     - peak_window row (typ at CSA 0.6 and 1.2 V, every corner)
   * - A3
     - Several binding rows sat within a few percent of their limits.
     - medium
     - Margins of 10% or more at the worst corner were reached on the
       schematic for every binding row but noise. Extracted, FWHM, AC gain,
       power with init high and the peak window fall short, and noise is
       missed (doc/failures/extracted_bandwidth.md, signoff/pending).
     - signoff run and make corners
   * - A4
     - The output noise from .noise was 9.7 mV rms at tt, four times the
       budget. ref and vcm carried 89 and 48 nV/rtHz into the first pair.
     - high
     - Resistor sink and 1 pF on ref, filtered replica, noise bench, then
       16/2 followers and a lighter Rs in the first pair. The noise is now
       2.55 to 3.13 mV extracted (3.07 to 3.74 mV on the schematic,
       2026-12-23 runs), still above 3 mV at ss_hot
       (doc/failures/output_noise.md).
     - noise row, open in signoff/pending
   * - A5
     - The output stage's common source kept only 34 mV at ff_hot, and lpf sat
       11 mV inside its window below vdd at ss_cold.
     - medium
     - Filtered Widlar tails and a 4/0.18 follower. The window is 54 mV at
       ss_cold and 158 mV at ff_hot, and lpf 180 mV inside its window.
     - op bench (source_margin_mv, lpf_margin_mv), run by make corners and
       make crossings
   * - D1
     - With MIM on the replica's follower node, start-up at code 7 would take
       515 to 555 us, because that node charges at 10 nA.
     - high
     - Init switch to vdd on the node and its drain switch open while init is
       high. Start-up is 24 to 107 us over the corners, now through
       iso_cfg's gate netlist (signoff run of 2026-12-23).
     - startup row at every corner
   * - D2
     - Once the replica stops loading the shared ibn line, out reaches ref
       through that line and the shifter's sink gate, and the gain margin at
       code 0 falls to 5.4 dB while the phase margin looks fine.
     - high
     - The shifter's sink is a resistor. The gain margin is 19.4 dB or more
       over the corners (signoff run of 2026-12-23) and 17.8 dB or more over
       the crossings (make crossings).
     - loop_gm row at every code and corner
   * - D3
     - A fully degenerated output stage would need a tail near 170 uA.
     - high
     - Partial degeneration with Widlar tails of 41 uA a side. Power is
       264 uW at tt.
     - power and peak_window rows
   * - D4
     - The offset row at ff_hot sat at 0.472 mV with a_blr 10.5.
     - medium
     - Widlar OTA tail and a 520 kOhm gain resistor: a_blr is 14.1 to 18.2 and
       the shift at most 0.36 mV.
     - offset row at every corner
   * - D5
     - On a flat extracted netlist, hierarchical probes vanish and ngspice only
       warns, so a guard on a missing net can pass silently. The mc and power
       benches would run extracted though their rows are schematic.
     - medium
     - Benches that instantiate iso_baseline read only out and nets labelled
       in the top cell, and copy every level into a vector before testing it.
       op, offset, loop, mc and power compose the blocks.
     - tests/test_bench_guard.py; the analog configuration's LVS
   * - E1
     - At ss, 1.62 V, 0 C with res and cap low, -5 mV in series with the first
       pair's input moves the baseline by 0.506 mV with the CSA at 0.9 V
       (make crossings) and up to 0.56 mV with it at 1.2 V (review runs).
       The replica's follower runs on a fixed source near 4.7 uA while the
       main shifter's current is ref over its resistor: 3.0 to 5.7 uA over
       the corners (gains bench), 2.4 to 7.4 uA over the crossings and the
       CSA range (review runs).
     - medium
     - Four fixes tried cost gain margin, phase margin, headroom or residual
       (replica follower current failure note). The offset bench applies both
       signs and prints the worse, and the crossing is a corner of make
       crossings. With the 16/2 followers a_blr rose and the crossing gives
       0.41 mV (make crossings, 2026-12-23), so the row is met there.
     - offset bench at ss_cold_rc_low, make crossings
   * - E2
     - The loop bench left the CSA source's ac magnitude at 1, so the return
       ratio also carried the forward path's response to the input.
     - medium
     - The loop bench sets the CSA source's ac magnitude to 0 at every code.
     - loop_pm and loop_gm rows
   * - E3
     - The replica's flipped voltage follower is a feedback loop of its own
       with no bench. Under mismatch its gain margin was found at 10.7 dB or
       more and its closed-loop peaking at 1.7 dB or less, outside CI.
     - low
     - benches/fvf.sp reads the follower's closed-loop response from lpf_copy to
       its output at every corner. Its loop cannot be opened from outside the
       cell, so the gain margin is not measured, and the row bounds the peaking
       at 2.3 dB, that of a two-pole loop at 45 degrees. 0.84 to 1.38 dB
       (ff_hot) in the signoff run of signoff/iso_baseline.toml on 2026-12-23,
       with the 16/2 follower.
     - fvf_peaking
   * - E4
     - After init releases, lpf lands low and climbs at about 1.46 mV/us
       before the baseline settles, so start-up is set by that slope, not by
       the loop's crossover.
     - low
     - None needed: start-up is 24 to 107 us in the signoff run of
       2026-12-23 and at most 210 us in the review's runs, against 500 us.
       The design note describes the behaviour.
     - startup row at every corner
   * - E5
     - The Widlar tails follow ibp at about half its relative change, and the
       peak window holds only for ibp within about 7% of 10 uA.
     - low
     - None in the circuit; the README's port table gives the tolerance on
       ibp. With the lighter Rs of the noise work the peak moves by about
       half of ibp's relative change, and the window holds for ibp within
       -3% and +2% (typ runs at 9.7 and 10.3 uA, 2026-12-23). After the
       final sizes the peak moves by 0.66 to 0.74 of ibp's change, and the
       window holds at the corners for ibp within about -5% and +4% (R3-2).
     - peak_window row at the nominal 10 uA only
   * - G1
     - A toggling inverter chain bounces the shared vdd by about 100 mV. dif
       follows it by 67 mV and ref by 1.6 mV (schematic, ff_cold), because the
       pair's tails follow vdd and its gates see unequal impedances, so the
       bounce becomes a differential input. digital_coupling was 4.4 to
       10.4 mV extracted against 2 mV.
     - high
     - The whole block runs from vddq behind iso_supply (150 Ohm, with 1.7 pF
       of MIM in the array's ring), with every bias reference on vddq. The
       disturbance is 0.31 to 0.95 mV extracted, and the rejection at 1 MHz
       28.2 to 35.5 dB (make corners, 2026-12-23).
     - digital_coupling and psrr rows at every corner, the supply rejection
       curve to 1 GHz
   * - G2
     - Output noise was 3.45 mV at tt on the schematic and 3.13 mV extracted
       at ss_hot against the 3 mV row. Rd, the pair, the replica and the level
       shifter gave most of it.
     - high
     - Both stages' Rs bypassed by MIM, the first pair at twice its current,
       Rd at 46.2 kOhm with Rf at 29.4 kOhm. 1.98 to 2.37 mV extracted (make
       corners) and at most 2.40 mV at the crossings (make crossings), both on
       2026-12-23, against the 2.7 mV budget (doc/failures/output_noise.md).
     - noise row at every corner and crossing, with the shares by block
   * - G3
     - make typ, the README's first command, stopped in a fresh clone for
       want of the GDS, and signoff run and make crossings needed make flow
       first.
     - medium
     - Every target names the GDS and the gate netlist it needs as file
       prerequisites, and .ci/run runs make typ on the clean clone before make
       test.
     - .ci/run
   * - G4
     - The gate netlist came from a hand-written parser of the routed Verilog.
     - low
     - flow/netlist.tcl writes it with OpenROAD's write_cdl and the kit's CDL
       masters, and the parser and its tests are gone. Start-up through that
       netlist takes 24 to 94 us (make corners).
     - startup and gates rows
   * - G5
     - The slowest recharge of lpf behind the init hold came from no committed
       bench.
     - low
     - benches/recharge.sp runs in make crossings and at ss_cold. The slowest
       recharge is 746 ns at ss, 1.62 V, 0 C (make crossings, 2026-12-23),
       inside the 4 us hold by a factor of 5.4.
     - init_recharge row, make crossings
   * - P1
     - An RC on ref (5 MHz pole) took the phase margin to 44.1 degrees and
       added more noise than it removed.
     - high
     - No resistor on ref. The loop now crosses at 0.84 to 1.06 MHz with at
       least 82.8 degrees of phase margin (make corners).
     - loop_pm and noise rows
   * - P2
     - With pd high the references and the level shifter's sink would draw
       43.3 uW, and pulling the forward tails' gates would drain ibp.
     - high
     - Answered by the power-down issue, which adds pd.
     - the power-down rows of that issue
   * - P3
     - A filter on the forward blocks alone would leave the ibp reference on
       vdd, and its drop would cut the tails and the peak at ff_hot by about 6%.
     - medium
     - Every reference sits on vddq with the tails that copy it, so the 21 mV
       drop at tt moves no copy ratio.
     - peak_window and ac_gain rows at every corner
   * - P4
     - After a long power-down lpf would land far below its settled level and
       take up to 182 us to settle.
     - high
     - Answered by the power-down issue, which holds sr at the replica's level
       while init is high.
     - the power-down rows of that issue
   * - P5
     - A larger Riso on vcm moved the noise by 0.01 mV and raised the residual
       to 10.6%.
     - medium
     - Riso stays at 4.9 kOhm. The residual is 1.1 to 3.7% extracted (make
       corners).
     - residual and noise rows
   * - R2-1
     - No row bounded the walk of the baseline under a train of pulses, though
       a pulse that ends in an undershoot drives the restorer in its fast
       direction.
     - medium
     - benches/rate_shift.sp sends ten 90 mV steps at 2 Mcps and its row
       bounds the baseline's move to 3 mV either way.
     - rate_shift row at every corner
   * - R2-2
     - No row bounded the baseline's recovery after a large CSA step.
     - medium
     - benches/overload.sp sends a 300 mV step and its row bounds the baseline
       error from 500 ns to 2 us to 3 mV. The first run missed at ss_cold,
       4.77 mV, and the lighter Rs fixed it
       (doc/failures/overload_undershoot.md).
     - overload_recovery row at every corner
   * - R2-3
     - The supply rejection curve stopped at 100 MHz, below part of the band
       in which the inverter chain's bounce lies.
     - low
     - The curve runs to 1 GHz.
     - make curves
   * - R2-4
     - The model's forward path and its block decks predated the supply filter
       and the bypassed stages.
     - medium
     - The block decks run on the filtered rail and the new ports, and the
       forward path has a zero-pole pair for each stage and a double pole. The
       model's peak is within 5.0 to 8.5% of the extracted shaper (make model,
       2026-12-23).
     - model_peak row
   * - R2-5
     - Power-down would pull bias lines that the tile's other pixels share.
     - high
     - Answered by the power-down issue, with P2.
     - the power-down rows of that issue
   * - R2-6
     - The peak window was judged at the corners only.
     - medium
     - make crossings runs the typ bench at every crossing. It gives 80.7 mV
       at ff, 1.62 V, 70 C, under the window, listed in signoff/pending with
       its cause (doc/failures/forward_gain_spread.md).
     - make crossings, signoff/pending
   * - R2-7
     - The recharge bench counted its band from vdd, while the init switches
       pull to the filtered rail.
     - low
     - The band is counted from vddq.
     - init_recharge row
   * - R2-8
     - The first pair's tails kept 89 mV across them at ss_cold, against a
       vdsat of 75 mV.
     - medium
     - Both followers are 4/2, which lowers ref and vcm by 80 to 95 mV. With
       the pair at L 0.22 the tails keep 104 mV (op bench, make corners).
     - op bench, tail_vsd_min_mv
   * - R3-1
     - At ss, 1.62 V, 0 C with low passives the offset is 0.49999 mV against
       0.5 mV (make crossings), and in the review's schematic runs 0.566 mV
       with the CSA at 1.2 V and 0.518 mV with ibp at 9.7 uA. The shifter's
       4/2 follower carries 7.3 uA there against the replica's 5.45 uA, so the
       slew stage runs at 1.32 uA and a_blr falls to 9.1 to 10.2.
     - high
     - None kept. With the CSA at 0.9 V, 16/2 followers with the pair back at
       L 0.18 gave 0.455 mV but left 87 mV across the tails at ss_cold. The
       OTA's tail resistor at about 2.3 kOhm with Rg 12% longer gave 0.447 mV
       (0.508 mV at 1.2 V). A flipped voltage follower in the shifter, on the
       replica's current, gave at most 0.40 mV but cut the loop's gain margin
       to 2.1 dB. At the corners the offset is 0.30 to 0.38 mV (make corners).
     - offset row at every corner, and at the crossings in make crossings
   * - R3-2
     - The peak follows ibp by 0.66 to 0.77 of its relative change, not half.
     - low
     - The README and E5 restate it from extracted typ runs at 9.7 and
       10.3 uA (0.66 to 0.74), which put the window's tolerance on ibp at
       about -5% and +4% at the corners.
     - typ runs with --at ibp_bias, forward gain spread failure note
   * - R3-3
     - The design note gave the previous circuit's sizes and figures.
     - low
     - The note gives the present sizes and the figures of make corners.
     - doc/architecture.rst
