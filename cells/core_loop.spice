* core_loop: mirror loads, switched cascodes, loop driver, start-up and bias
.subckt core_loop vdd vss c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base
+ ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep
*.PININFO vdd:B vss:B c0:B c1:B c2:B c3:B c4:B c5:B c6:B c7:B c8:B e0:B e1:B e2:B e3:B e4:B
*.PININFO e5:B e6:B e7:B e8:B e_q2:B base:O ptat_gate:O vbe_gate:O pcas:O ibias_int:O ibias_cmp:O
*.PININFO en:I en_b:I dem0:I dem1:I dem2:I dem3:I dem4:I dem5:I dem6:I dem7:I dem8:I
*.PININFO vdd_logic:B c_rep:B b_rep:O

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

* switch sets, one per unit
xunit0 x ptat_gate vcas c0 e0 e_q2 dem0 enf_b vdd vdd_logic vss core_unit
xunit1 x ptat_gate vcas c1 e1 e_q2 dem1 enf_b vdd vdd_logic vss core_unit
xunit2 x ptat_gate vcas c2 e2 e_q2 dem2 enf_b vdd vdd_logic vss core_unit
xunit3 x ptat_gate vcas c3 e3 e_q2 dem3 enf_b vdd vdd_logic vss core_unit
xunit4 x ptat_gate vcas c4 e4 e_q2 dem4 enf_b vdd vdd_logic vss core_unit
xunit5 x ptat_gate vcas c5 e5 e_q2 dem5 enf_b vdd vdd_logic vss core_unit
xunit6 x ptat_gate vcas c6 e6 e_q2 dem6 enf_b vdd vdd_logic vss core_unit
xunit7 x ptat_gate vcas c7 e7 e_q2 dem7 enf_b vdd vdd_logic vss core_unit
xunit8 x ptat_gate vcas c8 e8 e_q2 dem8 enf_b vdd vdd_logic vss core_unit

* base-current compensation: the replica carries the core current, a follower supplies
* its base, and that base current is read and injected twice into the base node (once
* for Q1 and once for the eight Q2 units, each at an eighth of the current)
* The replica's mirror and cascodes match the core's, so its collector sits near 0.9 V
* like theirs; the follower gate above the NMOS cascode is the loop's high-impedance node.
* The readout PMOS are long 1:1 copies.
xmrp rp ptat_gate vdd vdd sg13_hv_pmos w=7.5u l=20u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmrpc g_rep pcas rp vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmrc g_rep vcas c_rep vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The bypass keeps the replica loop bounded while vcas is low (power-up, disable): without it
* the follower drives the replica base towards vdd. Long, so that at the 0.3 V it sees
* in operation it leaks far below a nanoampere.
xmrbyp g_rep g_rep c_rep vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrf ibr g_rep b_rep vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrd ibr ibr vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmri0 base ibr vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmri1 base ibr vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ibr is held at vdd while disabled, and the replica's few nA of base current alone took 20 to
* 25 us to bring it down after enable. The start-up therefore pulls it down with a trickle copy.
* minimum switch, off once sub is high
xmpull_ibr ibr_pull sub ibr vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* a quarter of the trickle, as xmst; the full trickle put about 0.5 uA into base at fast
* and -40 C, and that start-up stalled
xmpull_sink ibr_pull trg vss vss sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcrep g_rep vss cap_cmim w=31.62u l=31.62u
xmroff g_rep enf_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmroffc c_rep enf_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmroff2 ibr enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode gate bias: a replica cascode on a long NMOS diode puts the collectors near 0.9 V.
* It is fed from the driver current, so it collapses with the core and stays bounded
* when the base overshoots.
* Four VBE units (about 0.8 uA): the cascode gate switches take their charge from vcas at a
* pointer step, and at one unit vcas dipped 45 mV and was still 7 mV low when INTEGRATE began
* 3.2 us later (slow, 125 C), with nb, pcas and I_P following it.
xmb vcas vbe_gate vdd vdd sg13_hv_pmos w=6u l=20u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* replica cascode and diode scaled with xmb, so vcas and nb keep their voltages
xmbr vcas vcas nb vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbb nb nb vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboff vcas enf_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS cascode bias
* long devices so that the bias tracks the core current at a fraction of it
* Four times the first widths (about 0.8 uA): pcas carries about 1 pF of cascode gates and
* decoupling, which the first sink took some 15 us to pull from vdd to its level after
* enable (slow, 125 C, 3.0 V), and the PTAT current followed it.
xmpcs pcas nb vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcd pcas pcas vdd vdd sg13_hv_pmos w=2.8u l=40u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u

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
* holds tr1 at vdd while disabled, when both trickle PMOS are off; minimum, it carries no current
xmtrhold tr1 enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtrd trg trg vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmst sub trg vss vss sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsdet sdet ptat_gate vdd vdd sg13_hv_pmos w=3u l=20u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* The detector is cascoded like the mirrors, so it reads their current and not ptat_gate alone:
* with ptat_gate low but pcas at vdd no mirror conducts, and an uncascoded detector still held
* sub high. That all-off state was an operating point of its own (core loop bench, 125 C).
* The detector's width, 2 um long as the mirrors' cascodes are.
xmsdetc sub pcas sdet vdd sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmsoff sub enf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkick x sub vdd vdd sg13_hv_pmos w=0.35u l=5u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
* pcas comes from the driver current, which starts late, so it is pulled down with the kick;
* otherwise the Q2 diode is cut off and ptat_gate collapses
xmkpc vss sub pcas vdd sg13_hv_pmos w=0.35u l=20u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
* vcas comes from the driver current as well, so the kick also lifts it. Without this, cold
* and slow, the cascodes stayed off while the follower drove the base to 0.98 V, and the
* saturated array rang at about 6 GHz for 0.1 us.
* 40 um long to bound the lift: at 20 um vcas reached 2.6 V and a VCE 1.51 V (slow, -40 C, 3.6 V).
* Four times the first width, with the vcas generator: at 0.35 um the stronger generator held
* vcas down at enable and the base rang again at -40 C. Its gate loads sub, so the core starts
* about 13 us after enable at slow and 125 C (open, see the design notes); drawn 0.35 by 10 um
* it started sooner, but the core loop bench then found no running operating point.
xmkvc vcas sub vdd vdd sg13_hv_pmos w=1.4u l=40u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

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
* 5 pF on the Q2 emitters takes the emitter switches' charge at a pointer step. The unit
* leaving Q2 turns off a few ns before the unit joining it turns on, and in that gap e_q2
* fell by 160 mV, the Q2 units drew a 22 uA spike from ptat_gate, and ptat_gate (about 6 pF
* of mirror gates) recovered with a 1.4 us time constant, well into INTEGRATE.
xceq2 e_q2 vss cap_cmim w=57.74u l=57.74u
* estimated wire loads; base, e_q2 and c_rep get theirs from the extracted core_bjt
cwire_x x vss 20f
cwire_ptat ptat_gate vss 50f
cwire_vbe vbe_gate vss 40f
cwire_pcas pcas vss 40f
cwire_vcas vcas vss 20f
.ends core_loop
