* Two-phase clock generator

.subckt phases clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss

* clock input
xin1_n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xin1_p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xin2_n clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xin2_p clkd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter

* cross-coupled request gates
xnor1_pa nor1_mid clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xnor1_pb req1 p2 nor1_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xnor1_na req1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xnor1_nb req1 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xnor2_pa nor2_mid clkd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xnor2_pb req2 p1 nor2_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xnor2_na req2 clkd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xnor2_nb req2 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit

* phase 1 delay chain
xdly1a_n ramp1a_in req1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly1a_p ramp1a_in req1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xr1a ramp1a_in ramp1a vss rppd w=0.5u l=38u $ 20 kOhm with 198 fF sets the non-overlap gap
xc1a ramp1a vss cap_cmim w=11.5u l=11.5u $ 198 fF
xdly1b_n early1 ramp1a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly1b_p early1 ramp1a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xdly1c_n ramp1b_in early1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly1c_p ramp1b_in early1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xr1b ramp1b_in ramp1b vss rppd w=0.5u l=38u $ 20 kOhm with 198 fF sets the advance
xc1b ramp1b vss cap_cmim w=11.5u l=11.5u $ 198 fF
xdly1d_n late1 ramp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly1d_p late1 ramp1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter

* advanced phase 1 gate
xadv1_na adv1_b early1 adv1_mid vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, delays the rise behind the plain phase
xadv1_nb adv1_mid late1 vss vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, delays the rise behind the plain phase
xadv1_pa adv1_b early1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xadv1_pb adv1_b late1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xadv1_n adv1 adv1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xadv1_p adv1 adv1_b vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, delays the rise behind the plain phase

* p1 and p1b drivers
xpre_p1_n p1_pre late1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one output stage
xpre_p1_p p1_pre late1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one output stage
xtg_p1_n late1 vdd p1_tg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches the predriver delay
xtg_p1_p late1 vss p1_tg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches the predriver delay
xdrv_p1_n p1 p1_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p1_p p1 p1_pre vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow
xdrv_p1b_n p1b p1_tg vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p1b_p p1b p1_tg vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow

* p1a and p1ab drivers
xpre_p1a_n p1a_pre adv1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one output stage
xpre_p1a_p p1a_pre adv1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one output stage
xtg_p1a_n adv1 vdd p1a_tg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches the predriver delay
xtg_p1a_p adv1 vss p1a_tg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches the predriver delay
xdrv_p1a_n p1a p1a_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p1a_p p1a p1a_pre vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow
xdrv_p1ab_n p1ab p1a_tg vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p1ab_p p1ab p1a_tg vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow

* phase 2 delay chain
xdly2a_n ramp2a_in req2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly2a_p ramp2a_in req2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xr2a ramp2a_in ramp2a vss rppd w=0.5u l=38u $ 20 kOhm with 198 fF sets the non-overlap gap
xc2a ramp2a vss cap_cmim w=11.5u l=11.5u $ 198 fF
xdly2b_n early2 ramp2a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly2b_p early2 ramp2a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xdly2c_n ramp2b_in early2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly2c_p ramp2b_in early2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter
xr2b ramp2b_in ramp2b vss rppd w=0.5u l=38u $ 20 kOhm with 198 fF sets the advance
xc2b ramp2b vss cap_cmim w=11.5u l=11.5u $ 198 fF
xdly2d_n late2 ramp2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
xdly2d_p late2 ramp2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter

* advanced phase 2 gate
xadv2_na adv2_b early2 adv2_mid vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, delays the rise behind the plain phase
xadv2_nb adv2_mid late2 vss vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, delays the rise behind the plain phase
xadv2_pa adv2_b early2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xadv2_pb adv2_b late2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xadv2_n adv2 adv2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xadv2_p adv2 adv2_b vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, delays the rise behind the plain phase

* p2 and p2b drivers
xpre_p2_n p2_pre late2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one output stage
xpre_p2_p p2_pre late2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one output stage
xtg_p2_n late2 vdd p2_tg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches the predriver delay
xtg_p2_p late2 vss p2_tg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches the predriver delay
xdrv_p2_n p2 p2_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p2_p p2 p2_pre vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow
xdrv_p2b_n p2b p2_tg vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p2b_p p2b p2_tg vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow

* p2a and p2ab drivers
xpre_p2a_n p2a_pre adv2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one output stage
xpre_p2a_p p2a_pre adv2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one output stage
xtg_p2a_n adv2 vdd p2a_tg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches the predriver delay
xtg_p2a_p adv2 vss p2a_tg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches the predriver delay
xdrv_p2a_n p2a p2a_pre vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p2a_p p2a p2a_pre vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow
xdrv_p2ab_n p2ab p2a_tg vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 300 fF edge under 1 ns at slow
xdrv_p2ab_p p2ab p2a_tg vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 300 fF edge under 1 ns at slow

* wire loads
cw_clkb clkb vss 2f
cw_clkd clkd vss 2f
cw_req1 req1 vss 2f
cw_req2 req2 vss 2f
cw_early1 early1 vss 2f
cw_early2 early2 vss 2f
cw_late1 late1 vss 2f
cw_late2 late2 vss 2f
cw_adv1 adv1 vss 2f
cw_adv2 adv2 vss 2f
cw_p1 p1 vss 5f
cw_p1b p1b vss 5f
cw_p1a p1a vss 5f
cw_p1ab p1ab vss 5f
cw_p2 p2 vss 5f
cw_p2b p2b vss 5f
cw_p2a p2a vss 5f
cw_p2ab p2ab vss 5f

.ends phases
