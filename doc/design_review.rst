Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was a
failing case worked by hand on the kit's model cards, and the plan was changed
to carry its fix. The last column names the bench, figure or test that now
covers it. Findings R1 to R8 come from the first review of the plan; C1 to C4
from a second reading of the plan and the specification. A1 to A5 and D1 to D5
come from reading the first landed netlists and waveforms and from the review
of the revision that followed them. E1 to E5 come from a review of the revised
circuit and its benches before the layout was assembled.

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
       -3% and +2% (typ runs at 9.7 and 10.3 uA, 2026-12-23).
     - peak_window row at the nominal 10 uA only
