* Bias distribution

.subckt bias ibias vbp vbn vdd vss

* input diode
xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long and narrow, so ibias stays above 0.3 V at ff, 85 C
cw_ibias ibias vss 5f

* PMOS reference
xsink vbp ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA, copy of the input diode
xpdiode vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA, unit for every vdd-side source
cw_vbp vbp vss 10f

* NMOS reference
xnsource vbn vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
xndiode vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit for every vss-side sink
cw_vbn vbn vss 10f

.ends bias
