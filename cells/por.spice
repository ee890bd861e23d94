* Power-on preset

.subckt por p1b vbp preset presetb vdd vss

* timer
xcharge timer vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of the 1 uA vbp unit, so a small capacitor spans the ramp and a few clocks
xtimer timer vss cap_cmim w=27u l=27u $ 1.1 pF, which holds the preset for four to six sampling phases after a 2 us ramp

* level detector
* Both devices are long to limit the crowbar current while the timer passes the threshold slowly.
xsense_n ready_b timer vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, low crowbar current
xsense_p ready_b timer vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, low crowbar current
xready_n ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter, sharpens the slow edge
xready_p ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter, sharpens the slow edge

* preset in p1 until the timer has run
xgate_pa gate_mid ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xgate_pb preset p1b gate_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xgate_na preset ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xgate_nb preset p1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xdrive_n presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter, two PMOS switch gates
xdrive_p presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter, two PMOS switch gates
.ends por
