* Converter supplies, clock and control pins for the converter benches

* Each deck places its own vdd source (vsupply), rising in 1 us from zero, so
* the run starts from a real power-up and not from an operating point of a
* half-biased circuit. The logic supply rises with it.
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})

* 10 MHz clock with 1 ns edges (10 to 90 %) through its wiring resistance
* A PULSE clock places four breakpoints a period, and after each one the step
* restarts from a tenth of the last, which made up most of a converter run's
* time points. This clock is smooth, rising at 50.5 ns and falling at 100.5 ns
* as the old one did at mid-edge.
bclock clock_source 0 v={vdd_logic}*0.5*(1+tanh(35*sin(2*pi*1e7*(time-50.5n))))
rclock clock_source clk_pad 200

* Without a breakpoint the solver stepped over whole clock edges, and every
* event then fell 0.3 to 4.4 ns after its edge wherever a step ended. This
* source of zero amplitude places one breakpoint 1 ns before each edge's
* middle, where a droop would start, so that every edge starts from a short step.
vedge edge_guard 0 pwl(0 0 49.5n 0 99.5n 0 149.5n 0) r=49.5n

* reset release, then enable
vreset reset_source 0 pwl(0 0 1.5u 0 1.501u {vdd_logic})
rreset reset_source rst_n_pad 1k
venable enable_source 0 pwl(0 0 1.6u 0 1.601u {vdd_logic})
renable enable_source enable_pad 1k
rmode long_mode_pad 0 1k

xconverter vdd vdd_logic 0 clk_pad rst_n_pad enable_pad long_mode_pad
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ valid ready error int_en ref_en gimslope_converter
