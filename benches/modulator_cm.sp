barim modulator at half-scale DC and a chosen input common mode
.include ../cells/tgate.spice
.include ../cells/booster_n.spice
.include ../cells/booster_p.spice
.include ../cells/cinv.spice
.include ../cells/bias.spice
.include ../cells/por.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/comparator.spice
.include ../cells/phases.spice
.include ../cells/barim.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.param ramp=2u
.param period=500n
.param incm=0.45

* supply ramp
vvdd vdd 0 pwl(0 0 {ramp} {vdd})

* clock through 100 Ohm, started once the supply is up
* A plain pulse source that starts after the ramp replaces a behavioural source that followed
* the supply, because the latter stopped the slow run with "timestep too small" on clk.
vclock clock_source 0 pulse(0 {vdd} {ramp+period/2} 1n 1n {period/2-1n} {period})
rclock clock_source clk 100

* references through 50 Ohm with 10 pF
vrefp refp 0 0.7
rrefp refp refp_pin 50
crefp refp_pin 0 10p
vrefn refn 0 0.2
rrefn refn refn_pin 50
crefn refn_pin 0 10p
vvcm vcm 0 0.3
rvcm vcm vcm_pin 50
cvcm vcm_pin 0 10p

* half-scale input, 0.25 V differential about incm, through 1 kOhm per side
vinp inp_source 0 {incm+0.125}
rinp inp_source inp 1k
vinn inn_source 0 {incm-0.125}
rinn inn_source inn 1k

* bias current
iibias 0 ibias 1u

xdut inp inn refp_pin refn_pin vcm_pin ibias clk dout vdd 0 barim
cload dout 0 20f

.options reltol=1e-4 method=gear
.control
save v(clk) v(dout) v(vdd) i(vvdd) v(refp) i(vrefp) v(refn) i(vrefn) v(vcm) i(vvcm) v(ibias)
save v(xdut.p1) v(xdut.p2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* let the step grow to 5 ns between the clock edges
* A longer maximum step saves little, because the steps that the edges reject stay as many.
tran 1n 75u 0 5n
set wr_singlescale
set wr_vecnames
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
wrdata modulator_cm.txt v(clk) v(dout) v(vdd) i(vvdd) v(refp) i(vrefp) v(refn) i(vrefn) v(vcm) i(vvcm) v(ibias) v(xdut.p1) v(xdut.p2) cm1 cm2
rusage cputime
.endc
.end
