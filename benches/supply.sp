Gimslope supply bench: code under supply droops and between 3.0 V and 3.6 V

.include cells/gimslope_analog.spice
.include benches/sequencer.spice
.include benches/gimslope_converter.spice
.include benches/converter_sources.spice

.csparam corner_supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save valid int_en ref_en xconverter.xanalog.vint xconverter.xanalog.sum vsupply#branch
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* runs: quiet and spiked at the corner's supply, then 3.0 V and 3.6 V.
* A step end that equals the corner's supply reuses the quiet run.
foreach run 1 2 3 4
  set supply_now = $&corner_supply
  set depth_now = 0
  if $run = 1
    set name = quiet
  end
  if $run = 2
    set name = spiked
    set depth_now = 0.1
  end
  if $run = 3
    set name = low
    set supply_now = 3.0
  end
  if $run = 4
    set name = high
    set supply_now = 3.6
  end

  let reuse = ($run > 2) & (abs($supply_now - corner_supply) < 1e-6)
  if reuse
    shell cp supply_quiet.dat supply_$name.dat
  else
    alterparam supply_run = $supply_now
    alterparam spike_depth = $depth_now
    reset
    stop when v(valid) > 0.6
    tran 5n 100u
    let strobe_end = time[length(time) - 1] + 150n
    delete all
    stop when time > strobe_end
    resume
    let vcap = v(xconverter.xanalog.vint) - v(xconverter.xanalog.sum)
    let idd = -vsupply#branch
    wrdata supply_$name.dat vcap int_en ref_en valid idd
    + code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
    delete all
  end
end
.endc
.end
