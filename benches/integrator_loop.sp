* integrator loop gain, loaded by the comparator

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* bias currents of about 2 uA from vdd, standing in for the core's sources
XRbias_int vdd ibias_int 0 rppd w=0.5u l=2480u
XRbias_cmp vdd ibias_cmp 0 rppd w=0.5u l=2480u

* integrator enabled, out of reset
Xint vdd 0 ibias_int sum vint vcm 0 vdd vdd 0 integrator

* steering outputs on sum: 1 uA of I_P from a high-impedance source
Isteer vdd sum dc 1u
Csteer sum 0 0.5p

* comparator and the kit cell that it drives
Xcmp vdd vdd_logic 0 ibias_cmp vint vcm cmp vdd 0 comparator
Xsync sync cmp vdd_logic 0 sg13g2_buf_1
Cwire_vint vint 0 50f
Cwire_vcm vcm 0 50f
Cwire_cmp cmp 0 10f
Cwire_sync sync 0 5f

* DC path for the operating point only
* It holds sum at vint and is part of the passive network below, so it leaves the loop gain alone.
Ldc vint sum 1e6

* test currents into sum and vint
Itest_sum 0 sum dc 0 ac 0
Itest_vint 0 vint dc 0 ac 0

.control
set num_threads=1
save sum vint

* The OTA input is sum itself, inside the cell, so the loop cannot be cut from outside.
* We measure the two-port impedance at sum and vint with two current tests and take the
* return ratio of its non-reciprocal part, T = (z12 - z21) z12 / (z11 z22 - z12^2).
alter @itest_sum[acmag]=1
ac dec 40 100 1g
alter @itest_sum[acmag]=0
alter @itest_vint[acmag]=1
ac dec 40 100 1g

let z11 = ac1.v(sum)
let z21 = ac1.v(vint)
let z12 = ac2.v(sum)
let z22 = ac2.v(vint)
let loop = (z12 - z21) * z12 / (z11 * z22 - z12 * z12)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase at=unity_hz
let margin = 180 + phase_deg
let margin = margin - 360 * floor((margin + 180) / 360)
echo "phase_margin_deg = $&margin"
.endc

.end
