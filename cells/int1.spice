* First integrator

.subckt int1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vgn vtn vdd vss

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
xin_p1 ap inp p1 p1b vdd vss tgate
xin_p2 ap inp p1 p1b vdd vss tgate
xrefp_p1 ap refp seld seld_b vdd vss tgate
xrefp_p2 ap refp seld seld_b vdd vss tgate
xrefp_p3 ap refp seld seld_b vdd vss tgate
xrefn_p1 ap refn seldb seldb_b vdd vss tgate
xrefn_p2 ap refn seldb seldb_b vdd vss tgate
xrefn_p3 ap refn seldb seldb_b vdd vss tgate

* half N input plate
xin_n1 an inn p1 p1b vdd vss tgate
xin_n2 an inn p1 p1b vdd vss tgate
xrefn_n1 an refn seld seld_b vdd vss tgate
xrefn_n2 an refn seld seld_b vdd vss tgate
xrefn_n3 an refn seld seld_b vdd vss tgate
xrefp_n1 an refp seldb seldb_b vdd vss tgate
xrefp_n2 an refp seldb seldb_b vdd vss tgate
xrefp_n3 an refp seldb seldb_b vdd vss tgate

* sampling capacitors
xcs_p ap xp cap_cmim w=31.6u l=31.6u $ Cs1 = 1.5 pF, kT/C at 85 C
xcs_n an xn cap_cmim w=31.6u l=31.6u $ Cs1 = 1.5 pF, kT/C at 85 C

* summing node precharge
xvcm_p xp p1a vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.5 kOhm at 0.3 V, ss, leaves the reference switch its share of 2 kOhm
xvcm_n xn p1a vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.5 kOhm at 0.3 V, ss, leaves the reference switch its share of 2 kOhm

* integrating capacitors, five Cs1 units each
xci_p1 xp fp cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_p2 xp fp cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_p3 xp fp cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_p4 xp fp cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_p5 xp fp cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_n1 xn fn cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_n2 xn fn cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_n3 xn fn cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_n4 xn fn cap_cmim w=31.6u l=31.6u $ Cs1 unit
xci_n5 xn fn cap_cmim w=31.6u l=31.6u $ Cs1 unit

* connect Ci1 on p2 only
xfb_p1 fp x1p p2 p2b vdd vss tgate
xfb_p2 fp x1p p2 p2b vdd vss tgate
xfb_n1 fn x1n p2 p2b vdd vss tgate
xfb_n2 fn x1n p2 p2b vdd vss tgate

* common-mode feedback capacitors
xcm_pp xp x1p cap_cmim w=22.3u l=22.3u $ Ccm/2 = 0.75 pF, common mode within 16 clocks
xcm_pn xp x1n cap_cmim w=22.3u l=22.3u $ Ccm/2 = 0.75 pF
xcm_np xn x1p cap_cmim w=22.3u l=22.3u $ Ccm/2 = 0.75 pF
xcm_nn xn x1n cap_cmim w=22.3u l=22.3u $ Ccm/2 = 0.75 pF

* autozero
xcc_p xp gp cap_cmim w=20u l=20u $ 0.6 pF, ten times the inverter input
xcc_n xn gn cap_cmim w=20u l=20u $ 0.6 pF, ten times the inverter input
xaz_p gp p1a x1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, for little charge on the gate
xaz_n gn p1a x1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, for little charge on the gate

* inverters, boosters refreshed on p1
xinv_p gp x1p vddi vgn vtn vgp vtp vbp vbn p1 p1b p2 p2b vdd vss cinv
xinv_n gn x1n vddi vgn vtn vgp vtp vbp vbn p1 p1b p2 p2b vdd vss cinv

* PMOS booster levels from vddi
xgp_diode vgp vgp vddi vddi sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of the PMOS booster device
xgp_sink vgp vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 uA
xgp_decap vgp vddi cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge
xtp_res vddi vtp vss rhigh w=0.5u l=46.5u $ 150 kOhm, 75 mV at 0.5 uA, 3 UT at 27 C to leave the cascode room
xtp_sink vtp vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 uA
xtp_decap vtp vddi cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge

* pair supply feed
xfeed vddi vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 12 uA, twelve bias units

* floor clamp and its replica
xclamp_source vclamp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA
xclamp_replica vclamp vclamp vfloor vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tenth of the clamp, same density at the floor
xclamp_offset vfloor refp vss rhigh w=0.5u l=49u $ 160 kOhm, lifts the floor 80 mV above refp
xclamp vdd vclamp vddi vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5 uA at the floor, more below it
xclamp_decap vclamp vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, holds the clamp gate through slewing

* pair supply decoupling
xdecap vss vddi vss vss sg13_lv_nmos w=1300u l=10u ng=130 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 200 pF of gate, droop below 10 mV

* wire loads
cw_ap ap vss 10f
cw_an an vss 10f
cw_xp xp vss 10f
cw_xn xn vss 10f
cw_fp fp vss 5f
cw_fn fn vss 5f
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_vddi vddi vss 20f
cw_seld seld vss 5f
cw_seldb seldb vss 5f
.ends int1
