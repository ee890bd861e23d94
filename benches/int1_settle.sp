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
.param step=16256n
.options method=gear reltol=1e-4
.tran 1n 19.5u uic

* supply and bias
* Ramp the supply from a discharged start, with no operating point, so no held node starts where a fallback left it.
vdd vdd 0 pwl(0 0 200n {vdd})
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
* Clocks 0 to 31 hold the state while vddi and the booster level shifts settle, and the step comes in clock 32. After it p1 stays low and p2 stays on until the output is flat.
vp1 p1 0 pulse(0 {vdd} 5n 1n 1n 239n 500n 33)
vp1b p1b 0 pulse({vdd} 0 5n 1n 1n 239n 500n 33)
vp1a p1a 0 pulse(0 {vdd} 5n 1n 1n 236n 500n 33)
vp1ab p1ab 0 pulse({vdd} 0 5n 1n 1n 236n 500n 33)
vp2 p2 p2_clock pwl(0 0 {step-1n} 0 {step} {vdd})
vp2_clock p2_clock 0 pulse(0 {vdd} 255n 1n 1n 239n 500n 32)
vp2b p2b p2b_clock pwl(0 0 {step-1n} 0 {step} {-vdd})
vp2b_clock p2b_clock 0 pulse({vdd} 0 255n 1n 1n 239n 500n 32)
vp2a p2a p2a_clock pwl(0 0 {step-1n} 0 {step} {vdd})
vp2a_clock p2a_clock 0 pulse(0 {vdd} 255n 1n 1n 236n 500n 32)
vp2ab p2ab p2ab_clock pwl(0 0 {step-1n} 0 {step} {-vdd})
vp2ab_clock p2ab_clock 0 pulse({vdd} 0 255n 1n 1n 236n 500n 32)

* full-scale input, held by the loop until clock 32, then against the opposite reference
vinp inp_source 0 0.7
vinn inn_source 0 0.2
rinp inp_source inp 1k
rinn inn_source inn 1k
vd d 0 pwl(0 {vdd} 16099n {vdd} 16100n 0)
vdb db 0 pwl(0 0 16099n 0 16100n {vdd})

* int1's own supply pin, for its current
vsupply_int1 vdd vdd_int1 0

* integrator under test, loaded by int2, power-on preset off
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab 0 vbp vbn vdd_int1 0 int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int2
cload_p x2p 0 20f
cload_n x2n 0 20f

.control
save v(x1p) v(x1n) v(xint1.gp) v(xint1.gn) v(xint1.vddi) v(p2) v(vdd) i(vsupply_int1)

* hold at loose tolerance, then tighten for the step clock
* The hold runs at reltol 1e-4, and from clock 32 on, which holds the step, at reltol 1e-6 and vntol 1 nV.
* Change the tolerance only at a stop inside the run that the .tran line starts, because ngspice applies an option given before resume to such a run alone, and a run started by the tran command keeps the tolerance it started with.
stop when time > 16u
run
option reltol=1e-6 vntol=1e-9
delete all
resume

* find the step and the final value
let failed = 0
let half_supply = v(vdd)[0] / 2
let step_start = -1e30
let output = v(x1p) - v(x1n)
let initial = -1e30
let final = -1e30
meas tran step_start when v(p2)=$&half_supply rise=33
meas tran initial find output at=16240n
meas tran final avg output from=19.3u to=19.5u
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
meas tran supply_lowest min v(xint1.vddi) from=$&step_start to=19u
meas tran supply_final avg v(xint1.vddi) from=19.3u to=19.5u
let supply_error = abs(v(xint1.vddi) - supply_final)
let supply_settled = -1e30
meas tran supply_settled when supply_error=1m cross=last
let supply_200 = -1e30
let t_200 = step_start + 200n
meas tran supply_200 find v(xint1.vddi) at=$&t_200
if supply_200 < -1e29
  let failed = 1
end

* int1's supply current over the clock before the step
* The current is read at int1's own supply pin rather than at its feed and pass devices, because an extracted netlist has no device names.
let supply_current = -1e30
let t_clock = step_start - 500n
meas tran supply_current avg i(vsupply_int1) from=$&t_clock to=$&step_start
if supply_current < -1e29
  let failed = 1
end

* autozero error at the end of the last sampling phase
let autozero_p = -1e30
let autozero_n = -1e30
let gate_p = -1e30
let gate_n = -1e30
meas tran autozero_p find v(x1p) at=16240n
meas tran autozero_n find v(x1n) at=16240n
meas tran gate_p find v(xint1.gp) at=16240n
meas tran gate_n find v(xint1.gn) at=16240n
if autozero_p < -1e29
  let failed = 1
end
if autozero_n < -1e29
  let failed = 1
end
if gate_p < -1e29
  let failed = 1
end
if gate_n < -1e29
  let failed = 1
end

* print settling and vddi
if failed = 0
  let t_ns = (last_exit - step_start) * 1e9
  let step_v = final - initial
  let droop_mv = (supply_before - supply_lowest) * 1e3
  echo "step_v = $&step_v"
  echo "vddi_before = $&supply_before"
  echo "vddi_final = $&supply_final"
  echo "vddi_droop_mv = $&droop_mv"
  let error_200_mv = (supply_200 - supply_final) * 1e3
  echo "vddi_200ns = $&supply_200"
  echo "vddi_error_200ns_mv = $&error_200_mv"
  let supply_ua = abs(supply_current) * 1e6
  echo "int1_supply_ua = $&supply_ua"
  let autozero_error_p_uv = (gate_p - autozero_p) * 1e6
  let autozero_error_n_uv = (gate_n - autozero_n) * 1e6
  echo "autozero_error_p_uv = $&autozero_error_p_uv"
  echo "autozero_error_n_uv = $&autozero_error_n_uv"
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
