iso_cfg gate netlist on transistors: reset, shift in code 3, load

* SUPPLY AND PINS
* Every input is driven through 1 kOhm with 200 ps edges and moves on the falling clock edge.
vsup vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vrst rst_drive 0 pwl(0 0 25n 0 25.2n {vdd})
vsin sin_drive 0 pwl(0 0 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0)
vshift shift_drive 0 pwl(0 0 40n 0 40.2n {vdd} 100n {vdd} 100.2n 0)
vload load_drive 0 pwl(0 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0)
rclk clk_drive clk 1k
rrst rst_drive rst_n 1k
rsin sin_drive sin 1k
rshift shift_drive shift 1k
rload load_drive load 1k

* REGISTER AND PIN LOADS
* The code pins each drive a bank switch gate and init the lowpass inverter, about 20 and 10 fF with wiring.
xcfg clk code0 code1 code2 init load rst_n shift sin sout 0 vdd iso_cfg
csout sout 0 10f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cinit init 0 10f

.control
set num_threads=1
save vdd init code2 code1 code0 sout
tran 1n 200n

* READINGS
* Code 4 and init are checked in reset, sout before and after three shifts, code 3 after the load at 110 ns.
meas tran supply find v(vdd) at=1n
meas tran init_reset find v(init) at=20n
meas tran code2_reset find v(code2) at=20n
meas tran code1_reset find v(code1) at=20n
meas tran code0_reset find v(code0) at=20n
meas tran sout_reset find v(sout) at=45n
meas tran sout_shifted find v(sout) at=105n
meas tran code2_loaded find v(code2) at=190n
meas tran code1_loaded find v(code1) at=190n
meas tran code0_loaded find v(code0) at=190n
meas tran init_loaded find v(init) at=190n

let half = supply / 2
let code_reset = 4 * (code2_reset gt half) + 2 * (code1_reset gt half) + (code0_reset gt half)
let code_loaded = 4 * (code2_loaded gt half) + 2 * (code1_loaded gt half) + (code0_loaded gt half)
let gates_ok = (init_reset gt half) * (code_reset eq 4) * (sout_reset gt half) * (sout_shifted lt half) * (code_loaded eq 3) * (init_loaded gt half)
print code_reset code_loaded gates_ok
.endc
.end
