* Converter supplies, clock and control pins for the converter benches

* Each deck places its own vdd source (vsupply), rising in 1 us from zero, so
* the run starts from a real power-up and not from an operating point of a
* half-biased circuit. The logic supply rises with it.
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})

* 10 MHz clock with 1 ns edges (10 to 90 %) through its wiring resistance,
* rising from 50 ns and falling from 100 ns in linear 1.25 ns ramps. XSPICE's
* square oscillator makes the solver land on both ends of each ramp without
* cutting its step, which a PULSE or PWL corner does; after each of those the
* step restarted from a tenth of the last, and that made up most of a run's
* time points. Every edge is then seen by the input bridge at its ramp's end.
* benches/convert.sp centres its droops and their guard on the ramps' middles
* (50.625 ns and every 50 ns), so they move with this timing.
vclock_control clock_control 0 0
aclock clock_control clock_source clock_square
.model clock_square square(cntl_array=[-1 1] freq_array=[1e7 1e7] out_low=0
+ out_high={vdd_logic} duty_cycle=0.5 rise_time=1.25n fall_time=1.25n)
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
