* Second integrator

.subckt int2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd vss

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
xaz_p gp p2a x2p vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um for its lower VT, about 10 kOhm at the 0.5 V trip point at slow
xaz_n gn p2a x2n vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um for its lower VT, about 10 kOhm at the 0.5 V trip point at slow

* inverters at a third of int1's width, boosters refreshed on p2
xinv_p gp x2p vddi vgn vtn vgp vtp vbb_n vbb_p p2 p2b p1 p1b vdd vss dn_p dp_p cn_p cp_p gboost_n_p gboost_p_p cinv wn=2.7u wp=6.7u wc=10.7u ngn=1 ngp=2 ngc=2
xinv_n gn x2n vddi vgn vtn vgp vtp vbb_n vbb_p p2 p2b p1 p1b vdd vss dn_n dp_n cn_n cp_n gboost_n_n gboost_p_n cinv wn=2.7u wp=6.7u wc=10.7u ngn=1 ngp=2 ngc=2

* replica inverter
xrep_p trip trip vddi vddi sg13_lv_pmos w=1.7u l=0.5u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ a quarter of the input PMOS, input tied to output
xrep_n trip trip vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ a quarter of the input NMOS, so trip is the pair's trip point

* NMOS drain target from a replica held at the edge of saturation
xtn_source gtn trip vddi vddi sg13_lv_pmos w=1.7u l=0.5u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ copy of the replica PMOS at its own VSD, carries the replica current
xtn_top gtn gtn vtn vss sg13_lv_nmos w=9.1u l=0.13u ng=1 as=3.094p ad=3.094p ps=18.88u pd=18.88u $ 13 times the bottom device, which then runs at 93% of its saturated current
xtn_bottom vtn gtn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ replica NMOS copy, at the input devices' current density
xtn_decap vtn vss cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge

* PMOS drain target, the same from vddi
xtp_sink gtp trip vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ copy of the replica NMOS at its own VDS, carries the replica current
xtp_top gtp gtp vtp vddi sg13_lv_pmos w=22.1u l=0.5u ng=4 as=5.857p ad=4.199p ps=35.27u pd=23.62u $ 13 times the bottom device
xtp_bottom vtp gtp vddi vddi sg13_lv_pmos w=1.7u l=0.5u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ replica PMOS copy, at the input devices' current density
xtp_decap vtp vddi cap_cmim w=18.2u l=18.2u $ 0.5 pF against the flying capacitors' charge

* booster currents from the replica current
xbb_sink vbb_n trip vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ the replica current
xbb_diode vbb_n vbb_n vdd vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ three booster_n loads, so each gets a third of the replica current, a twelfth of one inverter's
xbbp_source vbb_p vbb_n vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half a booster current, for the PMOS booster's margin in the sampling phase at fast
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
xfeed vddi vfeed vdd vdd sg13_lv_pmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u $ 7 uA, so the pair still settles within p1 at slow after the divider and bias branches take 2.4 uA

* floor reference
* The floor is a fixed ratio of refp, so neither the pair current nor the resistor corner moves it.
xfloor_top vddi vsense vss rhigh w=0.5u l=62u $ 200 kOhm, with the bottom resistor puts the floor at 9/7 of refp, 0.90 V
xfloor_bottom vsense vss vss rhigh w=0.5u l=217u $ 700 kOhm, 1 uA from vddi at the floor

* floor error amplifier and pass device
xerr_tail tail vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 uA, half of int1's
xerr_sense erra vsense tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, compares the divided vddi with refp
xerr_ref vpass refp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches the sense device
xerr_load erra erra vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode load
xpass_offset vpass vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA taken from the 1.5 uA tail, as in int1
xpass_diode vpass vpass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass mirror unit, low impedance keeps the gate pole far above the vddi pole
xpass vddi vpass vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ 60 units, up to 60 uA at the fast floor

* pair supply decoupling
xdecap vss vddi vss vss sg13_lv_nmos w=440u l=10u ng=44 as=86.6p ad=83.6p ps=477.3u pd=456.7u $ a third of int1's decoupling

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

* wire loads of the inverters and their boosters
cw_inv_in_p gp vss 3f
cw_inv_out_p x2p vss 5f
cw_dn_p dn_p vss 2f
cw_dp_p dp_p vss 2f
cw_cn_p cn_p vss 2f
cw_cp_p cp_p vss 2f
cw_gboost_n_p gboost_n_p vss 2f
cw_boost_out_n_p cn_p vss 3f
cw_gboost_p_p gboost_p_p vss 2f
cw_boost_out_p_p cp_p vss 3f
cw_inv_in_n gn vss 3f
cw_inv_out_n x2n vss 5f
cw_dn_n dn_n vss 2f
cw_dp_n dp_n vss 2f
cw_cn_n cn_n vss 2f
cw_cp_n cp_n vss 2f
cw_gboost_n_n gboost_n_n vss 2f
cw_boost_out_n_n cn_n vss 3f
cw_gboost_p_n gboost_p_n vss 2f
cw_boost_out_p_n cp_n vss 3f
.ends int2
