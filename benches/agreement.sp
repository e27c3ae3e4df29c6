Gimslope agreement bench: the converter's first 128-cycle code on transistors, for the model to match
* run: make bench B=agreement C=typical (scripts/agreement_bench.tcl runs this deck and the model)

.include cells/gimslope_analog.spice
.include benches/sequencer.spice
.include benches/gimslope_converter.spice
.include benches/converter_sources.spice
.include benches/convert_supply.spice

.control
set num_threads=1
* the convert bench's solver settings and power-up, so the first pass is that run's pass 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save valid error int_en ref_en vdd vsupply#branch xconverter.xanalog.vint xconverter.xanalog.sum
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* A phase that reaches its limit raises error, and the run stops there.
stop when v(valid) > 0.6
stop when v(error) > 0.6
tran 5n 500u 0 5n uic
if error[length(error) - 1] gt 0.6
  echo converter raised error
  quit
end
if valid[length(valid) - 1] lt 0.6
  echo converter run stalled
  quit
end

* the code bits are read 50 ns after the strobe
let resume_at = time[length(time) - 1] + 60n
delete all
stop when time > resume_at
resume
if time[length(time) - 1] lt resume_at
  echo converter run stalled
  quit
end

rusage all

let vcap = v(xconverter.xanalog.vint) - v(xconverter.xanalog.sum)
wrdata agreement.dat vcap int_en ref_en valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
echo converter run finished
.endc
.end
