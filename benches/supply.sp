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

.options method=trap rshunt=1e12 reltol=5e-4 abstol=1e-9
vguard step_guard 0 pulse(0 0 0.3u 5n 5n 5n 20n 35)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save valid int_en ref_en vdd xconverter.xanalog.vint xconverter.xanalog.sum
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* passes 1 and 2 with droops
stop when v(valid) > 0.6
tran 5n 400u 0 5n uic
let resume_at = time[length(time) - 1] + 200n
delete all
stop when time > resume_at
resume
delete all
stop when v(valid) > 0.6
resume

* droops off 10 ns after the second strobe, between two clock edges
let resume_at = time[length(time) - 1] + 10n
delete all
stop when time > resume_at
resume
alter @vdroop_on[pwl] = [ 0 0 1 0 ]

* pass 3, quiet at the corner's supply
let resume_at = time[length(time) - 1] + 200n
delete all
stop when time > resume_at
resume
delete all
stop when v(valid) > 0.6
resume

* The supply moves inside the INTEGRATE of a pass that no figure reads, so
* the compared pass after it starts from a settled core.
let first_end = 3.0
let second_end = 3.6
if supply_corner lt 3.05
  let first_end = 3.6
end
let first_step = first_end - supply_corner
let move_start = time[length(time) - 1] + 4u
let move_end = move_start + 5u
alter @vmove[pwl] = [ 0 0 $&move_start 0 $&move_end $&first_step ]
let resume_at = time[length(time) - 1] + 200n
delete all
stop when time > resume_at
resume
delete all
stop when v(valid) > 0.6
resume

* pass 5 at the first end
let resume_at = time[length(time) - 1] + 200n
delete all
stop when time > resume_at
resume
delete all
stop when v(valid) > 0.6
resume

* passes 6 and 7 only where the corner's supply is no end
if supply_corner gt 3.05
  if supply_corner lt 3.55
    let second_step = second_end - supply_corner
    let move2_start = time[length(time) - 1] + 4u
    let move2_end = move2_start + 5u
    alter @vmove[pwl] = [ 0 0 $&move_start 0 $&move_end $&first_step $&move2_start $&first_step $&move2_end $&second_step ]
    let resume_at = time[length(time) - 1] + 200n
    delete all
    stop when time > resume_at
    resume
    delete all
    stop when v(valid) > 0.6
    resume
    let resume_at = time[length(time) - 1] + 200n
    delete all
    stop when time > resume_at
    resume
    delete all
    stop when v(valid) > 0.6
    resume
  end
end

* the code bits settle after the strobe
let resume_at = time[length(time) - 1] + 150n
delete all
stop when time > resume_at
resume
rusage all

let vcap = v(xconverter.xanalog.vint) - v(xconverter.xanalog.sum)
wrdata supply.dat vcap int_en ref_en valid vdd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
echo converter run finished
.endc
.end
