* Gain-boosted class-C cascode inverter

* The drawn int1 uses this cell, so it holds no estimated wire loads. Its inner nets are ports, and the schematic-only int2 loads them.
.subckt cinv in out vddi vgn vtn vgp vtp vbp vbn refresh refreshb hold holdb vdd vss dn dp cn cp gate_n gate_p wn=8u wp=20u wc=32u ngn=2 ngp=4 ngc=4

* input devices and cascodes
xp_in dp in vddi vddi sg13_lv_pmos w={wp} l=0.5u ng={ngp} as={wp/ngp*(0.34u+(ngp-1)/2*0.38u)} ad={wp/ngp*(0.34u+(ngp-1)/2*0.38u)} ps={2*(wp/ngp*((ngp-1)/2+1)+0.34u+(ngp-1)/2*0.38u)} pd={2*(wp/ngp*((ngp-1)/2+1)+0.34u+(ngp-1)/2*0.38u)} $ 0.5 um for the lowest VTp at slow, width sets VSGp against VGSn at the fast floor
xp_cas out cp dp vddi sg13_lv_pmos w={wc} l=0.13u ng={ngc} as={wc/ngc*(0.34u+(ngc-1)/2*0.38u)} ad={wc/ngc*(0.34u+(ngc-1)/2*0.38u)} ps={2*(wc/ngc*((ngc-1)/2+1)+0.34u+(ngc-1)/2*0.38u)} pd={2*(wc/ngc*((ngc-1)/2+1)+0.34u+(ngc-1)/2*0.38u)} $ wide, so its VDsat stays near 4 UT at the fast floor current
xn_cas out cn dn vss sg13_lv_nmos w={wc} l=0.13u ng={ngc} as={wc/ngc*(0.34u+(ngc-1)/2*0.38u)} ad={wc/ngc*(0.34u+(ngc-1)/2*0.38u)} ps={2*(wc/ngc*((ngc-1)/2+1)+0.34u+(ngc-1)/2*0.38u)} pd={2*(wc/ngc*((ngc-1)/2+1)+0.34u+(ngc-1)/2*0.38u)} $ wide, so its VDsat stays near 4 UT at the fast floor current
xn_in dn in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} as={wn/ngn*(0.34u+(ngn-1)/2*0.38u)} ad={wn/ngn*(0.34u+(ngn-1)/2*0.38u)} ps={2*(wn/ngn*((ngn-1)/2+1)+0.34u+(ngn-1)/2*0.38u)} pd={2*(wn/ngn*((ngn-1)/2+1)+0.34u+(ngn-1)/2*0.38u)} $ 0.13 um for the highest VTn, which the low output half needs at fast

* boosters
xboost_n cn dn gate_n vgn vtn vbp refresh hold vdd vss booster_n
xboost_p cp dp gate_p vgp vtp vbn refresh refreshb hold holdb vddi vdd vss booster_p
.ends cinv
