* 1.2 V to 3.3 V level shifter

.subckt level_up vdd vdd_logic vss in out out_b

* pull-downs
* The right NMOS is driven at its source by in, so no 1.2 V inverter is needed, and with in low
* it holds the latch reset while vdd ramps.
* 2 um wide to overpower the loads with 1.08 V of gate drive
XMdown_left left in vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdown_right right vdd_logic in vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled loads
* narrow and long, so the pull-downs win at the slow corner
XMup_left left right vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMup_right right left vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* sized for 0.2 pF of switch gates in a few ns
XMout_n out left vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_p out left vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout_b_n out_b right vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b_p out_b right vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads
Cwire_left left vss 2f
Cwire_right right vss 2f

.ends level_up
