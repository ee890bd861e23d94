* StrongARM comparator with holding latch

.subckt comparator inp inn lat d db vdd vss

* tail and input pair
xtail tail lat vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ evaluates when lat falls, twice the old tail for the wider pair
xin_p fp inp tail vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 0.26 um lowers VT, so the pair still conducts at a 0.6 V input at ss, -40 C, 1.08 V
xin_n fn inn tail vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 0.26 um lowers VT, so the pair still conducts at a 0.6 V input at ss, -40 C, 1.08 V

* regenerative pair
xcross_pp outp outn fp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration gain
xcross_pn outn outp fn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration gain
xcross_np outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration gain
xcross_nn outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration gain

* reset low while lat is high
xreset_fp fp lat vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, clears the node within p1
xreset_fn fn lat vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, clears the node within p1
xreset_outp outp lat vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, clears the node within p1
xreset_outn outn lat vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, clears the node within p1

* output buffers
* Set the first inverter's trip point high so that the losing output's partial rise never reaches the latch.
xbuf_p1_n outp_b outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong PMOS, trips high
xbuf_p1_p outp_b outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong PMOS, trips high
xbuf_n1_n outn_b outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong PMOS, trips high
xbuf_n1_p outn_b outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong PMOS, trips high
xbuf_p2_n reset_bit outp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xbuf_p2_p reset_bit outp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xbuf_n2_n set_bit outn_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xbuf_n2_p set_bit outn_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter

* NOR latch, both outputs low when both inputs are high
xlat_q_pa lat_q_mid reset_bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair
xlat_q_pb q qb lat_q_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair
xlat_q_na q reset_bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xlat_q_nb q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xlat_qb_pa lat_qb_mid set_bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair
xlat_qb_pb qb q lat_qb_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair
xlat_qb_na qb set_bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xlat_qb_nb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit

* d and db drivers
xdrv_d1_n d_pre q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output stage
xdrv_d1_p d_pre q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the output stage
xdrv_d2_n d d_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 fF of switch gates
xdrv_d2_p d d_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 50 fF of switch gates
xdrv_db1_n db_pre qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output stage
xdrv_db1_p db_pre qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the output stage
xdrv_db2_n db db_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 fF of switch gates
xdrv_db2_p db db_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 50 fF of switch gates

* wire loads
cw_tail tail vss 1f
cw_fp fp vss 1f
cw_fn fn vss 1f
cw_outp outp vss 1f
cw_outn outn vss 1f
cw_q q vss 1f
cw_qb qb vss 1f
cw_d d vss 5f
cw_db db vss 5f

.ends comparator
