* core_loop: mirror loads, switched cascodes, loop driver, start-up and bias
.subckt core_loop vdd vss c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base ptat_gate vbe_gate
+ pcas ibias_int ibias_cmp en en_b dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0_b dem1_b dem2_b dem3_b dem4_b dem5_b dem6_b dem7_b dem8_b c_rep b_rep

* enable lines, filtered to about 20 ns so that a 1 ns edge does not kick the idle core
xren en enf vss rppd w=0.5u l=200u
xren_b en_b enf_b vss rppd w=0.5u l=200u
xcen enf vss cap_cmim w=11.55u l=11.55u
xcen_b enf_b vss cap_cmim w=11.55u l=11.55u

* PMOS unit: w=1.5u l=20u carries 0.2 uA; cascodes run at the same density with l=2u

* Q2 branch, diode-connected through its cascode
xmp2 p2 ptat_gate vdd vdd sg13_hv_pmos w=7.5u l=20u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmp2c ptat_gate pcas p2 vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* Q1 branch; its collector node x is the loop's high-impedance node
* The mirror pole then sits on the slower (degenerated) Q2 side and gives a left-half-plane
* zero, whereas a diode on the Q1 side gives a right-half-plane zero near 0.5 MHz.
xmp1 p1 ptat_gate vdd vdd sg13_hv_pmos w=7.5u l=20u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmp1c x pcas p1 vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* loop driver: NMOS follower into the base node, its drain current (VBE/R2 plus base
* currents) read by the vbe_gate diode
xmf vbe_gate x base vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv vbe_gate vbe_gate vdd vdd sg13_hv_pmos w=7.5u l=20u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* switched cascodes and emitter switches, one set per unit
* demK high makes unit K the Q1 device; cascode gates swing between vcas and vss
* Sizes, the same for every unit: cascodes 10 um by 1 um stay in saturation at 1 uA with
* a small VGS, gate switches are minimum because they only move a static gate, and the
* 40 um emitter switches give about 36 ohm, a 0.06 % error on dVBE (7/8 Ron/R1).
xmc1_0 x g1_0 c0 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_0 ptat_gate g2_0 c0 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_0 vcas dem0 g1_0 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_0 g1_0 dem0_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_0 vcas dem0_b g2_0 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_0 g2_0 dem0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_0 e0 dem0 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_0 e0 dem0_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_1 x g1_1 c1 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_1 ptat_gate g2_1 c1 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_1 vcas dem1 g1_1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_1 g1_1 dem1_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_1 vcas dem1_b g2_1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_1 g2_1 dem1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_1 e1 dem1 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_1 e1 dem1_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_2 x g1_2 c2 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_2 ptat_gate g2_2 c2 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_2 vcas dem2 g1_2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_2 g1_2 dem2_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_2 vcas dem2_b g2_2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_2 g2_2 dem2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_2 e2 dem2 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_2 e2 dem2_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_3 x g1_3 c3 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_3 ptat_gate g2_3 c3 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_3 vcas dem3 g1_3 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_3 g1_3 dem3_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_3 vcas dem3_b g2_3 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_3 g2_3 dem3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_3 e3 dem3 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_3 e3 dem3_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_4 x g1_4 c4 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_4 ptat_gate g2_4 c4 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_4 vcas dem4 g1_4 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_4 g1_4 dem4_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_4 vcas dem4_b g2_4 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_4 g2_4 dem4 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_4 e4 dem4 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_4 e4 dem4_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_5 x g1_5 c5 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_5 ptat_gate g2_5 c5 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_5 vcas dem5 g1_5 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_5 g1_5 dem5_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_5 vcas dem5_b g2_5 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_5 g2_5 dem5 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_5 e5 dem5 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_5 e5 dem5_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_6 x g1_6 c6 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_6 ptat_gate g2_6 c6 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_6 vcas dem6 g1_6 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_6 g1_6 dem6_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_6 vcas dem6_b g2_6 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_6 g2_6 dem6 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_6 e6 dem6 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_6 e6 dem6_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_7 x g1_7 c7 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_7 ptat_gate g2_7 c7 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_7 vcas dem7 g1_7 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_7 g1_7 dem7_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_7 vcas dem7_b g2_7 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_7 g2_7 dem7 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_7 e7 dem7 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_7 e7 dem7_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmc1_8 x g1_8 c8 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2_8 ptat_gate g2_8 c8 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg1p_8 vcas dem8 g1_8 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n_8 g1_8 dem8_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p_8 vcas dem8_b g2_8 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n_8 g2_8 dem8 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme1_8 e8 dem8 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xme2_8 e8 dem8_b e_q2 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* base-current compensation: the replica carries the core current, a follower supplies
* its base, and that base current is read and injected twice into the base node (once
* for Q1 and once for the eight Q2 units, each at an eighth of the current)
* The replica's mirror and cascode match the core's; the readout PMOS are long 1:1 copies.
xmrp rp ptat_gate vdd vdd sg13_hv_pmos w=7.5u l=20u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmrpc c_rep pcas rp vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmrf ibr c_rep b_rep vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrd ibr ibr vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmri0 base ibr vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmri1 base ibr vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrep c_rep vss cap_cmim w=31.62u l=31.62u
xmroff c_rep enf_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmroff2 ibr enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode gate bias: a replica cascode on a long NMOS diode puts the collectors near 0.9 V.
* It is fed from the driver current, so it collapses with the core and stays bounded
* when the base overshoots.
xmb vcas vbe_gate vdd vdd sg13_hv_pmos w=1.5u l=20u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmbr vcas vcas nb vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbb nb nb vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmboff vcas enf_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS cascode bias
* long devices so that the bias tracks the core current at a fraction of it
xmpcs pcas nb vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcd pcas pcas vdd vdd sg13_hv_pmos w=0.7u l=40u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* bias outputs, a PTAT and a VBE share so that each is nearly flat
* 4 PTAT units plus 1.2 VBE units give about 2 uA; cascodes at the core's density
xmi1a pi1 ptat_gate vdd vdd sg13_hv_pmos w=6u l=20u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi1b pi1v vbe_gate vdd vdd sg13_hv_pmos w=9u l=20u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmi1c ibias_int pcas pi1 vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi1d ibias_int pcas pi1v vdd sg13_hv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmi2a pi2 ptat_gate vdd vdd sg13_hv_pmos w=6u l=20u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi2b pi2v vbe_gate vdd vdd sg13_hv_pmos w=9u l=20u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmi2c ibias_cmp pcas pi2 vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi2d ibias_cmp pcas pi2v vdd sg13_hv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* start-up: a trickle (about 50 nA) pulls sub low and x is kicked up until the core's own PTAT
* current (a copy from ptat_gate, which the kick never touches) takes sub high
xmtr1 tr1 enf_b vdd vdd sg13_hv_pmos w=0.35u l=80u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmtr2 trg enf_b tr1 vdd sg13_hv_pmos w=0.35u l=80u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xmtrd trg trg vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmst sub trg vss vss sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsdet sub ptat_gate vdd vdd sg13_hv_pmos w=3u l=20u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmsoff sub enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkick x sub vdd vdd sg13_hv_pmos w=0.35u l=5u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
* pcas comes from the driver current, which starts late, so it is pulled down with the kick;
* otherwise the Q2 diode is cut off and ptat_gate collapses
xmkpc vss sub pcas vdd sg13_hv_pmos w=0.35u l=20u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u

* disable
* minimum switches, they only hold idle nodes at a rail
xmoff1 ptat_gate enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff2 vbe_gate enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff3 pcas enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff4 x enf_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loop compensation and decoupling
xcx x vss cap_cmim w=36.51u l=36.51u
xcdp ptat_gate vdd cap_cmim w=18.26u l=18.26u
xcdv vbe_gate vdd cap_cmim w=25.82u l=25.82u
xcdc pcas vdd cap_cmim w=18.26u l=18.26u
xcdn vcas vss cap_cmim w=18.26u l=18.26u
* estimated wire loads
cwire_x x vss 20f
cwire_base base vss 20f
cwire_eq2 e_q2 vss 20f
cwire_ptat ptat_gate vss 50f
cwire_vbe vbe_gate vss 40f
cwire_pcas pcas vss 40f
cwire_vcas vcas vss 20f
cwire_c0 c0 vss 5f
cwire_c1 c1 vss 5f
cwire_c2 c2 vss 5f
cwire_c3 c3 vss 5f
cwire_c4 c4 vss 5f
cwire_c5 c5 vss 5f
cwire_c6 c6 vss 5f
cwire_c7 c7 vss 5f
cwire_c8 c8 vss 5f
.ends core_loop
