* One unit's switch set: its select level shifter, cascodes to the Q1 and Q2 branches,
* their gate switches, the emitter switches and the collector clamp. dem high makes the
* unit the Q1 device; the cascode gates swing between vcas and vss.
.subckt core_unit x ptat_gate vcas c e e_q2 dem enf_b vdd vdd_logic vss

* select lines
* The unit's level shifter runs from its own copy of vdd, filtered by about 100 kOhm
* into 0.5 pF. A droop on a high line reached the Q2 emitters through the gate charge
* of the emitter switches, and the junctions rectified it. The edges stay sharp, and
* when this unit's lines switch in ROTATE only its own rail sags, not the lines of the
* units that stay put.
xrsel vdd vdd_sel vss rppd w=0.5u l=190u
xcsel vdd_sel vss cap_cmim w=18.26u l=18.26u
xshift vdd_sel vdd_logic vss dem sel sel_b level_up

* cascodes 10 um by 1 um stay in saturation at 1 uA with a small VGS
xmc1 x g1 c vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2 ptat_gate g2 c vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* gate switches minimum, they only move a static gate
xmg1p vcas sel g1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n g1 sel_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p vcas sel_b g2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n g2 sel vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* emitter switches of 40 um give about 36 ohm, a 0.06 % error on dVBE (7/8 Ron/R1)
xme1 e sel vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2 e sel_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* collector clamp
* While disabled both cascodes are off, and the collector would float on junction
* leakage alone. Minimum, it only holds an idle node.
xmcoff c enf_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* no wire load on c: the collector's wiring is in the extracted core_bjt
.ends core_unit
