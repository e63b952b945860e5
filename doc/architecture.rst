Design note
===========

iso-baseline shapes the output of a charge-sensitive amplifier into a unipolar pulse of about 10 ns FWHM extracted at tt and holds its baseline at Vref with a slew-limited baseline restorer. The forward path is a CR differentiator with pole-zero cancellation, a degenerated PMOS pair with resistor loads and a degenerated PMOS-input stage with an NMOS mirror and a gain resistor. The restorer compares out with Vref in an NMOS five-transistor OTA, drives a current-limited PMOS common-source stage, stores the result on a 10 nA follower into a 3-bit MIM bank, and shifts it down into the first pair's reference input. A replica of the restorer's levels makes vcm, the return of the differentiator. The whole block runs from vddq, a rail behind its own supply filter.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - content
   * - iso_differentiator
     - Rpz 2.02 MOhm in 24 segments, Rd 46.2 kOhm to vcm
   * - iso_input_pair
     - PMOS pair 48/0.22 in wells at their sources, Widlar tails 144/1 over 4.25 kOhm, 2.94 kOhm between the sources bypassed by 2 pF of MIM, 19.3 kOhm loads, tail bias filtered by 50 kOhm
   * - iso_output_stage
     - PMOS pair 36/0.22 in wells at their sources, Widlar tails 120/1 over 3.6 kOhm, 11.2 kOhm between the sources bypassed by 1.1 pF of MIM, NMOS mirror 3.6/2, 29.4 kOhm from out to the mirror diode, tail bias filtered by 114 kOhm
   * - iso_blr_ota
     - NMOS pair 12/0.5, Widlar tail of 16.8 uA, PMOS mirror, 520 kOhm gain resistor
   * - iso_slew_stage
     - 2 uA limiter, PMOS common source at 1 uA, diode load with 80 kOhm in series
   * - iso_lowpass
     - 10 nA PMOS follower 4/0.18, drain switch, init switch
   * - iso_level_shift
     - NMOS follower 4/2 and a 74 kOhm sink resistor
   * - iso_replica
     - copies of the slew load, the follower and the level shifter, the last one a flipped voltage follower (4/2 at 5.5 uA) behind 4.9 kOhm, makes vcm
   * - iso_mim_array
     - every MIM unit, 0.143 pF each: Cd, the bank (3.0 pF plus code times 0.43 pF) and its switches, 7 units on the replica's follower node, 15 on vcm and 7 on ref, 72 in all, inside a ring of 34 units that bypass the two stages' source resistors (2.0 pF and 1.1 pF) and decouple the filtered rail (1.7 pF)
   * - iso_bias
     - the supply filter (iso_supply, 150 Ohm from vdd to vddq), diode references for ibp, ibn and ibl on vddq, and a PMOS gate capacitor from ibl to vddq
   * - iso_supply
     - two 300 Ohm res_high_po segments in parallel from vdd to vddq, drawn in iso_bias over the references
   * - iso_wire_load
     - estimated wire capacitance, 5 to 20 fF a net, for the benches that compose the blocks; not part of iso_baseline

The parents are iso_forward, iso_restorer and iso_baseline. iso_forward and iso_restorer carry their inner nets (pdif, pref, vcm, lpf_copy, ota, sr, lpf) as ports, so that iso_mim_array and iso_wire_load can reach them and the benches can probe them. iso_baseline holds no wire load: the benches that instantiate it run on its extracted layout, and the benches that compose the blocks (op, offset, loop, mc, power) add iso_wire_load beside them.

Forward gain
------------

The first pair's gain is 2 RL over Rs plus 2/gm, and the output stage's is Rf over Rs plus 2/gm. Both would still follow gm times R, which rises at ss_cold (resistors high, gm high when cold) and falls at ff_hot. Every PMOS tail and the OTA's tail are therefore Widlar copies of their references: a wider device with a resistor in its source, whose current is about n UT ln(K) over R. That current rises with temperature and falls with the resistor corner, so gm stays within a few percent over the corners and the gains become ratios of resistors. The tails run near weak inversion, so they need about 0.1 V across the device, and the source resistors take another 0.1 V.

With the 29.4 kOhm Rf the gain from ref to out at 10 Hz (A_fwd) is 7.2 at tt, 6.5 at ff_hot and 7.8 at ss_cold (gains bench, recorded by make corners). In the pulse band the MIM across each Rs gives each stage its whole gm, and the peak AC gain from the input pin is 14.9 dB (ff_hot) to 20.0 dB (ss_cold) extracted. The typ pulse peaks at 113.9 mV at tt and between 86.0 mV (ff_hot) and 149.3 mV (ss_cold) over the corners and the CSA baseline range, inside the window of the peak_window row by 4.0% and 2.7% (make corners, doc/failures/forward_gain_spread.md).

The first pair is 0.22 um long, because at 0.18 um its output resistance at ff_hot (34 kOhm) lay across the 19.3 kOhm loads and widened the spread. Its Rs is light (2.94 kOhm), because its thermal noise adds to the pair's own and the step in gain at the bypass leaves an undershoot after each pulse, which a large step turns into an overshoot of the restorer (doc/failures/overload_undershoot.md). The peak then follows ibp at 0.66 to 0.74 of its relative change (typ runs at 9.7 and 10.3 uA, design review R3-2). A larger Rd (46.2 kOhm) with a smaller Cd (0.143 pF) passes 70% of the CSA step to dif.

Each tail takes its gate from its own RC filter off ibp, a resistor (50 kOhm in the first pair, 114 kOhm in the output stage) and a PMOS capacitor to vdd. ibp itself lags supply ripple, so the output stage's filter is made long enough that its tails' gates follow vdd through the capacitor, which is what keeps the supply rejection above 20 dB on the extracted layout (doc/failures/supply_rejection.md). On the shared line the output stage's tails coupled the signal back into the first pair's tails, which put about 0.4 pF on pdif (doc/failures/shared_tail_bias.md).

Supply filter
-------------

The vdd of a pixel tile bounces with the logic beside the shaper. The first pair's tails followed it while its two gates saw unequal impedances, so the bounce became a differential input, 4.4 to 10.4 mV at out extracted (design review G1). The whole block therefore runs from vddq behind iso_supply, two 300 Ohm res_high_po segments in parallel, with 1.7 pF of MIM in the array's ring and the block's wells as its decoupling. The bias references sit on vddq with every tail that copies them, so the filter's drop moves no copy ratio (design review P3). At tt the drop is 21 mV, 150 Ohm times the 137 uA that the power bench draws (make corners). It comes out of the headroom at ss, 1.62 V, 0 C, where the first pair's tails keep 104 mV (op bench, make corners).

In the aggressor bench the disturbance is 0.31 to 0.95 mV (ff_cold) extracted, against the 2 mV of the digital_coupling row, and the supply rejection at 1 MHz is 28.2 to 35.5 dB (make corners). The datasheet's supply rejection curve runs to 1 GHz.

Restorer loop
-------------

The loop gain at DC is a_blr A_fwd. a_blr, the gain from out back to ref, is 16.2 at tt, 13.1 at ff_hot and 16.8 at ss_cold (gains bench, recorded by make corners). Over the corners the OTA gives 25.0 to 26.7 of it, the slew stage 0.84 to 0.96, the follower 0.94 to 0.96 and the level shifter 0.63 to 0.73. The crossover is 1.0 MHz at tt, and the worst phase margin over codes is 82.8 degrees at ss_hot, with 28.2 dB of gain margin at ss_cold (make corners, schematic with wire loads). The loop bench breaks the loop at the pair's ref gate and silences the CSA source's ac, so the return ratio sees the test signal alone.

The level shifter's sink is a resistor, so no bias line carries out back into ref. ref also carries 1 pF of MIM to vss, which filters the shifter's noise only above the pole it makes with the shifter's output conductance. The follower is 4/2. At 16/2 its VGS left ref and vcm high enough that the first pair's tails had 89 mV across them at ss_cold, and the narrower device lowers both by 80 to 95 mV over the corners (schematic operating point, 2026-12-23). The restorer's share of the output noise, this follower's included, is 0.98 mV at ss_hot (noise bench, make corners).

Replica and vcm
---------------

vcm is the return of Rd, so it must be an AC ground. Its follower node (lpf_copy) holds 1.0 pF of MIM with its own init switch and drain switch, like lpf. The level shifter's copy is a flipped voltage follower: the follower carries exactly its source's 5.4 to 5.7 uA, and a shunt device takes the current that Rd returns during a pulse. It drives the 2.1 pF MIM on vcm through 4.9 kOhm, which filters its noise above about 15 MHz and clears the returned charge within about 10 ns. With a plain follower, vcm rose by a few millivolts on every pulse and decayed in 40 ns, and the residual reached 16% (doc/failures/vcm_pulse_charge.md).

The replica's source is fixed near 5.5 uA while the main shifter's current is ref over its resistor, 2.9 to 5.7 uA over the corners and 2.9 to 7.3 uA over the crossings (gains bench, make corners and make crossings). The loop absorbs the difference in VGS, which moves the slew stage's current between 0.75 and 1.10 uA over the corners and up to 1.32 uA at the crossing ss_cold_rc_low (op bench). At that crossing, ss, 1.62 V, 0 C with low passives, the difference is largest, and the offset there is 0.49999 mV against the 0.5 mV limit, with no margin left (design review E1 and R3-1, doc/failures/replica_follower_current.md).

After init releases, lpf lands below its settled level and climbs at about 1.5 mV/us until the loop takes over, so start-up is set by that slope rather than by the crossover (design review E4). It stays well inside the limit: 24 to 94 us over the corners in make corners, where the powerup bench runs iso_cfg's gate netlist.

Departures from the plan
------------------------

* The first pair and the output stage have a tail for each side with Rs between the sources, and each pair device sits in its own well at its source.
* Every PMOS tail and the OTA tail are Widlar copies of their references, and the forward tails have filtered gates.
* The output stage's gain is set by a 29.4 kOhm resistor from out to the mirror diode. The mirror is sized so that its diode sits near 0.9 V, the level of out.
* The OTA runs at 16.8 uA instead of 4 uA, and a 520 kOhm resistor from its output back to the mirror diode sets its gain to gm R / 2.
* The slew stage's diode load has 80 kOhm in series, so the restorer can lift ref about 75 mV above vcm.
* There is no separate C_SR capacitor. The node's own capacitance sets the slew pole.
* The follower is 4/0.18. A short follower keeps lpf 0.18 V inside its 0.15 V window below vdd at ss_cold, and a small gate keeps sr from coupling into lpf (doc/failures/follower_gate_coupling.md).
* The level shifter has a resistor sink, and its copy in the replica is a flipped voltage follower.
* All MIM units are one cell, iso_mim_array, so that the layout can draw them as one array.
* Narrow PMOS copies of the 10/1 reference are lengthened to undo their lower threshold (doc/failures/narrow_mirror_current.md).

Configuration register
----------------------

iso_cfg (rtl/iso_cfg.sv) holds the bank code of one pixel. A 3-bit shift register with sin and sout daisy-chains the pixels, and load copies it to the code outputs. The asynchronous active-low reset sets both to code 4 and raises init. init falls on the 200th clock edge after the reset's release, and a load of a code that differs from the held one raises it again for 200 edges. 200 cycles of 20 ns are about 5.4 times the slowest recharge of lpf into the code 7 bank through the init switch, 746 ns from 0 V to within 10 mV of vddq at ss_cold on the extracted layout (recharge bench in make crossings, 2026-12-23), so the clock can stop on the edge that drops init.

`make flow` runs the stock ORFS sky130hd flow on it with the slow and fast Liberty corners and writes its routed gate netlist as a SPICE subcircuit on the kit's cells with OpenROAD's write_cdl. The subcircuit keeps the port order that write_cdl gives it (clk, code, init, load, rst_n, shift, sin, sout, then VSS and VDD), and flow/run.sh stops if that order changes, because the benches' instance lines follow it. The powerup bench runs that netlist on transistors beside the extracted shaper: reset during the supply ramp, release at 12 us, then code 7 shifted in and loaded at 150 us. The clock runs only in those two bursts. ngspice resolves the flip-flops' internal nodes only with a truncation error tolerance of 2 or less, so the bench sets it and checks that init falls on the right edges (doc/failures/register_time_step.md).

Behavioural model
-----------------

model/iso_baseline.va is continuous-time Verilog-A for OpenVAF. The differentiator, the forward path, the OTA as a tanh-limited transconductor, the slew stage's two limits, the follower's pole into the bank and the level shift are written as their equations. The forward path is its DC gain times one zero-pole pair for each stage's bypassed Rs, then a double pole for the stages' further poles and the output pole:

.. math::

   \frac{v_{fwd}}{v_{dif} - v_{ref}} = A_0 \, \frac{1 + s/\omega_{z1}}{1 + s/\omega_{p1}} \, \frac{1 + s/\omega_{z2}}{1 + s/\omega_{p2}} \, \frac{1}{(1 + s/\omega_f)^2}

The model bench fits each stage's pair on iso_forward alone (schematic, at the levels in place), and the DC gain and the double pole on the extracted shaper with ota and vcm held. The restorer's parameters come from the schematic blocks at the extracted operating point. The OTA's added out-to-ota capacitance in triode is read as the gate-drain capacitance of its out-side device, with ota driven, because it is the charge that ota's swing moves onto out that takes a share off the pulse. Every fit runs at each corner, then the model's typ pulse is compared with the extracted shaper's. vcm is held at its level in the model, so the replica's dynamics are left out. The rate bench refits the model at its corner and sends 1,000 seeded Poisson arrivals through it.

Layout
------

One script, layout/iso_layout.py, draws every leaf and the assembled iso_baseline with klayout.db and writes build/gds (`make layout`). It holds one drawing function for each device type (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1, taps and guard rings, via stacks) and one function for each leaf, which places the leaf's devices and joins them with straight segments. Device sizes are read from the leaf's own subcircuit in cells/, so a size changed there moves the drawing with it.

* The leaves stand in one row on a vss rail with their pins on their top edges; a channel of met1 tracks above the row and met2 drops join them. The MIM array lies over the whole row on met3 and met4, its side pins climbing met2 gutters beside it.
* The first pair and the output stage's pair are drawn as two split rows that cross, each device in its own well; the first pair's source and load resistors stand side by side. The BLR OTA's pair and mirror are interdigitated rows (A B B A) with dummies at both ends.
* Every MIM unit (Cd, the bank, the replica's hold capacitors and ref's filter) is the same 8.3 um square in one array of 72 units, and the ring around it holds the 34 bypass and decoupling units instead of dummies. The bank's bottom-plate switches stand at its lower edge, and every net but in, dif, the codes and vss has its pin on the array's top edge. The 24 segments of Rpz form one serpentine.
* Each analog group has a guard ring, drawn but not credited, since extraction gives capacitance only. Every port of iso_baseline is labelled on metal in the top cell.

The block is 97.6 um by 108.5 um, 10,595 um2 against the plan's 100 um by 110 um (signoff run of signoff/iso_layout.toml on 2026-12-23, which also passed Magic and KLayout DRC, netgen LVS and extraction on all eleven cells). doc/layout.png is drawn from the GDS by tools/layout_png.py (`make layout_png`).

The extracted shaper is slower than the bare schematic: the FWHM at ss_hot goes from 9.2 to 11.8 ns and the peak at tt from 162 to 114 mV (`signoff sim signoff/iso_baseline.toml typ --schematic` and make corners, 2026-12-23, doc/failures/extracted_bandwidth.md). The benches that compose the blocks carry wire-load estimates taken from the extraction of the block before the supply filter. Supply rejection once fell to 18.9 dB at ss_cold through the output stage's filtered tail gates, until that filter's resistor was raised to 114 kOhm (doc/failures/supply_rejection.md). With the supply filter it is 28.2 to 35.5 dB extracted (make corners).
