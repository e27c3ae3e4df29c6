Gimslope sequencer smoke test in d_cosim

* Run by hand with the kit's .spiceinit in the working directory, beside a link
* named $root to the project (ngspice lowercases the image path of d_cosim).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../benches/sequencer.spice

.param vdd_logic=1.2
.param period=100n
.param iref=100n
.param mu={81/128}
.param vth=1.0

vlogic vdd_logic 0 {vdd_logic}

* Clock and control pins
vclk clk_src 0 pulse(0 {vdd_logic} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_src clk_in 1k
xclk clk clk_in vdd_logic 0 sg13g2_buf_1
vrst rst_n 0 pwl(0 0 500n 0 501n {vdd_logic})
ven enable 0 pwl(0 0 1000n 0 1001n {vdd_logic})
vlong long_mode 0 0

xseq clk rst_n enable long_mode cmp bias_en int_en ref_en int_reset
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ valid ready error vdd_logic 0 sequencer

* Integrator stand-in
* One cycle of I_R moves vint by 10 mV, and 128 mu is exactly 81. Only clk and
* cmp pass through kit buffers because every PSP device costs time at every step.
cint vint 0 1p
vth threshold 0 {vth}
rleak vint threshold 1T
bcharge 0 vint i={iref*v(ref_en)/vdd_logic - mu*iref*v(int_en)/vdd_logic}
bclamp vint 0 i={1m*(v(vint)-vth)*v(int_reset)/vdd_logic}
bcmp cmp_raw 0 v={vdd_logic*(0.5+0.5*tanh((v(vint)-vth)/1m))}
xbcmp cmp cmp_raw vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
save vdd_logic clk int_en ref_en int_reset bias_en valid ready error vint cmp
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
tran 1n 76u 0 10n

* A failed meas keeps the old value, so every result starts out of range
let logic_supply = -1
let reset_held = -1
let bias_held = -1
let t_settle_start = -1
let t_settle_end = -1
let t_arm_end = -1
let t_zero_start = -1
let t_zero_end = -1
let t_int_start = -1
let t_int_end = -1
let t_deint_start = -1
let t_deint_end = -1
let t_int2_start = -1
let t_valid1 = -1
let t_valid2 = -1
let ready_end = -1
let error_end = -1
let bad_reads = 0

meas tran logic_supply find v(vdd_logic) at=1u
let half = logic_supply / 2
meas tran reset_held find v(int_reset) at=400n
meas tran bias_held find v(bias_en) at=400n
meas tran t_settle_start when v(bias_en)=half rise=1
meas tran t_settle_end when v(int_reset)=half fall=1
meas tran t_arm_end when v(int_en)=half fall=1
meas tran t_zero_start when v(ref_en)=half rise=1
meas tran t_zero_end when v(ref_en)=half fall=1
meas tran t_int_start when v(int_en)=half rise=2
meas tran t_int_end when v(int_en)=half fall=2
meas tran t_deint_start when v(ref_en)=half rise=2
meas tran t_deint_end when v(ref_en)=half fall=2
meas tran t_int2_start when v(int_en)=half rise=3
meas tran t_valid1 when v(valid)=half rise=1
meas tran t_valid2 when v(valid)=half rise=2

let settle_cycles = (t_settle_end - t_settle_start) / 100n
let arm_cycles = (t_arm_end - t_settle_end) / 100n
let zero_cycles = (t_zero_end - t_zero_start) / 100n
let integrate_cycles = (t_int_end - t_int_start) / 100n
let deintegrate_cycles = (t_deint_end - t_deint_start) / 100n
let rotate_cycles = (t_int2_start - t_deint_end) / 100n
print settle_cycles arm_cycles zero_cycles integrate_cycles deintegrate_cycles rotate_cycles

* Code and pointer, 50 ns after each valid
let first_code = 0
let second_code = 0
let first_dem = 0
let second_dem = 0
let k = 0
while k < 13
  let bit_a = -1
  let bit_b = -1
  meas tran bit_a find v(code$&k) at=$&t_valid1+50n
  meas tran bit_b find v(code$&k) at=$&t_valid2+50n
  let bad_reads = bad_reads + (bit_a lt 0) + (bit_b lt 0)
  let first_code = first_code + (bit_a gt half) * 2^k
  let second_code = second_code + (bit_b gt half) * 2^k
  let k = k + 1
end
let k = 0
while k < 9
  let bit_a = -1
  let bit_b = -1
  meas tran bit_a find v(dem$&k) at=$&t_valid1+50n
  meas tran bit_b find v(dem$&k) at=$&t_valid2+50n
  let bad_reads = bad_reads + (bit_a lt 0) + (bit_b lt 0)
  let first_dem = first_dem + (bit_a gt half) * 2^k
  let second_dem = second_dem + (bit_b gt half) * 2^k
  let k = k + 1
end
meas tran ready_end find v(ready) at=75.5u
meas tran error_end find v(error) at=75.5u
print first_code second_code first_dem second_dem ready_end error_end

* Expected codes and phase lengths
let failures = bad_reads + (logic_supply lt 0) + (first_code ne 81) + (second_code ne 81) + (first_dem ne 2) + (second_dem ne 4)
let failures = failures + (mag(settle_cycles - 256) gt 0.1) + (mag(arm_cycles - 16) gt 0.1)
let failures = failures + (mag(zero_cycles - 13) gt 0.1) + (mag(integrate_cycles - 128) gt 0.1)
let failures = failures + (mag(deintegrate_cycles - 81) gt 0.1) + (mag(rotate_cycles - 32) gt 0.1)
let failures = failures + (ready_end lt half) + (error_end gt half) + (reset_held lt half) + (bias_held gt half)
print failures
.endc

.end
