* Converter supply for the converter benches: its ramp, the supply-end move, the
* droops at every clock edge and the solver guards that go with them

* supply: ramp to the corner's own level, a move source for the supply ends
* and the droops
vsupply vdd_ramp 0 pwl(0 0 1u {vdd})
vmove vdd_moved vdd_ramp pwl(0 0 1 0)

* Droops of 100 mV centred on every clock edge, 1.5 ns wide at half depth
* with 0.5 ns edges, as a pulse of 0.5 ns rise, 1 ns low and 0.5 ns fall.
* A smooth waveform places no breakpoints. droop_on switches them, and is
* only ever moved between two droops. They run through the supply ramp, the
* reset release and the enable edge (the first 2 us), so that the start-up
* under droops is exercised, and again over the drooped pass.
.param droop_depth=0.1 droop_edge={0.5n/2.1972}
vdroop_on droop_on 0 pwl(0 0 20n 0 21n 1 2.02u 1 2.03u 0)
bdroop vdd vdd_moved v = -{droop_depth}*v(droop_on)*0.5*(
+ tanh((time - 50.625n - 50n*floor((time - 25.625n)/50n) + 0.75n)/{droop_edge})
+ - tanh((time - 50.625n - 50n*floor((time - 25.625n)/50n) - 0.75n)/{droop_edge}))

* The droops are smooth and place no breakpoints, and nothing else stops the
* solver near a clock edge, so a 5 ns step could pass over a whole droop. This
* source of zero amplitude places breakpoints from 1 ns before each edge's
* middle, where a droop starts, over the power-up's 40 droops here and over
* the drooped passes (control block).
vedge edge_guard 0 pulse(0 0 49.625n 0.5n 0.5n 49n 50n 40)

* the corner's own supply, for the control block
.csparam supply_corner={vdd}

* Gear at reltol 1e-4 comes from signoff's header. Trap at reltol 5e-4
* rang from point to point on the level shifters' outputs and the switch
* gates behind them at int_en and ref_en edges, and stalled there in three of
* nine runs; Gear at 5e-4 stalled in two (design notes). The 1 TOhm shunts
* stand for junction leakage and hold nodes of switched-off branches. abstol
* 1 nA, about 1e-3 of the core's branch currents: with the default 1 pA, and
* with 0.1 nA, some of these runs stalled at steps of 6e-21 s in the npn13G2
* convergence test (design notes).
.options rshunt=1e12 abstol=1e-9

* The level shifters flip while vdd ramps through 0.3 to 1 us, and 5 ns
* steps across the ramp stalled there. This source of zero amplitude only
* places a breakpoint every 5 ns over that stretch.
vguard step_guard 0 pulse(0 0 0.3u 5n 5n 5n 20n 35)
