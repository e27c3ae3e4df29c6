* steering: cascoded I_P and I_R mirrors with switches to sum or dump
.subckt steering vdd vss ptat_gate vbe_gate pcas sum int_en int_en_b ref_en ref_en_b en en_b

* I_P = 5 PTAT units, sourced into sum
* same unit as the core loads (1.5 um by 20 um per 0.2 uA), 150 um2 for the mirror ratio
xmip pi ptat_gate vdd vdd sg13_hv_pmos w=7.5u l=20u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmipc ip pcas pi vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* switches small, they carry 1 uA and their charge lands on sum
xsip sum int_en_b ip vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdip dump_p int_en ip vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* I_R = 3 PTAT units plus the VBE/R2 copy, turned around
* k_R of 0.6 is 3 of the core's 5 units; the VBE copy matches the loop driver's diode
xmkr pk ptat_gate vdd vdd sg13_hv_pmos w=4.5u l=20u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmkrc nin pcas pk vdd sg13_hv_pmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmvr pv vbe_gate vdd vdd sg13_hv_pmos w=7.5u l=20u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmvrc nin pcas pv vdd sg13_hv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* NMOS turn-around, wide-swing cascode
* 150 um2 and about 0.95 V of overdrive for a ratio sigma near 0.1 %
xmnic nin ncas nim vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnim nim nin vss vss sg13_hv_nmos w=2.5u l=60u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnom nom nin vss vss sg13_hv_nmos w=2.5u l=60u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnoc ir ncas nom vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsir sum ref_en ir vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdir dump_r ref_en_b ir vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS cascode bias
* a tenth of a PTAT unit into a long diode stack, off with the core
xmnb ncas ptat_gate vdd vdd sg13_hv_pmos w=0.75u l=20u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmnbt ncas ncas nb1 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnbb nb1 nb1 vss vss sg13_hv_nmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnboff ncas en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dump nodes, each held near 1.8 V by its own diode stack
* long NMOS diodes for about 0.9 V each at 1 uA, wide PMOS diodes for vdd - 1.6 V at 1.6 uA
xdp1 dump_p dump_p dp1 vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdp2 dp1 dp1 vss vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdr1 dr1 dr1 vdd vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdr2 dump_r dump_r dr1 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* estimated wire loads
cwire_sum sum vss 20f
cwire_ip ip vss 5f
cwire_ir ir vss 5f
cwire_nin nin vss 10f
cwire_dump_p dump_p vss 5f
cwire_dump_r dump_r vss 5f
.ends steering
