* Gain-boosted class-C cascode inverter

.subckt cinv in out vddi vgn vtn vgp vtp vbp vbn refresh refreshb hold holdb vdd vss wi=14u

* input devices and cascodes
xp_in dp in vddi vddi sg13_lv_pmos w={wi} l=0.13u ng=2 as={wi/2*0.34u} ad={wi/2*0.34u} ps={2*(wi/2+0.34u)} pd={2*(wi/2+0.34u)} $ 14u gives gmp near 115 uS at 4.3 uA, ss, and vddi near 0.78 V at typical
xp_cas out cp dp vddi sg13_lv_pmos w={wi} l=0.13u ng=2 as={wi/2*0.34u} ad={wi/2*0.34u} ps={2*(wi/2+0.34u)} pd={2*(wi/2+0.34u)} $ weak inversion, needs 4 UT across it
xn_cas out cn dn vss sg13_lv_nmos w={wi} l=0.13u ng=2 as={wi/2*0.34u} ad={wi/2*0.34u} ps={2*(wi/2+0.34u)} pd={2*(wi/2+0.34u)} $ weak inversion, needs 4 UT across it
xn_in dn in vss vss sg13_lv_nmos w={wi} l=0.13u ng=2 as={wi/2*0.34u} ad={wi/2*0.34u} ps={2*(wi/2+0.34u)} pd={2*(wi/2+0.34u)} $ short L keeps VTn up, so the trip point sits mid-span

* boosters
xboost_n cn dn vgn vtn vbp refresh hold vdd vss booster_n
xboost_p cp dp vgp vtp vbn refresh refreshb hold holdb vddi vdd vss booster_p

* wire loads
cw_in in vss 3f
cw_out out vss 5f
cw_dn dn vss 2f
cw_dp dp vss 2f
cw_cn cn vss 2f
cw_cp cp vss 2f
.ends cinv
