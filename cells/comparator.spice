* Two-stage comparator with a 1.2 V output

.subckt comparator vdd vdd_logic vss ibias inp inn out en en_b

* bias
* ibias sink, 2 uA, the unit for every NMOS copy
XMbias ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCnbias ibias vss cap_cmim w=10u l=10u

* first stage
* three units, 6 uA, for a delay below 100 ns at 6.5 mV overdrive
XMtail tail ibias vss vss sg13_hv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 16 um2 each, about 3.4 mV sigma of offset
XMin_p stage1 inp tail vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMin_n load inn tail vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* long mirror for gain, 3 uA each
XMload load load vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_out stage1 load vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
* twice the load's W/L, so it carries the sink's 6 uA at the load's VSG with no offset.
* It is short to keep stage1 light, which sets most of the delay.
XMgain stage2 stage1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three units, 6 uA
XMgain_sink stage2 ibias vss vss sg13_hv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* square-up inverter on vdd
* small, it only drives the NOR below
XMsquare_n decision stage2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsquare_p decision stage2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output NOR on vdd_logic
* The hv gates take the full vdd swing, so the NOR shifts down by itself and en_b holds out low.
* wide PMOS, they see only 1.08 V of drive at the slow corner
XMout_p1 out_mid en_b vdd_logic vdd_logic sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout_p2 out decision out_mid vdd_logic sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS see the full vdd, so minimum
XMout_n1 out decision vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMout_n2 out en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds out_mid at vdd_logic while disabled, when both NOR PMOS are off and the supply ramp
* would otherwise lift it above its well; minimum, it carries no current
XMhold_mid out_mid en vdd_logic vdd_logic sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* disable
* minimum switches, they only hold static nodes
XMoff_nbias ibias en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_stage1 stage1 en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_stage2 stage2 en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Cwire_stage2 stage2 vss 5f
Cwire_out out vss 10f

.ends comparator
