barim start-up from the supply ramp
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

* supply ramp
vvdd vdd 0 pwl(0 0 {ramp} {vdd})

* clock through 100 Ohm, started once the supply is up, as in modulator_dc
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

* zero input at the common mode, through 1 kOhm per side
vinp inp_source 0 0.45
rinp inp_source inp 1k
vinn inn_source 0 0.45
rinn inn_source inn 1k

* bias current
iibias 0 ibias 1u

xdut inp inn refp_pin refn_pin vcm_pin ibias clk dout vdd 0 barim
cload dout 0 20f

.options reltol=1e-4 method=gear
.control
save v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.vddi) v(xdut.xint2.vddi) v(xdut.vbp) v(xdut.vbn) v(xdut.xint1.vgn) v(xdut.xint1.vtn) v(xdut.xint2.vgn) v(xdut.xint2.vtn) v(xdut.xint1.cn_p) v(xdut.xint1.cn_n) v(xdut.xint1.cp_p) v(xdut.xint1.cp_n) v(xdut.xint2.cn_p) v(xdut.xint2.cn_n) v(xdut.xint2.cp_p) v(xdut.xint2.cp_n)
tran 1n 22u
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
let vddi1 = v(xdut.xint1.vddi)
let vddi2 = v(xdut.xint2.vddi)

* average the halves' booster gates, which also carry each half's own signal
let cascode_n1 = (v(xdut.xint1.cn_p) + v(xdut.xint1.cn_n)) / 2
let cascode_p1 = (v(xdut.xint1.cp_p) + v(xdut.xint1.cp_n)) / 2
let cascode_n2 = (v(xdut.xint2.cn_p) + v(xdut.xint2.cn_n)) / 2
let cascode_p2 = (v(xdut.xint2.cp_p) + v(xdut.xint2.cp_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) cm1 cm2 vddi1 vddi2 v(xdut.vbp) v(xdut.vbn) v(xdut.xint1.vgn) v(xdut.xint1.vtn) v(xdut.xint2.vgn) v(xdut.xint2.vtn) cascode_n1 cascode_p1 cascode_n2 cascode_p2
rusage cputime
.endc
.end
