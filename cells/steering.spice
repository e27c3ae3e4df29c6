* steering: cascoded I_P and I_R mirrors with switches to sum or dump
.subckt steering vdd vss ptat_gate vbe_gate pcas sum int_en int_en_b ref_en ref_en_b en en_b

* I_P = 5 PTAT units, sourced into sum
xmip pi ptat_gate vdd vdd sg13_hv_pmos w=7.5u l=20u
xmipc ip pcas pi vdd sg13_hv_pmos w=7.5u l=2u
xsip sum int_en_b ip vdd sg13_hv_pmos w=1u l=0.45u
xdip dump_p int_en ip vdd sg13_hv_pmos w=1u l=0.45u

* I_R = 3 PTAT units plus the VBE/R2 copy, turned around
xmkr pk ptat_gate vdd vdd sg13_hv_pmos w=4.5u l=20u
xmkrc nin pcas pk vdd sg13_hv_pmos w=4.5u l=2u
xmvr pv vbe_gate vdd vdd sg13_hv_pmos w=7.5u l=20u
xmvrc nin pcas pv vdd sg13_hv_pmos w=7.5u l=2u

* NMOS turn-around, wide-swing cascode
xmnic nin ncas nim vss sg13_hv_nmos w=2.5u l=2u
xmnim nim nin vss vss sg13_hv_nmos w=2.5u l=60u
xmnom nom nin vss vss sg13_hv_nmos w=2.5u l=60u
xmnoc ir ncas nom vss sg13_hv_nmos w=2.5u l=2u
xsir sum ref_en ir vss sg13_hv_nmos w=1u l=0.45u
xdir dump_r ref_en_b ir vss sg13_hv_nmos w=1u l=0.45u

* NMOS cascode bias
xmnb ncas ptat_gate vdd vdd sg13_hv_pmos w=0.75u l=20u
xmnbt ncas ncas nb1 vss sg13_hv_nmos w=4u l=1u
xmnbb nb1 nb1 vss vss sg13_hv_nmos w=1u l=60u
xmnboff ncas en_b vss vss sg13_hv_nmos w=0.5u l=0.5u

* dump nodes, each held near 1.8 V by its own diode stack
xdp1 dump_p dump_p dp1 vss sg13_hv_nmos w=4u l=10u
xdp2 dp1 dp1 vss vss sg13_hv_nmos w=4u l=10u
xdr1 dr1 dr1 vdd vdd sg13_hv_pmos w=20u l=1u
xdr2 dump_r dump_r dr1 vdd sg13_hv_pmos w=20u l=1u
.ends steering
