* Transmission gate unit

.subckt tgate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.9 kOhm at 0.2 V, ss, -40 C, 1.08 V
xp a onb b vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS width for the 0.7 V reference
.ends tgate
