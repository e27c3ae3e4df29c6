Gimslope convert bench: whole converter, one 128-cycle pass at pointer 0

.include cells/gimslope_analog.spice
.include benches/sequencer.spice
.include benches/gimslope_converter.spice
.include benches/converter_sources.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save valid int_en ref_en xconverter.xanalog.vint xconverter.xanalog.sum vsupply#branch
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* run to the first valid strobe and 150 ns beyond it
stop when v(valid) > 0.6
tran 5n 100u
let strobe_end = time[length(time) - 1] + 150n
delete all
stop when time > strobe_end
resume

let vcap = v(xconverter.xanalog.vint) - v(xconverter.xanalog.sum)
let idd = -vsupply#branch
wrdata convert.dat vcap int_en ref_en valid idd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
.endc
.end
