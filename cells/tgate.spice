* Transmission gate unit

.subckt tgate a b on onb vdd vss wn=2u wp=4u l=0.13u
xn a on b vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ default 1.9 kOhm at 0.2 V, ss, -40 C, 1.08 V
xp a onb b vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ default twice the NMOS width for the 0.7 V reference
.ends tgate
