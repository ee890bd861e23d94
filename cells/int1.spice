* First integrator

.subckt int1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab preset vbp vbn vdd vss

* reference select gates
xsel_d_pu1 seld_b p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives six tgate units
xsel_d_pu2 seld_b d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives six tgate units
xsel_d_pd1 seld_b p2 seld_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, twice the unit width
xsel_d_pd2 seld_mid d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, twice the unit width
xsel_d_inp seld seld_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives six tgate units
xsel_d_inn seld seld_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xsel_db_pu1 seldb_b p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives six tgate units
xsel_db_pu2 seldb_b db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives six tgate units
xsel_db_pd1 seldb_b p2 seldb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, twice the unit width
xsel_db_pd2 seldb_mid db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, twice the unit width
xsel_db_inp seldb seldb_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives six tgate units
xsel_db_inn seldb seldb_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter

* half P input plate
xin_p1 ap inp p1 p1b vdd vss tgate wn=4u wp=8u l=0.5u $ 0.5 um, about 4 kOhm per unit over the 0.2 to 0.7 V input at slow
xin_p2 ap inp p1 p1b vdd vss tgate wn=4u wp=8u l=0.5u $ 0.5 um, about 4 kOhm per unit over the 0.2 to 0.7 V input at slow
xrefp_p1 ap refp seld seld_b vdd vss tgate
xrefp_p2 ap refp seld seld_b vdd vss tgate
xrefp_p3 ap refp seld seld_b vdd vss tgate
xrefn_p1 ap refn seldb seldb_b vdd vss tgate
xrefn_p2 ap refn seldb seldb_b vdd vss tgate
xrefn_p3 ap refn seldb seldb_b vdd vss tgate

* half N input plate
xin_n1 an inn p1 p1b vdd vss tgate wn=4u wp=8u l=0.5u $ 0.5 um, about 4 kOhm per unit over the 0.2 to 0.7 V input at slow
xin_n2 an inn p1 p1b vdd vss tgate wn=4u wp=8u l=0.5u $ 0.5 um, about 4 kOhm per unit over the 0.2 to 0.7 V input at slow
xrefn_n1 an refn seld seld_b vdd vss tgate
xrefn_n2 an refn seld seld_b vdd vss tgate
xrefn_n3 an refn seld seld_b vdd vss tgate
xrefp_n1 an refp seldb seldb_b vdd vss tgate
xrefp_n2 an refp seldb seldb_b vdd vss tgate
xrefp_n3 an refp seldb seldb_b vdd vss tgate

* sampling capacitors, ten 0.15 pF units each
* The summing node takes the top plates, so the bottom plate's substrate capacitance sits on the switched plate.
xcs_p1 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p2 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p3 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p4 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p5 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p6 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p7 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p8 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p9 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_p10 xp ap cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n1 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n2 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n3 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n4 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n5 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n6 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n7 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n8 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n9 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C
xcs_n10 xn an cap_cmim w=10u l=10u $ Cs1 = 1.52 pF in 10 units, kT/C at 85 C

* summing node precharge
xvcm_p xp p1a vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 0.5 kOhm at 0.3 V, ss, leaves the reference switch its share of 2 kOhm
xvcm_n xn p1a vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 0.5 kOhm at 0.3 V, ss, leaves the reference switch its share of 2 kOhm

* integrating capacitors, five Cs1 each
xci_p1 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p2 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p3 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p4 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p5 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p6 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p7 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p8 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p9 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p10 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p11 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p12 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p13 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p14 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p15 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p16 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p17 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p18 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p19 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p20 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p21 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p22 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p23 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p24 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p25 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p26 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p27 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p28 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p29 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p30 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p31 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p32 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p33 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p34 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p35 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p36 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p37 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p38 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p39 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p40 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p41 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p42 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p43 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p44 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p45 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p46 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p47 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p48 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p49 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_p50 xp fp cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n1 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n2 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n3 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n4 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n5 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n6 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n7 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n8 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n9 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n10 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n11 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n12 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n13 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n14 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n15 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n16 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n17 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n18 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n19 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n20 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n21 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n22 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n23 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n24 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n25 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n26 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n27 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n28 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n29 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n30 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n31 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n32 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n33 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n34 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n35 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n36 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n37 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n38 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n39 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n40 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n41 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n42 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n43 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n44 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n45 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n46 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n47 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n48 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n49 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2
xci_n50 xn fn cap_cmim w=10u l=10u $ Ci1 = 5 Cs1 in 50 units, k1 = 0.2

* connect Ci1 on p2 only
xfb_p1 fp x1p p2 p2b vdd vss tgate
xfb_p2 fp x1p p2 p2b vdd vss tgate
xfb_n1 fn x1n p2 p2b vdd vss tgate
xfb_n2 fn x1n p2 p2b vdd vss tgate

* preset Ci1 to vcm less the trip point in the sampling phases after power-up
xpreset_p fp preset x1p vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS alone for the least load on fp and x1p, 0.5 um for its lower VT, about 12 kOhm at the 0.5 V trip point at slow
xpreset_n fn preset x1n vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS alone for the least load on fn and x1n, 0.5 um for its lower VT, about 12 kOhm at the 0.5 V trip point at slow

* common-mode feedback capacitors
xcm_pp1 xp x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units, common mode within 16 clocks
xcm_pp2 xp x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units, common mode within 16 clocks
xcm_pp3 xp x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units, common mode within 16 clocks
xcm_pp4 xp x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units, common mode within 16 clocks
xcm_pp5 xp x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units, common mode within 16 clocks
xcm_pn1 xp x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_pn2 xp x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_pn3 xp x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_pn4 xp x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_pn5 xp x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_np1 xn x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_np2 xn x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_np3 xn x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_np4 xn x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_np5 xn x1p cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_nn1 xn x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_nn2 xn x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_nn3 xn x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_nn4 xn x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units
xcm_nn5 xn x1n cap_cmim w=10u l=10u $ Ccm/2 = 0.76 pF in 5 units

* autozero
xcc_p1 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p2 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p3 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p4 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p5 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p6 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p7 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p8 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p9 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_p10 xp gp cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n1 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n2 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n3 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n4 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n5 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n6 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n7 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n8 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n9 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xcc_n10 xn gn cap_cmim w=10u l=10u $ 1.52 pF in 10 units, for the autozero kT/C
xaz_p gp p1a x1p vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um for its lower VT, about 5 kOhm at the 0.5 V trip point at slow
xaz_n gn p1a x1n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um for its lower VT, about 5 kOhm at the 0.5 V trip point at slow

* inverters, boosters refreshed on p1
xinv_p gp x1p vddi vgn vtn vgp vtp vbb_n vbb_p p1 p1b p2 p2b vdd vss dn_p dp_p cn_p cp_p gboost_n_p gboost_p_p cinv
xinv_n gn x1n vddi vgn vtn vgp vtp vbb_n vbb_p p1 p1b p2 p2b vdd vss dn_n dp_n cn_n cp_n gboost_n_n gboost_p_n cinv

* replica inverter
xrep_p trip trip vddi vddi sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ an eighth of the input PMOS, input tied to output
xrep_n trip trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of the input NMOS, so trip is the pair's trip point

* NMOS drain target from a replica held at the edge of saturation
xtn_source gtn trip vddi vddi sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ copy of the replica PMOS at its own VSD, carries the replica current
xtn_top gtn gtn vtn vss sg13_lv_nmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u $ 13 times the bottom device, which then runs at 93% of its saturated current
xtn_bottom vtn gtn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica NMOS copy, at the input devices' current density
xtn_decap vtn vss cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge

* PMOS drain target, the same from vddi
xtp_sink gtp trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the replica NMOS at its own VDS, carries the replica current
xtp_top gtp gtp vtp vddi sg13_lv_pmos w=32.5u l=0.5u ng=5 as=7.15p ad=7.15p ps=41.2u pd=41.2u $ 13 times the bottom device
xtp_bottom vtp gtp vddi vddi sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ replica PMOS copy, at the input devices' current density
xtp_decap vtp vddi cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge

* booster currents from the replica current
xbb_sink vbb_n trip vss vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u $ two thirds of the replica current, a twelfth of one inverter's
xbb_diode vbb_n vbb_n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the booster_n load
xbbp_source vbb_p vbb_n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one booster current
xbbp_diode vbb_p vbb_p vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the booster_p load
xgn_source vgn vbb_n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one booster current
xgn_diode vgn vgn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the booster_n amplifier
xgn_decap vgn vss cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge
xgp_diode vgp vgp vddi vddi sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the booster_p amplifier
xgp_sink vgp vbb_p vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one booster current
xgp_decap vgp vddi cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge

* pair supply feed
xfeed_sink vfeed vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA, copy of the vbn diode
xfeed_diode vfeed vfeed vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 0.1 uA/um keeps the feed in weak inversion, under 0.1 V of VDsat at slow
xfeed vddi vfeed vdd vdd sg13_lv_pmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ 12 uA, two inverters at 4 uA at slow with their bias branches and the divider

* floor reference
* The floor is a fixed ratio of refp, so neither the pair current nor the resistor corner moves it.
xfloor_top vddi vsense vss rhigh w=0.5u l=62u $ 200 kOhm, with the bottom resistor puts the floor at 9/7 of refp, 0.90 V
xfloor_bottom vsense vss vss rhigh w=0.5u l=217u $ 700 kOhm, 1 uA from vddi at the floor

* floor error amplifier and pass device
xerr_tail tail vbn vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 uA, three vbn units
xerr_sense erra vsense tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, compares the divided vddi with refp
xerr_ref vpass refp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches the sense device
xerr_load erra erra vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode load
xpass_offset vpass vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA taken from the 3 uA tail, so the pass device is off until vddi is within about 1 nUT of the floor
xpass_diode vpass vpass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass mirror unit, low impedance keeps the gate pole far above the vddi pole
xpass vddi vpass vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ 120 units, up to 240 uA at the fast floor

* pair supply decoupling
xdecap vss vddi vss vss sg13_lv_nmos w=1300u l=10u ng=130 as=250p ad=247p ps=1370u pd=1349u $ about 200 pF of gate, droop below 10 mV

.ends int1
