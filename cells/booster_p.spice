* PMOS cascode booster

.subckt booster_p out sense gate vgp vtp vbn refresh refreshb hold holdb vddi vdd vss

* common-source stage and load
xamp out gate vddi vddi sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L kept short so its VSG leaves room below vddi, wide for weak inversion at the fast corner
xload out vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the replica-fed booster diode

* level shift and flying capacitor
xshift sense gate cap_cmim w=11.5u l=11.5u $ 200 fF, ten times the gate load
xfly bottom top cap_cmim w=8.1u l=8.1u $ 100 fF, half of the level shift

* charge flying capacitor between vgp and vtp
xhold_top top vgp hold holdb vdd vss tgate
xhold_bottom bottom vtp hold holdb vdd vss tgate

* share charge with level shift
xrefresh_top top gate refresh refreshb vdd vss tgate
xrefresh_bottom bottom sense refresh refreshb vdd vss tgate
.ends booster_p
