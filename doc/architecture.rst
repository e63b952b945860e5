Design note
===========

iso-baseline shapes the output of a charge-sensitive amplifier into a unipolar pulse of about 17 ns FWHM and holds its baseline at Vref with a slew-limited baseline restorer. The forward path is a CR differentiator with pole-zero cancellation, a PMOS pair with resistor loads and a PMOS-input stage with an NMOS mirror. The restorer compares out with Vref in an NMOS five-transistor OTA, drives a current-limited PMOS common-source stage, stores the result on a 10 nA follower into a 3-bit MIM bank, and shifts it down into the first pair's reference input.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - content
   * - iso_differentiator
     - Cd 200 fF, Rpz 1.45 MOhm, Rd 20 kOhm to vcm
   * - iso_input_pair
     - PMOS pair 24/0.18, split tails of 24 uA each, Rs between the tails, 18.4 kOhm loads
   * - iso_output_stage
     - PMOS pair 20/0.15, 50 uA tail, NMOS mirror
   * - iso_blr_ota
     - NMOS pair 12/0.5, 16 uA tail, PMOS mirror, 300 kOhm gain resistor
   * - iso_slew_stage
     - 2 uA limiter, PMOS common source at 1 uA, diode load with 80 kOhm in series
   * - iso_lowpass
     - 10 nA PMOS follower, drain switch, init switch, 3.0 pF plus code times 0.43 pF
   * - iso_level_shift
     - NMOS follower at 5 uA
   * - iso_replica
     - copies of the slew load at 1 uA, the follower and three level shifters, makes vcm
   * - iso_bias
     - diode references for ibp, ibn and ibl
   * - iso_wire_load
     - estimated wire capacitance, 5 to 20 fF a net

The parents are iso_forward, iso_restorer and iso_baseline. iso_forward and iso_restorer carry their inner nets (pdif, pref, vcm, ota, sr, lpf) as ports, so that iso_wire_load can load them and the benches can probe them.

Loop
----

The restorer's gain from out back to ref is about 14 at tt (OTA 19, slew stage 0.92, follower 0.99, level shifter 0.82). With the forward gain of 13.6 the loop gain at DC is 46 dB at tt and 51 dB at ss_cold. The crossover is 2.5 MHz at code 0 and tt, and the worst phase margin over codes is 54 degrees at ss_cold (run of `signoff run signoff/iso_baseline.toml`, schematic).

Departures from the plan
------------------------

* The first pair has a tail for each side with Rs between the sources, so its gain follows RL over Rs. The pair's well sits at the midpoint of Rs, which removes the body effect from the tail's headroom at ss_cold.
* The output stage's pair has its bulk at vdd.
* The OTA runs at 16 uA instead of 4 uA, and a 300 kOhm resistor from its output back to the mirror diode sets its gain to gm R / 2. This holds a_blr within 11 to 17 over corners and puts the OTA pole near 15 MHz.
* The slew stage's diode load has 80 kOhm in series. A weak-inversion diode alone moves only 25 mV between 1 uA and the 2 uA limit, which left the restorer too little range above vcm. With the resistor ref reaches 75 mV above vcm with out within 10 mV of Vref.
* There is no separate C_SR capacitor. The node's own capacitance sets the slew pole, and a 20 fF MIM there cost 4 degrees of margin at ss_cold.
* The follower is 4/0.35, not L 0.5, because a large gate on a follower whose well is tied to lpf couples sr straight into lpf (doc/failures/follower_gate_coupling.md). lpf sits 11 mV inside the 0.15 V window below VDD at ss_cold.
* An NMOS switch in the follower's drain opens while init is high, so the init switch does not fight the follower. The replica's follower carries the same switch, always on.
* The level shifter is a long 1/2 device, which puts ref near 0.37 V at tt. The replica uses three copies in parallel to lower the impedance that Rd returns to.
* Narrow PMOS copies of the 10/1 reference are lengthened to undo their lower threshold (doc/failures/narrow_mirror_current.md).
