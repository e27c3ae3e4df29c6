* Folded-cascode Miller integrator with its own vcm

.subckt integrator vdd vss ibias sum vint vcm reset reset_b en en_b

* bias
* ibias sink, 2 uA at about 0.72 V, the unit for every NMOS copy
XMbias ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half unit, 1 uA into the PMOS reference
XMpref_sink pbias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS reference, 1 uA, the unit for every PMOS copy
XMpref pbias pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half unit, 1 uA for pcas
XMpcas_sink pcas ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L of 1/8 puts pcas low enough to leave about 0.45 V across the fold sources
XMpcas pcas pcas vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS unit, 1 uA for ncas
XMncas_source ncas pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L of 1/8 leaves about 0.3 V across the output mirror
XMncas ncas ncas vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias decoupling
* PMOS lines go to vdd and NMOS lines to vss, so that a supply spike keeps VSG and VGS.
XCpbias pbias vdd cap_cmim w=10u l=10u
XCpcas pcas vdd cap_cmim w=10u l=10u
XCnbias ibias vss cap_cmim w=10u l=10u
XCncas ncas vss cap_cmim w=10u l=10u

* vcm
* A 2 uA copy runs through rppd into an NMOS diode. The diode's falling VGS offsets part of
* the rise of a PTAT bias in the resistor, so vcm stays near 1.8 V over temperature.
* PMOS unit times two, 2 uA
XMvcm_source vcm pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* about 515 kOhm, 1.03 V at 2 uA
XRvcm vcm vcm_foot vss rppd w=0.5u l=198u b=4
* NMOS unit, 0.72 V at 2 uA
XMvcm_diode vcm_foot vcm_foot vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 pF, a 1 us pole with the resistor
XCvcm1 vcm vss cap_cmim w=26u l=26u
XCvcm2 vcm vss cap_cmim w=26u l=26u

* input pair
* three units, 6 uA, so that 1.6 uA of output current stays in the linear range
XMtail tail ibias vss vss sg13_hv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 16 um2 each for matching, near weak inversion for gm
XMin_vcm fold_ref vcm tail vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMin_sum fold_out sum tail vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* fold sources
* eight PMOS units, 8 uA each, 5 uA left for each cascode branch
XMfold_ref fold_ref pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMfold_out fold_out pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* cascodes
* 1 um long for a fold-node pole far above the 7 MHz loop crossover
XMpcas_ref mirror pcas fold_ref vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMpcas_out vint pcas fold_out vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMncas_ref mirror ncas sink_ref vss sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMncas_out vint ncas sink_out vss sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* output mirror
* 5 uA each at low VDS, which keeps vint usable down to about 0.4 V
XMsink_ref sink_ref mirror vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u
XMsink_out sink_out mirror vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u

* integrating capacitor, 4 x 5 pF
* Top plates go to sum so that the bottom plates' substrate load sits on the driven output
* and not on the summing node.
XCint1 sum vint cap_cmim w=57.7u l=57.7u
XCint2 sum vint cap_cmim w=57.7u l=57.7u
XCint3 sum vint cap_cmim w=57.7u l=57.7u
XCint4 sum vint cap_cmim w=57.7u l=57.7u

* reset switch
* Both polarities, because vcm leaves the NMOS only about 1.2 V of drive at 3.0 V.
* Injection at release is harmless, since ARM and ZERO follow before any count.
XMreset_n vint reset sum vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreset_p vint reset_b sum vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* disable
* minimum switches, they only hold static nodes
XMoff_nbias ibias en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_pbias pbias en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_vint vint en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Cwire_sum sum vss 20f
Cwire_vcm vcm vss 30f
Cwire_fold fold_out vss 5f
* estimated wire load and capacitor bottom plates
Cwire_vint vint vss 230f

.ends integrator
