* int1 inverter gain over the output swing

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
.options method=gear reltol=1e-4
.tran 1n 18.5u uic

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
vp1 p1 0 pulse(0 {vdd} 5n 1n 1n 239n 500n)
vp1b p1b 0 pulse({vdd} 0 5n 1n 1n 239n 500n)
vp1a p1a 0 pulse(0 {vdd} 5n 1n 1n 236n 500n)
vp1ab p1ab 0 pulse({vdd} 0 5n 1n 1n 236n 500n)
vp2 p2 0 pulse(0 {vdd} 255n 1n 1n 239n 500n)
vp2b p2b 0 pulse({vdd} 0 255n 1n 1n 239n 500n)
vp2a p2a 0 pulse(0 {vdd} 255n 1n 1n 236n 500n)
vp2ab p2ab 0 pulse({vdd} 0 255n 1n 1n 236n 500n)

* charge steps, one clock each
* Clocks 0 to 31 hold the state at the trip point while vddi and the boosters settle, 32 and 33 move half P down by 0.1 V and 0.05 V, 34 to 36 move it up by 0.1 V each.
* The hold is long because each booster level shift closes only a third of its error per refresh, and the output common mode drifts until it has.
.param first=16u
vinp inp_source 0 pwl(0 0.7 {first-2n} 0.7 {first} 0.2 {first+498n} 0.2 {first+500n} 0.45 {first+998n} 0.45 {first+1u} 0.7)
vinn inn_source 0 pwl(0 0.2 {first-2n} 0.2 {first} 0.7 {first+498n} 0.7 {first+500n} 0.45 {first+998n} 0.45 {first+1u} 0.2)
rinp inp_source inp 1k
rinn inn_source inn 1k
vd d 0 pwl(0 {vdd} {first+1099n} {vdd} {first+1100n} 0)
vdb db 0 pwl(0 0 {first+1099n} 0 {first+1100n} {vdd})

* known vddi change with no output step
* Clock 30 gives each half's gate shift over one clock with no output step, which holds the booster refresh offset. A 10 uA pulse into vddi during p2 of clock 31 adds a known vddi change, and the opposite pulse on p1 of clock 32 puts vddi back before the steps.
ivddi 0 xint1.vddi pwl(0 0 {first-245n} 0 {first-244n} 10u {first-6n} 10u {first-5n} 0 {first+5n} 0 {first+6n} -10u {first+244n} -10u {first+245n} 0)

* integrator under test, loaded by int2, power-on preset off
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab 0 vbp vbn vdd 0 int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int2
cload_p x2p 0 20f
cload_n x2n 0 20f

.control
save v(x1p) v(x1n) v(xint1.gp) v(xint1.gn) v(xint1.vddi) v(xint1.dn_p) v(xint1.dp_p) v(xint1.dn_n) v(xint1.dp_n) @n.xint1.xinv_p.xn_in.nsg13_lv_nmos[vdss] @n.xint1.xinv_p.xn_cas.nsg13_lv_nmos[vdss] @n.xint1.xinv_p.xp_cas.nsg13_lv_pmos[vdss] @n.xint1.xinv_p.xp_in.nsg13_lv_pmos[vdss] @n.xint1.xinv_n.xn_in.nsg13_lv_nmos[vdss] @n.xint1.xinv_n.xn_cas.nsg13_lv_nmos[vdss] @n.xint1.xinv_n.xp_cas.nsg13_lv_pmos[vdss] @n.xint1.xinv_n.xp_in.nsg13_lv_pmos[vdss]

* hold at loose tolerance, then tighten for the measured clocks
* The hold runs at reltol 1e-4 up to 10 us and 1e-5 up to 14 us, and from clock 28 on at reltol 1e-6 and vntol 1 nV. Each tighter stage lasts at least eight clocks, so the held charges recover from the looser stage before the quiet clock.
* Change the tolerance only at a stop inside the run that the .tran line starts, because ngspice applies an option given before resume to such a run alone, and a run started by the tran command keeps the tolerance it started with.
stop when time > 10u
run
option reltol=1e-5
delete all
stop when time > 14u
resume
option reltol=1e-6 vntol=1e-9
delete all
resume

* sample at the end of p1 and of p2 in each clock used
* The end sample is taken 2 ns before p2a falls, when int2 samples x1, because that edge kicks x1 through int2's switches.
let reference_offset = 240n
let end_offset = 490n
let failed = 0
foreach clock 30 31 33 36
  let t_ref = $clock * 500n + reference_offset
  let t_end = $clock * 500n + end_offset
  foreach node x1p x1n xint1.gp xint1.gn xint1.vddi
    let start_{$clock}_$node = -1e30
    let stop_{$clock}_$node = -1e30
    meas tran start_{$clock}_$node find v($node) at=$&t_ref
    meas tran stop_{$clock}_$node find v($node) at=$&t_end
  end
end
foreach clock 33 36
  let t_end = $clock * 500n + end_offset
  foreach node xint1.dn_p xint1.dp_p xint1.dn_n xint1.dp_n
    let stop_{$clock}_$node = -1e30
    meas tran stop_{$clock}_$node find v($node) at=$&t_end
  end
end


* read each stacked device's saturation voltage from its operating point
* An extracted netlist has no device names, so these reads fail there and only the gain is printed.
let vdsat_read = 1
foreach clock 33 36
  let t_end = $clock * 500n + end_offset
  foreach half p n
    let vdsat_{$clock}_{$half}_xn_in = -1e30
    meas tran vdsat_{$clock}_{$half}_xn_in find @n.xint1.xinv_{$half}.xn_in.nsg13_lv_nmos[vdss] at=$&t_end
    let value = vdsat_{$clock}_{$half}_xn_in
    if value < -1e29
      let vdsat_read = 0
    end
    let vdsat_{$clock}_{$half}_xn_cas = -1e30
    meas tran vdsat_{$clock}_{$half}_xn_cas find @n.xint1.xinv_{$half}.xn_cas.nsg13_lv_nmos[vdss] at=$&t_end
    let value = vdsat_{$clock}_{$half}_xn_cas
    if value < -1e29
      let vdsat_read = 0
    end
    let vdsat_{$clock}_{$half}_xp_cas = -1e30
    meas tran vdsat_{$clock}_{$half}_xp_cas find @n.xint1.xinv_{$half}.xp_cas.nsg13_lv_pmos[vdss] at=$&t_end
    let value = vdsat_{$clock}_{$half}_xp_cas
    if value < -1e29
      let vdsat_read = 0
    end
    let vdsat_{$clock}_{$half}_xp_in = -1e30
    meas tran vdsat_{$clock}_{$half}_xp_in find @n.xint1.xinv_{$half}.xp_in.nsg13_lv_pmos[vdss] at=$&t_end
    let value = vdsat_{$clock}_{$half}_xp_in
    if value < -1e29
      let vdsat_read = 0
    end
  end
end
* remove each half's own vddi sensitivity
foreach half p n
  let quiet_gate = stop_30_xint1.g{$half} - start_30_xint1.g{$half}
  let quiet_supply = stop_30_xint1.vddi - start_30_xint1.vddi
  let moved_gate = stop_31_xint1.g{$half} - start_31_xint1.g{$half}
  let moved_supply = stop_31_xint1.vddi - start_31_xint1.vddi
  let shift_{$half} = (moved_gate - quiet_gate) / (moved_supply - quiet_supply)
  let offset_{$half} = quiet_gate - shift_{$half} * quiet_supply
  foreach clock 33 36
    let trip = start_{$clock}_xint1.g{$half} + offset_{$half} + shift_{$half} * (stop_{$clock}_xint1.vddi - start_{$clock}_xint1.vddi)
    let swing_{$clock}_{$half} = stop_{$clock}_x1{$half} - trip
    let gain_{$clock}_{$half} = swing_{$clock}_{$half} / (trip - stop_{$clock}_xint1.g{$half})
  end
end

* check every sample
let lowest = 1e30
foreach clock 30 31 33 36
  foreach node x1p x1n xint1.gp xint1.gn xint1.vddi
    let first = start_{$clock}_$node
    let last = stop_{$clock}_$node
    if first < -1e29
      let failed = 1
    end
    if last < -1e29
      let failed = 1
    end
  end
end

* print gains and conditions
if failed = 0
  echo "vddi_shift_p = $&shift_p"
  echo "vddi_shift_n = $&shift_n"
  echo "clock_offset_p = $&offset_p"
  echo "clock_offset_n = $&offset_n"
  foreach clock 33 36
    foreach half p n
      let gain = gain_{$clock}_{$half}
      let gain_db = 0
      if gain > 0
        let gain_db = 20 * log10(gain)
      end
      if gain_db < lowest
        let lowest = gain_db
      end
      echo "gain_{$clock}_{$half}_db = $&gain_db"
      let swing = swing_{$clock}_{$half}
      echo "swing_{$clock}_{$half} = $&swing"
      let vds_n_in = stop_{$clock}_xint1.dn_{$half}
      let vds_n_cas = stop_{$clock}_x1{$half} - stop_{$clock}_xint1.dn_{$half}
      let vds_p_cas = stop_{$clock}_xint1.dp_{$half} - stop_{$clock}_x1{$half}
      let vds_p_in = stop_{$clock}_xint1.vddi - stop_{$clock}_xint1.dp_{$half}
      echo "vds_ncas_{$clock}_{$half} = $&vds_n_cas"
      echo "vds_pcas_{$clock}_{$half} = $&vds_p_cas"
      if vdsat_read = 1
        let vdsat = vdsat_{$clock}_{$half}_xn_in
        let vdsat = abs(vdsat)
        let spare = vds_n_in - vdsat
        echo "vdsat_xn_in_{$clock}_{$half} = $&vdsat"
        echo "spare_xn_in_{$clock}_{$half} = $&spare"
        let vdsat = vdsat_{$clock}_{$half}_xn_cas
        let vdsat = abs(vdsat)
        let spare = vds_n_cas - vdsat
        echo "vdsat_xn_cas_{$clock}_{$half} = $&vdsat"
        echo "spare_xn_cas_{$clock}_{$half} = $&spare"
        let vdsat = vdsat_{$clock}_{$half}_xp_cas
        let vdsat = abs(vdsat)
        let spare = vds_p_cas - vdsat
        echo "vdsat_xp_cas_{$clock}_{$half} = $&vdsat"
        echo "spare_xp_cas_{$clock}_{$half} = $&spare"
        let vdsat = vdsat_{$clock}_{$half}_xp_in
        let vdsat = abs(vdsat)
        let spare = vds_p_in - vdsat
        echo "vdsat_xp_in_{$clock}_{$half} = $&vdsat"
        echo "spare_xp_in_{$clock}_{$half} = $&spare"
      end
    end
    let common_mode = (stop_{$clock}_x1p + stop_{$clock}_x1n) / 2
    echo "common_mode_$clock = $&common_mode"
    let supply = stop_{$clock}_xint1.vddi
    echo "vddi_{$clock} = $&supply"
  end
  echo "min_db = $&lowest"
else
  echo "int1_gain: a sample is missing, no figure printed"
end
.endc
.end
