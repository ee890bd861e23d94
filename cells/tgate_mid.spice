* Transmission gate for mid-rail nodes

.subckt tgate_mid a b on onb vdd vss w=2u
xn a on b vss sg13_lv_nmos w={w} l=0.5u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)} $ 0.5 um lowers VT, 26.7 kOhm um worst over 0.25 to 0.7 V at ss, -40 C, 1.08 V
xp a onb b vdd sg13_lv_pmos w={w} l=0.5u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)} $ equal width, the two devices share the middle of the range
.ends tgate_mid
