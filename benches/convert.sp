Gimslope convert bench: whole converter, one 128-cycle pass at pointer 0
* run: make bench B=convert C=typical

.include cells/gimslope_analog.spice
.include benches/sequencer.spice
.include benches/gimslope_converter.spice
.include benches/converter_sources.spice

vsupply vdd 0 pwl(0 0 1u {vdd})

* Gear stalled in the npn13G2 models at the enable edge with trtol 7, and
* trap did not. The 1 TOhm shunts stand for junction leakage and hold nodes
* of switched-off branches. abstol 1 nA, about 1e-3 of the core's branch
* currents: with the default 1 pA, and with 0.1 nA, some of these runs
* stalled at steps of 6e-21 s in the npn13G2 convergence test (design notes).
.options method=trap rshunt=1e12 reltol=5e-4 abstol=1e-9

* The level shifters flip while vdd ramps through 0.3 to 1 us, and 5 ns
* steps across the ramp stalled there. This source of zero amplitude only
* places a breakpoint every 5 ns over that stretch.
vguard step_guard 0 pulse(0 0 0.3u 5n 5n 5n 20n 35)

.control
set num_threads=1
* XSPICE parts make ngspice cut trtol to 1, which took 21 CPU minutes for one
* pass. The bridges' output edges are breakpoints and every event follows a
* clock edge, so the normal trtol of 7 is kept. Steps of 4, 5 and 7 ns gave
* fractional codes 0.03 LSB apart, and 10 ns stalled (design notes).
set xtrtol=7
set wr_singlescale
set wr_vecnames
save valid int_en ref_en xconverter.xanalog.vint xconverter.xanalog.sum vsupply#branch
+ xconverter.xanalog.e_q2 xconverter.xanalog.vcm xconverter.xanalog.ibias_int
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* Run to the first valid strobe and 60 ns beyond it: the code bits are read
* 50 ns after it. A run that the solver stops ("timestep too small") ends
* here, since a resume after it would start the run again from time zero.
stop when v(valid) > 0.6
tran 5n 100u 0 5n uic
if valid[length(valid) - 1] lt 0.6
  echo converter run stalled
  quit
end
let strobe_end = time[length(time) - 1] + 60n
delete all
stop when time > strobe_end
resume
if time[length(time) - 1] lt strobe_end
  echo converter run stalled
  quit
end

* run counts
rusage all

* R1 sits between e_q2 and vss
let vcap = v(xconverter.xanalog.vint) - v(xconverter.xanalog.sum)
let idd = -vsupply#branch
let r1 = v(xconverter.xanalog.e_q2)
let vcm = v(xconverter.xanalog.vcm)
let ibias = v(xconverter.xanalog.ibias_int)
wrdata convert.dat vcap int_en ref_en valid idd r1 vcm ibias
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
echo converter run finished
.endc
.end
