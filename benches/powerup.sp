iso_baseline powerup: supply ramp under the configuration register's reset, then a load of code 7
.param csa_base=0.9

* SUPPLY AND BIASES RAMP TOGETHER
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
iibp ibp 0 pwl(0 0 10u 10u)
ribp ibp 0 20meg
iibn vdd ibn pwl(0 0 10u 1u)
ribn vdd ibn 200meg
iibl ibl 0 pwl(0 0 10u 10n)
ribl ibl 0 20g
vvref vref 0 pwl(0 0 10u {vref})
vcsa csa 0 pwl(0 0 10u {csa_base})
rcsa csa in 20k
cload out 0 100f

* REGISTER PINS
* The clock runs in two bursts, as in a pixel tile: after the reset's release
* until init falls, and while code 7 is shifted in, loaded and held by init.
* Inputs change 10 ns before each rising clock edge, through 1 kOhm.
vclk_reset clk_mid 0 pulse(0 {vdd} 12.01u 200p 200p 9.8n 20n 220)
vclk_load clk_drive clk_mid pulse(0 {vdd} 150.01u 200p 200p 9.8n 20n 230)
vrst rst_drive 0 pwl(0 0 12u 0 12.0002u {vdd})
vsin sin_drive 0 pwl(0 0 150u 0 150.0002u {vdd} 150.06u {vdd} 150.0602u 0)
vshift shift_drive 0 pwl(0 0 150u 0 150.0002u {vdd} 150.06u {vdd} 150.0602u 0)
vload load_drive 0 pwl(0 0 150.06u 0 150.0602u {vdd} 150.08u {vdd} 150.0802u 0)
rclk clk_drive clk 1k
rrst rst_drive rst_n 1k
rsin sin_drive sin 1k
rshift shift_drive shift 1k
rload load_drive load 1k

xcfg clk code0 code1 code2 init load rst_n shift sin sout 0 vdd iso_cfg
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The register's latches are resolved only with a tighter truncation error
* tolerance than the default of 7, which left its hold counter wrong after a
* few edges whatever the largest step, and 3 still did at ff_hot (doc/failures/register_time_step.md).
option klu
option trtol=2
save out init code0 code1 code2
tran 10n 300u 0 100n

* REGISTER GUARD
* The settling figures mean nothing unless reset gave code 4, init fell on the
* 200th clock edge after the release, and the load gave code 7 with init high
* again until the 200th edge after it.
meas tran code0_reset find v(code0) at=140u
meas tran code1_reset find v(code1) at=140u
meas tran code2_reset find v(code2) at=140u
meas tran code0_loaded find v(code0) at=290u
meas tran code1_loaded find v(code1) at=290u
meas tran code2_loaded find v(code2) at=290u
meas tran init_high find v(init) at=11u
meas tran init_release when v(init)=0.8 fall=1
meas tran init_code_release when v(init)=0.8 fall=2
let reset_ok = (code0_reset lt 0.8) and (code1_reset lt 0.8) and (code2_reset gt 0.8) and (init_high gt 0.8)
let load_ok = (code0_loaded gt 0.8) and (code1_loaded gt 0.8) and (code2_loaded gt 0.8)
let hold_ok = abs(init_release - 15.99u) lt 5n and abs(init_code_release - 154.07u) lt 5n
if reset_ok = 0 or load_ok = 0 or hold_ok = 0
  echo "powerup: the register did not give code 4 after reset and code 7 after the load, each with its hold; no file"
  quit
end
wrdata powerup.dat v(out)
.endc
.end
