* Converter supplies, clock and control pins for the converter benches

* Each deck places its own vdd source (vsupply), rising in 1 us from zero, so
* the run starts from a real power-up and not from an operating point of a
* half-biased circuit. The logic supply rises with it.
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})

* 10 MHz clock with 1 ns edges through its wiring resistance
vclock clock_source 0 pulse(0 {vdd_logic} 50n 1n 1n 49n 100n)
rclock clock_source clk_pad 200

* reset release, then enable
vreset reset_source 0 pwl(0 0 1.5u 0 1.501u {vdd_logic})
rreset reset_source rst_n_pad 1k
venable enable_source 0 pwl(0 0 1.6u 0 1.601u {vdd_logic})
renable enable_source enable_pad 1k
rmode long_mode_pad 0 1k

xconverter vdd vdd_logic 0 clk_pad rst_n_pad enable_pad long_mode_pad
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ valid ready error int_en ref_en gimslope_converter
