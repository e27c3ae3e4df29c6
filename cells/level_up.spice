* 1.2 V to 3.3 V level shifter

.subckt level_up vdd vdd_logic vss in out out_b

* pull-downs
* The right NMOS is driven at its source by in, so no 1.2 V inverter is needed, and with in low
* it holds the latch reset while vdd ramps.
* 6 um wide to overpower the loads with 1.08 V of gate drive. At 2 um the flip at the slow
* corner and -40 C was a slow tug-of-war with the loads, and the converter runs stalled in it
* ("timestep too small" at a pointer step); at 6 um they did not (design notes).
XMdown_left left in vss vss sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMdown_right right vdd_logic in vss sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled loads
* narrow and long, so the pull-downs win at the slow corner
XMup_left left right vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMup_right right left vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-up preset
* Left starts high and right low, so every line comes up in its 'in low' state while
* vdd_logic is still too low for the pull-downs. Without it the latches powered up at
* random and snapped late, and the emitters and collectors of the core floated.
XCup_left left vdd cap_cmim w=4u l=4u
XCup_right right vss cap_cmim w=4u l=4u

* output NOR gates
* Each output rises only after the other has fallen, so a switch pair driven by out and
* out_b always breaks before it makes. With plain inverters the rising output led by a
* few ns, and a pointer step shorted R1 through one unit's two emitter switches.
* Series PMOS twice as wide as the old inverter's, for 0.2 pF of switch gates in a few ns.
XMout_p1 out_mid left vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_p2 out out_b out_mid vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_n1 out left vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_n2 out out_b vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b_p1 out_b_mid right vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_b_p2 out_b out out_b_mid vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_b_n1 out_b right vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b_n2 out_b out vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
Cwire_left left vss 2f
Cwire_right right vss 2f

.ends level_up
