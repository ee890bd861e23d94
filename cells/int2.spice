* Second integrator

.subckt int2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vgn vtn vdd vss

* DAC select gates
xsel_d_pu1 seld_b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two tgate units
xsel_d_pu2 seld_b d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two tgate units
xsel_d_pd1 seld_b p2 seld_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
xsel_d_pd2 seld_mid d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
xsel_d_inp seld seld_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two tgate units
xsel_d_inn seld seld_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xsel_db_pu1 seldb_b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two tgate units
xsel_db_pu2 seldb_b db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two tgate units
xsel_db_pd1 seldb_b p2 seldb_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
xsel_db_pd2 seldb_mid db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
xsel_db_inp seldb seldb_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two tgate units
xsel_db_inn seldb seldb_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter

* track x1 on p2, share the plates on p1
xin_p ap x1p p2 p2b vdd vss tgate
xin_n an x1n p2 p2b vdd vss tgate
xshare_in ap an p1 p1b vdd vss tgate
xcs_p ap xp cap_cmim w=18.2u l=18.2u $ Cs2 = 0.5 pF, a2 = 0.5
xcs_n an xn cap_cmim w=18.2u l=18.2u $ Cs2 = 0.5 pF, a2 = 0.5

* DAC charged on p2 by the held bit, dumped on p1
xdac_refn_p cp refn seld seld_b vdd vss tgate
xdac_refp_p cp refp seldb seldb_b vdd vss tgate
xdac_refp_n cn refp seld seld_b vdd vss tgate
xdac_refn_n cn refn seldb seldb_b vdd vss tgate
xshare_dac cp cn p1 p1b vdd vss tgate
xcd_p cp xp cap_cmim w=8.1u l=8.1u $ Cd2 = 0.1 pF, b2 = 0.1
xcd_n cn xn cap_cmim w=8.1u l=8.1u $ Cd2 = 0.1 pF, b2 = 0.1

* summing node precharge
xvcm_p xp p2a vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a third of int1's
xvcm_n xn p2a vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a third of int1's

* integrating capacitors, two Cs2 units each
xci_p1 xp fp cap_cmim w=18.2u l=18.2u $ Cs2 unit
xci_p2 xp fp cap_cmim w=18.2u l=18.2u $ Cs2 unit
xci_n1 xn fn cap_cmim w=18.2u l=18.2u $ Cs2 unit
xci_n2 xn fn cap_cmim w=18.2u l=18.2u $ Cs2 unit

* connect Ci2 on p1 only
xfb_p fp x2p p1 p1b vdd vss tgate
xfb_n fn x2n p1 p1b vdd vss tgate

* common-mode feedback capacitors
xcm_pp xp x2p cap_cmim w=12.85u l=12.85u $ Ccm/2 = 0.25 pF, a third of int1's
xcm_pn xp x2n cap_cmim w=12.85u l=12.85u $ Ccm/2 = 0.25 pF
xcm_np xn x2p cap_cmim w=12.85u l=12.85u $ Ccm/2 = 0.25 pF
xcm_nn xn x2n cap_cmim w=12.85u l=12.85u $ Ccm/2 = 0.25 pF

* autozero
xcc_p xp gp cap_cmim w=11.5u l=11.5u $ 0.2 pF, ten times the inverter input
xcc_n xn gn cap_cmim w=11.5u l=11.5u $ 0.2 pF, ten times the inverter input
xaz_p gp p2a x2p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ small, for little charge on the gate
xaz_n gn p2a x2n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ small, for little charge on the gate

* inverters at a third of int1's width, boosters refreshed on p2
xinv_p gp x2p vddi vgn vtn vgp vtp vbp vbn p2 p2b p1 p1b vdd vss cinv wi=4.8u
xinv_n gn x2n vddi vgn vtn vgp vtp vbp vbn p2 p2b p1 p1b vdd vss cinv wi=4.8u

* PMOS booster levels from vddi
xgp_diode vgp vgp vddi vddi sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of the PMOS booster device
xgp_sink vgp vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 uA
xgp_decap vgp vddi cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge
xtp_res vddi vtp vss rhigh w=0.5u l=46.5u $ 150 kOhm, 75 mV at 0.5 uA, 3 UT at 27 C to leave the cascode room
xtp_sink vtp vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 uA
xtp_decap vtp vddi cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge

* pair supply feed
xfeed vddi vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA, a third of int1's feed

* floor clamp and its replica
xclamp_source vclamp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA
xclamp_replica vclamp vclamp vfloor vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a third of the clamp
xclamp_offset vfloor refp vss rhigh w=0.5u l=49u $ 160 kOhm, lifts the floor 80 mV above refp
xclamp vdd vclamp vddi vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 uA at the floor, more below it
xclamp_decap vclamp vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, holds the clamp gate through slewing

* pair supply decoupling
xdecap vss vddi vss vss sg13_lv_nmos w=440u l=10u ng=44 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ a third of int1's decoupling

* wire loads
cw_ap ap vss 5f
cw_an an vss 5f
cw_cp cp vss 3f
cw_cn cn vss 3f
cw_xp xp vss 5f
cw_xn xn vss 5f
cw_fp fp vss 3f
cw_fn fn vss 3f
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f
cw_vddi vddi vss 10f
.ends int2
