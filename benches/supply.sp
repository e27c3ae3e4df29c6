Gimslope supply bench: droops, then quiet passes at the corner's supply and at both supply ends
* run: make bench B=supply C=typical

.include cells/gimslope_analog.spice
.include benches/sequencer.spice
.include benches/gimslope_converter.spice
.include benches/converter_sources.spice

* supply: ramp to the corner's own level, a move source for the supply ends
* and the droops
vsupply vdd_ramp 0 pwl(0 0 1u {vdd})
vmove vdd_moved vdd_ramp pwl(0 0 1 0)

* Droops of 100 mV centred on every clock edge, 1.5 ns wide at half depth
* with 0.5 ns edges, as a pulse of 0.5 ns rise, 1 ns low and 0.5 ns fall.
* A smooth waveform places no breakpoints. droop_on switches them, and is
* only ever moved between two droops.
.param droop_depth=0.1 droop_edge={0.5n/2.1972}
vdroop_on droop_on 0 pwl(0 0 20n 0 21n 1)
bdroop vdd vdd_moved v = -{droop_depth}*v(droop_on)*0.5*(
+ tanh((time - 50.5n - 50n*floor((time - 25.5n)/50n) + 0.75n)/{droop_edge})
+ - tanh((time - 50.5n - 50n*floor((time - 25.5n)/50n) - 0.75n)/{droop_edge}))

* the corner's own supply, for the control block
.csparam supply_corner={vdd}

* solver settings and the guard on the supply ramp, the same as the convert
* bench's, which gives their reasons
.options method=trap rshunt=1e12 reltol=5e-4 abstol=1e-9
vguard step_guard 0 pulse(0 0 0.3u 5n 5n 5n 20n 35)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save valid int_en ref_en vdd xconverter.xanalog.vint xconverter.xanalog.sum
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* Passes 1 and 2 have droops from time zero. Pass 3 is quiet at the corner's
* supply. The supply then moves to each supply end that the corner's supply
* is not, inside the INTEGRATE of a pass that no figure reads, so that the
* pass read after it starts from a settled core. With the move inside the
* ROTATE before the pass, the supply shift at fast and 125 C was -0.32 LSB,
* where runs at each supply gave +0.007 LSB (design notes). Five passes at
* slow and fast, seven at typical.
let first_end = 3.0
let second_end = 3.6
let last_pass = 7
if supply_corner lt 3.05
  let first_end = 3.6
  let last_pass = 5
end
if supply_corner gt 3.55
  let last_pass = 5
end
let first_step = first_end - supply_corner
let second_step = second_end - supply_corner

* A run that the solver stops ("timestep too small") ends here, since a
* resume after it would start the run again from time zero.
stop when v(valid) > 0.6
tran 5n 400u 0 5n uic
if valid[length(valid) - 1] lt 0.6
  echo converter run stalled
  quit
end
let pass = 1
while pass lt last_pass
  let strobe = time[length(time) - 1]
  if pass eq 2
    * droops off 10 ns after the second strobe, between two clock edges
    let resume_at = strobe + 10n
    delete all
    stop when time > resume_at
    resume
    if time[length(time) - 1] lt resume_at
      echo converter run stalled
      quit
    end
    alter @vdroop_on[pwl] = [ 0 0 1 0 ]
  end
  if pass eq 3
    let move_start = strobe + 4u
    let move_end = move_start + 5u
    alter @vmove[pwl] = [ 0 0 $&move_start 0 $&move_end $&first_step ]
  end
  if pass eq 5
    let move2_start = strobe + 4u
    let move2_end = move2_start + 5u
    alter @vmove[pwl] = [ 0 0 $&move_start 0 $&move_end $&first_step $&move2_start $&first_step $&move2_end $&second_step ]
  end
  * step 200 ns past the strobe before waiting for the next one, since valid
  * is still high at the strobe
  let resume_at = strobe + 200n
  delete all
  stop when time > resume_at
  resume
  if time[length(time) - 1] lt resume_at
    echo converter run stalled
    quit
  end
  delete all
  stop when v(valid) > 0.6
  resume
  if valid[length(valid) - 1] lt 0.6
    echo converter run stalled
    quit
  end
  let pass = pass + 1
end

* the code bits are read 50 ns after the last strobe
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
wrdata supply.dat vcap int_en ref_en valid vdd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
echo converter run finished
.endc
.end
