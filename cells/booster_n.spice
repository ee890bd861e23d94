* NMOS cascode booster

.subckt booster_n out sense gate vgn vtn vbp refresh hold vdd vss

* common-source stage and load
xamp out gate vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L for gain, wide so it stays in weak inversion at the fast corner's booster current
xload out vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the replica-fed booster diode

* level shift and flying capacitor
xshift gate sense cap_cmim w=11.5u l=11.5u $ 200 fF, ten times the gate load
xfly top bottom cap_cmim w=8.1u l=8.1u $ 100 fF, half of the level shift

* charge flying capacitor between vgn and vtn
xhold_top top hold vgn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, so little charge reaches the gate
xhold_bottom bottom hold vtn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, nodes near vss

* share charge with level shift
xrefresh_top top refresh gate vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, so little charge reaches the gate
xrefresh_bottom bottom refresh sense vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, nodes near vss
.ends booster_n
