Gimslope switching bench: the integrator's steps at each switch event and the comparator's trip level, for the model
* run: by scripts/agreement_bench.tcl (switching::run) at the corner's temperature

.include cells/gimslope_analog.spice

* supplies from zero, as in the converter benches
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})

* The sequencer's phases at fixed times, 1 ns edges from the logic supply:
* SETTLE from 1.6 us, ARM at 27.2 us (reset released, I_P in), ZERO at
* 28.8 us (I_R in, the comparator trips within it), INTEGRATE at 31.8 us,
* DEINTEGRATE at 34.8 us, ROTATE at 37.8 us (both currents dumped, pointer
* to unit 1) and INTEGRATE again at 41 us.
.param edge=1n
vbias bias_en 0 pwl(0 0 1.6u 0 {1.6u+edge} {vdd_logic})
vreset int_reset 0 pwl(0 0 1u {vdd_logic} 27.2u {vdd_logic} {27.2u+edge} 0)
vint int_en 0 pwl(0 0 27.2u 0 {27.2u+edge} {vdd_logic} 28.8u {vdd_logic} {28.8u+edge} 0
+ 31.8u 0 {31.8u+edge} {vdd_logic} 34.8u {vdd_logic} {34.8u+edge} 0 41u 0 {41u+edge} {vdd_logic})
vref ref_en 0 pwl(0 0 28.8u 0 {28.8u+edge} {vdd_logic} 31.8u {vdd_logic} {31.8u+edge} 0
+ 34.8u 0 {34.8u+edge} {vdd_logic} 37.8u {vdd_logic} {37.8u+edge} 0)
vdem0 dem0 0 pwl(0 0 1u {vdd_logic} 37.8u {vdd_logic} {37.8u+edge} 0)
vdem1 dem1 0 pwl(0 0 37.8u 0 {37.8u+edge} {vdd_logic})
vdem2 dem2 0 0
vdem3 dem3 0 0
vdem4 dem4 0 0
vdem5 dem5 0 0
vdem6 dem6 0 0
vdem7 dem7 0 0
vdem8 dem8 0 0

* the converter, without its logic: the comparator drives a kit cell input
xanalog vdd vdd_logic 0 bias_en int_en ref_en int_reset
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 cmp gimslope_analog
xload cmp_load cmp vdd_logic 0 sg13g2_buf_1

* the convert bench's shunts and tolerances
.options rshunt=1e12 abstol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save cmp xanalog.vint xanalog.sum
tran 5n 44u 0 5n uic
rusage all
let vcap = v(xanalog.vint) - v(xanalog.sum)
let cmp_v = v(cmp)
wrdata switching.dat vcap cmp_v
echo switching run finished
.endc
.end
