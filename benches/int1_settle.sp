* int1 settling after a full-scale step

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/tgate.spice
.include ../cells/booster_n.spice
.include ../cells/booster_p.spice
.include ../cells/bias.spice
.include ../cells/cinv.spice
.include ../cells/int1.spice
.include ../cells/int2.spice

.param vdd=1.2
.options method=gear reltol=1e-6 vntol=1e-9

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vbp vbn vdd 0 bias

* references
vrefp refp_source 0 0.7
rrefp refp_source refp 50
crefp refp 0 10p
vrefn refn_source 0 0.2
rrefn refn_source refn 50
crefn refn 0 10p
vvcm vcm_source 0 0.3
rvcm vcm_source vcm 50
cvcm vcm 0 10p

* phases, 2 MHz, p1 while the clock is high
* The clock stops low in clock 4, so its integration phase stays on until the output is flat.
vp1 p1 0 pwl(0 0 5n 0 6n {vdd} 245n {vdd} 246n 0 505n 0 506n {vdd} 745n {vdd} 746n 0 1005n 0 1006n {vdd} 1245n {vdd} 1246n 0 1505n 0 1506n {vdd} 1745n {vdd} 1746n 0 2005n 0 2006n {vdd} 2245n {vdd} 2246n 0)
vp1b p1b 0 pwl(0 {vdd} 5n {vdd} 6n 0 245n 0 246n {vdd} 505n {vdd} 506n 0 745n 0 746n {vdd} 1005n {vdd} 1006n 0 1245n 0 1246n {vdd} 1505n {vdd} 1506n 0 1745n 0 1746n {vdd} 2005n {vdd} 2006n 0 2245n 0 2246n {vdd})
vp1a p1a 0 pwl(0 0 5n 0 6n {vdd} 242n {vdd} 243n 0 505n 0 506n {vdd} 742n {vdd} 743n 0 1005n 0 1006n {vdd} 1242n {vdd} 1243n 0 1505n 0 1506n {vdd} 1742n {vdd} 1743n 0 2005n 0 2006n {vdd} 2242n {vdd} 2243n 0)
vp1ab p1ab 0 pwl(0 {vdd} 5n {vdd} 6n 0 242n 0 243n {vdd} 505n {vdd} 506n 0 742n 0 743n {vdd} 1005n {vdd} 1006n 0 1242n 0 1243n {vdd} 1505n {vdd} 1506n 0 1742n 0 1743n {vdd} 2005n {vdd} 2006n 0 2242n 0 2243n {vdd})
vp2 p2 0 pwl(0 0 255n 0 256n {vdd} 495n {vdd} 496n 0 755n 0 756n {vdd} 995n {vdd} 996n 0 1255n 0 1256n {vdd} 1495n {vdd} 1496n 0 1755n 0 1756n {vdd} 1995n {vdd} 1996n 0 2255n 0 2256n {vdd})
vp2b p2b 0 pwl(0 {vdd} 255n {vdd} 256n 0 495n 0 496n {vdd} 755n {vdd} 756n 0 995n 0 996n {vdd} 1255n {vdd} 1256n 0 1495n 0 1496n {vdd} 1755n {vdd} 1756n 0 1995n 0 1996n {vdd} 2255n {vdd} 2256n 0)
vp2a p2a 0 pwl(0 0 255n 0 256n {vdd} 492n {vdd} 493n 0 755n 0 756n {vdd} 992n {vdd} 993n 0 1255n 0 1256n {vdd} 1492n {vdd} 1493n 0 1755n 0 1756n {vdd} 1992n {vdd} 1993n 0 2255n 0 2256n {vdd})
vp2ab p2ab 0 pwl(0 {vdd} 255n {vdd} 256n 0 492n 0 493n {vdd} 755n {vdd} 756n 0 992n 0 993n {vdd} 1255n {vdd} 1256n 0 1492n 0 1493n {vdd} 1755n {vdd} 1756n 0 1992n 0 1993n {vdd} 2255n {vdd} 2256n 0)

* full-scale input, held by the loop until clock 4, then against the opposite reference
vinp inp_source 0 0.7
vinn inn_source 0 0.2
rinp inp_source inp 1k
rinn inn_source inn 1k
vd d 0 pwl(0 {vdd} 2099n {vdd} 2100n 0)
vdb db 0 pwl(0 0 2099n 0 2100n {vdd})

* integrator under test, loaded by int2
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int2
cload_p x2p 0 20f
cload_n x2n 0 20f

.control
save v(x1p) v(x1n) v(xint1.vddi) v(p2) v(vdd)
tran 1n 5.5u

* find the step and the final value
let failed = 0
let half_supply = v(vdd)[0] / 2
let step_start = -1e30
let output = v(x1p) - v(x1n)
let initial = -1e30
let final = -1e30
meas tran step_start when v(p2)=$&half_supply rise=5
meas tran initial find output at=2240n
meas tran final avg output from=5.3u to=5.5u
if step_start < 0
  let failed = 1
end
if initial < -1e29
  let failed = 1
end
if final < -1e29
  let failed = 1
end

* time of the last exit from the 0.01% band
let band = 1e-4 * abs(final - initial)
let error = abs(output - final)
let last_exit = -1e30
meas tran last_exit when error=$&band cross=last
if last_exit < step_start
  let failed = 1
end

* droop and recovery of vddi
let supply_before = -1e30
let supply_lowest = -1e30
let supply_final = -1e30
meas tran supply_before find v(xint1.vddi) at=$&step_start
meas tran supply_lowest min v(xint1.vddi) from=$&step_start to=5u
meas tran supply_final avg v(xint1.vddi) from=5.3u to=5.5u
let supply_error = abs(v(xint1.vddi) - supply_final)
let supply_settled = -1e30
meas tran supply_settled when supply_error=1m cross=last

* print settling and vddi
if failed = 0
  let t_ns = (last_exit - step_start) * 1e9
  let step_v = final - initial
  let droop_mv = (supply_before - supply_lowest) * 1e3
  echo "step_v = $&step_v"
  echo "vddi_before = $&supply_before"
  echo "vddi_final = $&supply_final"
  echo "vddi_droop_mv = $&droop_mv"
  if supply_settled > step_start
    let recovery_ns = (supply_settled - step_start) * 1e9
    echo "vddi_recovery_ns = $&recovery_ns"
  end
  echo "t_ns = $&t_ns"
else
  echo "int1_settle: a measurement failed, no figure printed"
end
.endc
.end
