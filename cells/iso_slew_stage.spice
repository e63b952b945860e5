.subckt iso_slew_stage ota sr ibp vdd vss

* CURRENT LIMIT
* The limiter sits in triode at the quiescent 1 uA and saturates at 2 uA when
* a pulse drives ota low.
xlimit lim ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, longer than the reference to undo the narrow-width gain

* COMMON SOURCE
xm_cs sr ota lim vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ VSG at 1 uA plus the limiter drop equals the OTA mirror VSG

* LOAD
* The diode alone swings only 25 mV between 1 and 2 uA. The series resistor
* adds 80 mV, so the restorer can still lift ref 50 mV above vcm.
xload sr sr diode vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
xrload1 diode load vss sky130_fd_pr__res_high_po w=0.35 l=39.5 $ 80 kOhm in two segments
xrload2 load vss vss sky130_fd_pr__res_high_po w=0.35 l=39.5

.ends iso_slew_stage
