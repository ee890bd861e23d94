* Power-on preset

.subckt por p1 p1b p2b preset vdd vss

* count clocks on the timer
* The timer counts clocks rather than time, so the preset holds for the same number of sampling phases after any supply ramp that ends before the clock starts.
xfill bucket p2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fills the bucket to vdd on p2, small
xbucket bucket vss cap_cmim w=8.1u l=8.1u $ 100 fF, a tenth of the timer, so the sixth share takes the timer to 0.45 vdd, past the detector's threshold
xdump bucket timer p1 p1b vdd vss tgate wn=0.5u wp=1u $ shares the bucket with the timer on p1 at any timer level, small
xtimer timer vss cap_cmim w=26u l=26u $ 1.05 pF, large against the switches' charge, so each share is a steady step

* detect the timer level
xsense_n ready_b timer vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, low crowbar current
xsense_p ready_b timer vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, low crowbar current
xready_n ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter, sharpens the edge
xready_p ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit inverter, sharpens the edge

* assert preset in p1 until the timer has run
xgate_pa gate_mid ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xgate_pb preset p1b gate_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
xgate_na preset ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xgate_nb preset p1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
.ends por
