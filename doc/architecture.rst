Design note
===========

iso-baseline shapes the output of a charge-sensitive amplifier into a unipolar pulse of about 17 ns FWHM on the schematic and 21 ns extracted at tt and holds its baseline at Vref with a slew-limited baseline restorer. The forward path is a CR differentiator with pole-zero cancellation, a degenerated PMOS pair with resistor loads and a degenerated PMOS-input stage with an NMOS mirror and a gain resistor. The restorer compares out with Vref in an NMOS five-transistor OTA, drives a current-limited PMOS common-source stage, stores the result on a 10 nA follower into a 3-bit MIM bank, and shifts it down into the first pair's reference input. A replica of the restorer's levels makes vcm, the return of the differentiator.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - content
   * - iso_differentiator
     - Rpz 2.02 MOhm in 24 segments, Rd 35.8 kOhm to vcm
   * - iso_input_pair
     - PMOS pair 48/0.18 in wells at their sources, Widlar tails 144/1 over 4.25 kOhm, 4.35 kOhm between the sources bypassed by 2 pF of MIM, 19.3 kOhm loads, tail bias filtered by 50 kOhm
   * - iso_output_stage
     - PMOS pair 36/0.22 in wells at their sources, Widlar tails 120/1 over 3.6 kOhm, 11.2 kOhm between the sources bypassed by 1.1 pF of MIM, NMOS mirror 3.6/2, 43.6 kOhm from out to the mirror diode, tail bias filtered by 114 kOhm
   * - iso_blr_ota
     - NMOS pair 12/0.5, Widlar tail of 16.8 uA, PMOS mirror, 520 kOhm gain resistor
   * - iso_slew_stage
     - 2 uA limiter, PMOS common source at 1 uA, diode load with 80 kOhm in series
   * - iso_lowpass
     - 10 nA PMOS follower 4/0.18, drain switch, init switch
   * - iso_level_shift
     - NMOS follower 16/2 and a 74 kOhm sink resistor
   * - iso_replica
     - copies of the slew load, the follower and the level shifter, the last one a flipped voltage follower at 5.5 uA behind 4.9 kOhm, makes vcm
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

With the 39.6 kOhm Rf the gain from ref to out (A_fwd) is 19.6 at tt, 15.5 at ff_hot and 22.4 at ss_cold (gains bench, recorded by make corners), and the schematic's typ pulse peaks at 159 mV at tt. Extracted, it peaks at 121 mV at tt and between 84 mV (ff_hot) and 152 mV (ss_cold) over the corners and the CSA baseline range, inside the 30% window of the peak_window row (doc/failures/forward_gain_spread.md). The first pair's Rs is light (4.35 kOhm against 10.9 kOhm of 2/gm, with 184 uS a device at tt in the operating point of the noise bench on the schematic), because its thermal noise adds to the pair's own, and the peak then follows ibp at about half its relative change. A larger Rd (35.8 kOhm) with a smaller Cd (0.143 pF) keeps the 8 ns differentiator and passes 64% of the CSA step to dif.

Each tail takes its gate from its own RC filter off ibp, a resistor (50 kOhm in the first pair, 114 kOhm in the output stage) and a PMOS capacitor to vdd. ibp itself lags supply ripple, so the output stage's filter is made long enough that its tails' gates follow vdd through the capacitor, which is what keeps the supply rejection above 20 dB on the extracted layout (doc/failures/supply_rejection.md). On the shared line the output stage's tails coupled the signal back into the first pair's tails, which put about 0.4 pF on pdif (doc/failures/shared_tail_bias.md).

Restorer loop
-------------

The loop gain at DC is a_blr A_fwd. a_blr, the gain from out back to ref, is 17.2 at tt, 14.1 at ff_hot and 18.2 at ss_cold (OTA 25.5 to 26.8, slew stage 0.83 to 0.96, follower 0.94 to 0.96, level shifter 0.70 to 0.78; gains bench, recorded by make corners). The crossover is 2.9 MHz at tt, and the worst phase margin over codes is 71 degrees at ss_hot, with 19.4 dB of gain margin at ss_cold (signoff run of signoff/iso_baseline.toml on 2026-12-23, schematic with wire loads). The loop bench breaks the loop at the pair's ref gate and silences the CSA source's ac, so the return ratio sees the test signal alone.

The level shifter's sink is a resistor, so no bias line carries out back into ref. ref also carries 1 pF of MIM to vss. With the shifter's gm and gmb of 130 uS at tt (operating point of the noise bench on the schematic) its pole lies near 20 MHz, where it costs about 8 degrees at the 2.9 MHz crossover (the arctangent of their ratio), and it filters the shifter's noise only from there up. Below that, from the crossover up, the shifter's noise reaches the pair with the whole forward gain, so the follower is a 16/2 device drawn as one tall finger (doc/failures/output_noise.md).

Replica and vcm
---------------

vcm is the return of Rd, so it must be an AC ground. Its follower node (lpf_copy) holds 1.0 pF of MIM with its own init switch and drain switch, like lpf. The level shifter's copy is a flipped voltage follower: the follower carries exactly its source's 5.4 to 5.7 uA, and a shunt device takes the current that Rd returns during a pulse. It drives the 2.1 pF MIM on vcm through 4.9 kOhm, which filters its noise above about 15 MHz and clears the returned charge within about 10 ns. With a plain follower, vcm rose by a few millivolts on every pulse and decayed in 40 ns, and the residual reached 16% (doc/failures/vcm_pulse_charge.md).

The replica's source is fixed near 5.5 uA while the main shifter's current is ref over its resistor, 4.0 to 6.7 uA over the corners and 4.0 to 8.4 uA over the crossings (gains bench, make corners and make crossings). The loop absorbs the difference in VGS, which moves the slew stage's current between 0.90 and 1.13 uA over the corners and up to 1.22 uA at the crossing ss_cold_rc_low (op bench). At the crossing ss, 1.62 V, 0 C with low passives the difference is largest, and the offset there is 0.41 mV against the 0.5 mV limit (design review E1, doc/failures/replica_follower_current.md).

After init releases, lpf lands below its settled level and climbs at about 1.5 mV/us until the loop takes over, so start-up is set by that slope rather than by the crossover (design review E4). It stays well inside the limit: 24 to 107 us over the corners in the signoff run of 2026-12-23, where the powerup bench runs iso_cfg's gate netlist.

Departures from the plan
------------------------

* The first pair and the output stage have a tail for each side with Rs between the sources, and each pair device sits in its own well at its source.
* Every PMOS tail and the OTA tail are Widlar copies of their references, and the forward tails have filtered gates.
* The output stage's gain is set by a 46.7 kOhm resistor from out to the mirror diode. The mirror is sized so that its diode sits near 0.9 V, the level of out.
* The OTA runs at 16.8 uA instead of 4 uA, and a 520 kOhm resistor from its output back to the mirror diode sets its gain to gm R / 2.
* The slew stage's diode load has 80 kOhm in series, so the restorer can lift ref about 75 mV above vcm.
* There is no separate C_SR capacitor. The node's own capacitance sets the slew pole.
* The follower is 4/0.18. A short follower keeps lpf 0.18 V inside its 0.15 V window below vdd at ss_cold, and a small gate keeps sr from coupling into lpf (doc/failures/follower_gate_coupling.md).
* The level shifter has a resistor sink, and its copy in the replica is a flipped voltage follower.
* All MIM units are one cell, iso_mim_array, so that the layout can draw them as one array.
* Narrow PMOS copies of the 10/1 reference are lengthened to undo their lower threshold (doc/failures/narrow_mirror_current.md).

Configuration register
----------------------

iso_cfg (rtl/iso_cfg.sv) holds the bank code of one pixel. A 3-bit shift register with sin and sout daisy-chains the pixels, and load copies it to the code outputs. The asynchronous active-low reset sets both to code 4 and raises init. init falls on the 200th clock edge after the reset's release, and a load of a code that differs from the held one raises it again for 200 edges. 200 cycles of 20 ns are about 5.5 times the slowest recharge of lpf into the code 7 bank through the init switch, 730 ns from 0 V to within 10 mV of VDD at ss_cold on the extracted layout (recharge bench, `signoff sim signoff/iso_baseline.toml recharge --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` on 2026-12-23), so the clock can stop on the edge that drops init.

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

The block is 97.6 um by 106.3 um, 10,377 um2 against the plan's 100 um by 110 um (signoff run of signoff/iso_layout.toml on 2026-12-23, which also passed Magic and KLayout DRC, netgen LVS and extraction on all eleven cells). doc/layout.png is drawn from the GDS by tools/layout_png.py (`make layout_png`).

The layout's wiring capacitance is about three times the schematic's wire-load estimates on the forward nets, and the extracted shaper is slower: the FWHM at ss_hot goes from 18.4 to 23.3 ns and the peak at tt from 159 to 121 mV (doc/failures/extracted_bandwidth.md). Supply rejection fell from 22.1 to 18.9 dB at ss_cold, mostly through the output stage's filtered tail gates, until that filter's resistor was raised to 114 kOhm (now 23.1 to 24.3 dB extracted in the signoff run of 2026-12-23, doc/failures/supply_rejection.md).
