Gimslope level shifter: delays both ways, driven by a kit buffer into the switch load
* run: signoff sim signoff/gimslope.toml level_up --corner slow --at vdd=3.6,temp=-40
.include cells/level_up.spice

* supplies
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* logic-level input with 1 ns edges through its pin resistance into a kit buffer
vin in_src 0 pulse(0 {vdd_logic} 20n 1n 1n 100n 400n)
rin in_src in_pad 1k
xbuf in in_pad vdd_logic 0 sg13g2_buf_1

* shifter under test
xshift vdd vdd_logic 0 in out out_b level_up

* switch gates and wiring on each output
cload out 0 0.2p
cload_b out_b 0 0.2p

.control
set num_threads=1
save in out out_b vdd vdd_logic
tran 10p 240n

* input edges at half the logic supply, outputs at half of vdd
meas tran vdd_v find v(vdd) at=10n
meas tran logic_v find v(vdd_logic) at=10n
let in_half = logic_v/2
let out_half = vdd_v/2
meas tran in_up when v(in)=$&in_half rise=1
meas tran in_down when v(in)=$&in_half fall=1
meas tran out_up when v(out)=$&out_half rise=1
meas tran out_down when v(out)=$&out_half fall=1
meas tran out_b_down when v(out_b)=$&out_half fall=1
meas tran out_b_up when v(out_b)=$&out_half rise=1

* out follows in, out_b is its complement
let rise_delay_ns = (out_up - in_up)*1e9
let fall_delay_ns = (out_down - in_down)*1e9
let out_b_fall_delay_ns = (out_b_down - in_up)*1e9
let out_b_rise_delay_ns = (out_b_up - in_down)*1e9
print rise_delay_ns fall_delay_ns out_b_fall_delay_ns out_b_rise_delay_ns

* levels at the end of each half period, as distance from the rail
meas tran out_high find v(out) at=118n
meas tran out_b_low find v(out_b) at=118n
meas tran out_low find v(out) at=238n
meas tran out_b_high find v(out_b) at=238n
let out_high_mv = (vdd_v - out_high)*1000
let out_low_mv = out_low*1000
let out_b_high_mv = (vdd_v - out_b_high)*1000
let out_b_low_mv = out_b_low*1000
print out_high_mv out_low_mv out_b_high_mv out_b_low_mv
.endc
.end
