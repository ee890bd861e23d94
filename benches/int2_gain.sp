* int2 inverter gain over the output swing

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/tgate.spice
.include ../cells/booster_n.spice
.include ../cells/booster_p.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice
.include ../cells/cinv.spice
.include ../cells/int2.spice

.param vdd=1.2
.options method=gear reltol=1e-4
* The run ends just after the reading in p1 of clock 37, at c37 + 240n + stretch.
.tran 1n 34.75u uic

* feed supply and bias
* Ramp the supply from a discharged start, with no operating point, so no held node starts where a fallback left it.
vdd vdd 0 pwl(0 0 200n {vdd})
ibias vdd ibias 1u
xbias ibias vbp vbn vdd 0 bias

* feed the references
vrefp refp_source 0 0.7
rrefp refp_source refp 50
crefp refp 0 10p
vrefn refn_source 0 0.2
rrefn refn_source refn 50
crefn refn 0 10p
vvcm vcm_source 0 0.3
rvcm vcm_source vcm 50
cvcm vcm 0 10p

* clock the phases at 2 MHz, p1 while the clock is high
* Clocks 31, 33, 35 and 37 each have p1 longer by stretch, and their p2 comes that much later, so vddi has recovered from the steps by their readings and the supply term stays small.
.param stretch=4u
.param c31=15.5u c32={c31+500n+stretch} c33={c32+500n} c34={c33+500n+stretch} c35={c34+500n} c36={c35+500n+stretch} c37={c36+500n}
.csparam stretch={stretch}
.csparam c31={c31}
.csparam c33={c33}
.csparam c35={c35}
.csparam c37={c37}
vp1 p1 p1_hold pwl(0 0 {c31+5n} 0 {c31+6n} {vdd} {c31+245n+stretch} {vdd} {c31+246n+stretch} 0 {c32+5n} 0 {c32+6n} {vdd} {c32+245n} {vdd} {c32+246n} 0 {c33+5n} 0 {c33+6n} {vdd} {c33+245n+stretch} {vdd} {c33+246n+stretch} 0 {c34+5n} 0 {c34+6n} {vdd} {c34+245n} {vdd} {c34+246n} 0 {c35+5n} 0 {c35+6n} {vdd} {c35+245n+stretch} {vdd} {c35+246n+stretch} 0 {c36+5n} 0 {c36+6n} {vdd} {c36+245n} {vdd} {c36+246n} 0 {c37+5n} 0 {c37+6n} {vdd} {c37+245n+stretch} {vdd} {c37+246n+stretch} 0)
vp1_hold p1_hold 0 pulse(0 {vdd} 5n 1n 1n 239n 500n 31)
vp1b p1b p1b_hold pwl(0 0 {c31+5n} 0 {c31+6n} {-vdd} {c31+245n+stretch} {-vdd} {c31+246n+stretch} 0 {c32+5n} 0 {c32+6n} {-vdd} {c32+245n} {-vdd} {c32+246n} 0 {c33+5n} 0 {c33+6n} {-vdd} {c33+245n+stretch} {-vdd} {c33+246n+stretch} 0 {c34+5n} 0 {c34+6n} {-vdd} {c34+245n} {-vdd} {c34+246n} 0 {c35+5n} 0 {c35+6n} {-vdd} {c35+245n+stretch} {-vdd} {c35+246n+stretch} 0 {c36+5n} 0 {c36+6n} {-vdd} {c36+245n} {-vdd} {c36+246n} 0 {c37+5n} 0 {c37+6n} {-vdd} {c37+245n+stretch} {-vdd} {c37+246n+stretch} 0)
vp1b_hold p1b_hold 0 pulse({vdd} 0 5n 1n 1n 239n 500n 31)
vp1a p1a p1a_hold pwl(0 0 {c31+5n} 0 {c31+6n} {vdd} {c31+242n+stretch} {vdd} {c31+243n+stretch} 0 {c32+5n} 0 {c32+6n} {vdd} {c32+242n} {vdd} {c32+243n} 0 {c33+5n} 0 {c33+6n} {vdd} {c33+242n+stretch} {vdd} {c33+243n+stretch} 0 {c34+5n} 0 {c34+6n} {vdd} {c34+242n} {vdd} {c34+243n} 0 {c35+5n} 0 {c35+6n} {vdd} {c35+242n+stretch} {vdd} {c35+243n+stretch} 0 {c36+5n} 0 {c36+6n} {vdd} {c36+242n} {vdd} {c36+243n} 0 {c37+5n} 0 {c37+6n} {vdd} {c37+242n+stretch} {vdd} {c37+243n+stretch} 0)
vp1a_hold p1a_hold 0 pulse(0 {vdd} 5n 1n 1n 236n 500n 31)
vp1ab p1ab p1ab_hold pwl(0 0 {c31+5n} 0 {c31+6n} {-vdd} {c31+242n+stretch} {-vdd} {c31+243n+stretch} 0 {c32+5n} 0 {c32+6n} {-vdd} {c32+242n} {-vdd} {c32+243n} 0 {c33+5n} 0 {c33+6n} {-vdd} {c33+242n+stretch} {-vdd} {c33+243n+stretch} 0 {c34+5n} 0 {c34+6n} {-vdd} {c34+242n} {-vdd} {c34+243n} 0 {c35+5n} 0 {c35+6n} {-vdd} {c35+242n+stretch} {-vdd} {c35+243n+stretch} 0 {c36+5n} 0 {c36+6n} {-vdd} {c36+242n} {-vdd} {c36+243n} 0 {c37+5n} 0 {c37+6n} {-vdd} {c37+242n+stretch} {-vdd} {c37+243n+stretch} 0)
vp1ab_hold p1ab_hold 0 pulse({vdd} 0 5n 1n 1n 236n 500n 31)
vp2 p2 p2_hold pwl(0 0 {c31+stretch+255n} 0 {c31+stretch+256n} {vdd} {c31+stretch+495n} {vdd} {c31+stretch+496n} 0 {c32+255n} 0 {c32+256n} {vdd} {c32+495n} {vdd} {c32+496n} 0 {c33+stretch+255n} 0 {c33+stretch+256n} {vdd} {c33+stretch+495n} {vdd} {c33+stretch+496n} 0 {c34+255n} 0 {c34+256n} {vdd} {c34+495n} {vdd} {c34+496n} 0 {c35+stretch+255n} 0 {c35+stretch+256n} {vdd} {c35+stretch+495n} {vdd} {c35+stretch+496n} 0 {c36+255n} 0 {c36+256n} {vdd} {c36+495n} {vdd} {c36+496n} 0 {c37+stretch+255n} 0 {c37+stretch+256n} {vdd} {c37+stretch+495n} {vdd} {c37+stretch+496n} 0)
vp2_hold p2_hold 0 pulse(0 {vdd} 255n 1n 1n 239n 500n 31)
vp2b p2b p2b_hold pwl(0 0 {c31+stretch+255n} 0 {c31+stretch+256n} {-vdd} {c31+stretch+495n} {-vdd} {c31+stretch+496n} 0 {c32+255n} 0 {c32+256n} {-vdd} {c32+495n} {-vdd} {c32+496n} 0 {c33+stretch+255n} 0 {c33+stretch+256n} {-vdd} {c33+stretch+495n} {-vdd} {c33+stretch+496n} 0 {c34+255n} 0 {c34+256n} {-vdd} {c34+495n} {-vdd} {c34+496n} 0 {c35+stretch+255n} 0 {c35+stretch+256n} {-vdd} {c35+stretch+495n} {-vdd} {c35+stretch+496n} 0 {c36+255n} 0 {c36+256n} {-vdd} {c36+495n} {-vdd} {c36+496n} 0 {c37+stretch+255n} 0 {c37+stretch+256n} {-vdd} {c37+stretch+495n} {-vdd} {c37+stretch+496n} 0)
vp2b_hold p2b_hold 0 pulse({vdd} 0 255n 1n 1n 239n 500n 31)
vp2a p2a p2a_hold pwl(0 0 {c31+stretch+255n} 0 {c31+stretch+256n} {vdd} {c31+stretch+492n} {vdd} {c31+stretch+493n} 0 {c32+255n} 0 {c32+256n} {vdd} {c32+492n} {vdd} {c32+493n} 0 {c33+stretch+255n} 0 {c33+stretch+256n} {vdd} {c33+stretch+492n} {vdd} {c33+stretch+493n} 0 {c34+255n} 0 {c34+256n} {vdd} {c34+492n} {vdd} {c34+493n} 0 {c35+stretch+255n} 0 {c35+stretch+256n} {vdd} {c35+stretch+492n} {vdd} {c35+stretch+493n} 0 {c36+255n} 0 {c36+256n} {vdd} {c36+492n} {vdd} {c36+493n} 0 {c37+stretch+255n} 0 {c37+stretch+256n} {vdd} {c37+stretch+492n} {vdd} {c37+stretch+493n} 0)
vp2a_hold p2a_hold 0 pulse(0 {vdd} 255n 1n 1n 236n 500n 31)
vp2ab p2ab p2ab_hold pwl(0 0 {c31+stretch+255n} 0 {c31+stretch+256n} {-vdd} {c31+stretch+492n} {-vdd} {c31+stretch+493n} 0 {c32+255n} 0 {c32+256n} {-vdd} {c32+492n} {-vdd} {c32+493n} 0 {c33+stretch+255n} 0 {c33+stretch+256n} {-vdd} {c33+stretch+492n} {-vdd} {c33+stretch+493n} 0 {c34+255n} 0 {c34+256n} {-vdd} {c34+492n} {-vdd} {c34+493n} 0 {c35+stretch+255n} 0 {c35+stretch+256n} {-vdd} {c35+stretch+492n} {-vdd} {c35+stretch+493n} 0 {c36+255n} 0 {c36+256n} {-vdd} {c36+492n} {-vdd} {c36+493n} 0 {c37+stretch+255n} 0 {c37+stretch+256n} {-vdd} {c37+stretch+492n} {-vdd} {c37+stretch+493n} 0)
vp2ab_hold p2ab_hold 0 pulse({vdd} 0 255n 1n 1n 236n 500n 31)

* step x1 and hold the DAC bit
* A level set in the gap after p1 of clock k-1 is sampled on its p2 and lands on p1 of clock k. Each clock moves x2p by a2 (x1p - x1n) / 2, less b2 (refp - refn) / 2 at d = 1 or plus it at d = 0, so 0.1 V across x1 holds the state at d = 1.
* Clocks 1 to 31 hold the state. Half P then moves by -0.1 and -0.05 V to its low end in clock 33, by +0.1 and +0.05 V back to the centre in clock 35, and by +0.1 and +0.05 V to its high end in clock 37. The hold is long because each booster level shift starts discharged and closes a third of its error per refresh.
* x1 starts equal on both sides, so the first p1, whose plates start discharged, integrates nothing differential.
vx1p x1p_source 0 pwl(0 0.40 248n 0.40 250n 0.45 {c31+248n+stretch} 0.45 {c31+250n+stretch} 0.25 {c32+248n} 0.25 {c32+250n} 0.35 {c33+248n+stretch} 0.35 {c33+250n+stretch} 0.55 {c34+248n} 0.55 {c34+250n} 0.45 {c35+248n+stretch} 0.45 {c35+250n+stretch} 0.55 {c36+248n} 0.55 {c36+250n} 0.45)
vx1n x1n_source 0 pwl(0 0.40 248n 0.40 250n 0.35 {c31+248n+stretch} 0.35 {c31+250n+stretch} 0.55 {c32+248n} 0.55 {c32+250n} 0.45 {c33+248n+stretch} 0.45 {c33+250n+stretch} 0.25 {c34+248n} 0.25 {c34+250n} 0.35 {c35+248n+stretch} 0.35 {c35+250n+stretch} 0.25 {c36+248n} 0.25 {c36+250n} 0.35)
rx1p x1p_source x1p 1k
rx1n x1n_source x1n 1k
vd d 0 pwl(0 {vdd} {c33+248n+stretch} {vdd} {c33+250n+stretch} 0)
vdb db 0 pwl(0 0 {c33+248n+stretch} 0 {c33+250n+stretch} {vdd})

* add a known vddi change for the trip point's supply sensitivity
* A 2 uA pulse into vddi during p1 of clock 29 raises it by a few mV before the autozero that ends clock 29, and the opposite pulse during p1 of clock 30 puts it back before the centre clock.
ivddi 0 xint2.vddi pwl(0 0 14505n 0 14506n 2u 14744n 2u 14745n 0 15005n 0 15006n -2u 15244n -2u 15245n 0)

* load int2 with the comparator
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int2
xcomp x2p x2n p1a d_cmp db_cmp vdd 0 comparator

.control
save v(x2p) v(x2n) v(xint2.gp) v(xint2.gn) v(xint2.vddi) v(xint2.dn_p) v(xint2.dp_p) v(xint2.dn_n) v(xint2.dp_n) @n.xint2.xinv_p.xn_in.nsg13_lv_nmos[vdss] @n.xint2.xinv_p.xn_cas.nsg13_lv_nmos[vdss] @n.xint2.xinv_p.xp_cas.nsg13_lv_pmos[vdss] @n.xint2.xinv_p.xp_in.nsg13_lv_pmos[vdss] @n.xint2.xinv_n.xn_in.nsg13_lv_nmos[vdss] @n.xint2.xinv_n.xn_cas.nsg13_lv_nmos[vdss] @n.xint2.xinv_n.xp_cas.nsg13_lv_pmos[vdss] @n.xint2.xinv_n.xp_in.nsg13_lv_pmos[vdss]

* hold at loose tolerance, then tighten for the measured clocks
* The hold runs at reltol 1e-4 up to 10 us and 1e-5 up to 14 us, and from clock 28 on at reltol 1e-6 and vntol 1 nV. Each tighter stage lasts at least eight clocks, so the held charges recover from the looser stage before the readings.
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

* read the autozeroed trip point before and after the vddi pulse
* The end of p2 is read 2 ns before p2a falls, so each gate still equals its output, which is its trip point at that vddi.
let failed = 0
let autozero_offset = -10n
let end_offset = 240n
foreach clock 29 30
  let t_read = $clock * 500n + autozero_offset
  foreach node xint2.gp xint2.gn xint2.vddi
    let trip_{$clock}_$node = -1e30
    meas tran trip_{$clock}_$node find v($node) at=$&t_read
    let value = trip_{$clock}_$node
    if value < -1e29
      let failed = 1
    end
  end
end

* read the centre and end clocks at the end of p1
* The end sample is taken 2 ns before p1a falls, because the comparator's kickback disturbs both outputs from then on.
foreach clock 31 33 35 37
  let t_read = c$clock + end_offset + stretch
  foreach node x2p x2n xint2.gp xint2.gn xint2.vddi
    let end_{$clock}_$node = -1e30
    meas tran end_{$clock}_$node find v($node) at=$&t_read
    let value = end_{$clock}_$node
    if value < -1e29
      let failed = 1
    end
  end
end
foreach clock 33 37
  let t_read = c$clock + end_offset + stretch
  foreach node xint2.dn_p xint2.dp_p xint2.dn_n xint2.dp_n
    let end_{$clock}_$node = -1e30
    meas tran end_{$clock}_$node find v($node) at=$&t_read
    let value = end_{$clock}_$node
    if value < -1e29
      let failed = 1
    end
  end
end

* pair each step end with the centre clock before it
foreach node x2p x2n xint2.gp xint2.gn xint2.vddi
  let centre_33_$node = end_31_$node
  let centre_37_$node = end_35_$node
end

* read each stacked device's saturation voltage from its operating point
foreach clock 33 37
  let t_read = c$clock + end_offset + stretch
  foreach half p n
    foreach device xn_in xn_cas
      let vdsat_{$clock}_{$half}_$device = -1e30
      meas tran vdsat_{$clock}_{$half}_$device find @n.xint2.xinv_{$half}.{$device}.nsg13_lv_nmos[vdss] at=$&t_read
      let value = vdsat_{$clock}_{$half}_$device
      if value < -1e29
        let failed = 1
      end
    end
    foreach device xp_cas xp_in
      let vdsat_{$clock}_{$half}_$device = -1e30
      meas tran vdsat_{$clock}_{$half}_$device find @n.xint2.xinv_{$half}.{$device}.nsg13_lv_pmos[vdss] at=$&t_read
      let value = vdsat_{$clock}_{$half}_$device
      if value < -1e29
        let failed = 1
      end
    end
  end
end

* take each half's trip-point supply sensitivity from the pulse
* The pulse must move vddi by at least the change between a centre and an end reading, so an error in a trip reading weighs less in the supply term than in the gate change.
if failed = 0
  let pulse_supply = trip_30_xint2.vddi - trip_29_xint2.vddi
  foreach clock 33 37
    let supply_change = abs(end_{$clock}_xint2.vddi - centre_{$clock}_xint2.vddi)
    if abs(pulse_supply) < supply_change
      echo "int2_gain: the vddi pulse moved vddi by $&pulse_supply V, less than the change that it corrects at clock $clock, so the supply sensitivity is not known well enough"
      let failed = 1
    end
  end
end
if failed = 0
  foreach half p n
    let shift_{$half} = (trip_30_xint2.g{$half} - trip_29_xint2.g{$half}) / pulse_supply
  end
end

* gain at each step end against its centre clock
* The supply term is the trip point's move with vddi between the two readings. A gate change that leaves the input on the output's side of the trip point is no gain reading.
if failed = 0
  foreach clock 33 37
    foreach half p n
      let swing_{$clock}_{$half} = end_{$clock}_x2{$half} - centre_{$clock}_x2{$half}
      let gate_{$clock}_{$half} = end_{$clock}_xint2.g{$half} - centre_{$clock}_xint2.g{$half}
      let supply_{$clock}_{$half} = shift_{$half} * (end_{$clock}_xint2.vddi - centre_{$clock}_xint2.vddi)
      let input_{$clock}_{$half} = gate_{$clock}_{$half} - supply_{$clock}_{$half}
      let product = swing_{$clock}_{$half} * input_{$clock}_{$half}
      if product >= 0
        echo "int2_gain: half {$half} at clock $clock has its input on the wrong side of the trip point, so it gives no gain"
        let failed = 1
      end
    end
  end
end

* print gains and conditions
if failed = 0
  let lowest = 1e30
  let pulse_mv = pulse_supply * 1e3
  echo "vddi_pulse_mv = $&pulse_mv"
  foreach half p n
    let shift = shift_{$half}
    echo "vddi_shift_{$half} = $&shift"
  end
  foreach clock 33 37
    foreach half p n
      let gain_db = 20 * log10(-swing_{$clock}_{$half} / input_{$clock}_{$half})
      if gain_db < lowest
        let lowest = gain_db
      end
      echo "gain_{$clock}_{$half}_db = $&gain_db"
      let swing = swing_{$clock}_{$half}
      echo "swing_{$clock}_{$half} = $&swing"
      let gate_uv = gate_{$clock}_{$half} * 1e6
      let supply_uv = supply_{$clock}_{$half} * 1e6
      echo "gate_{$clock}_{$half}_uv = $&gate_uv"
      echo "supply_term_{$clock}_{$half}_uv = $&supply_uv"
      let vds_n_in = end_{$clock}_xint2.dn_{$half}
      let vds_n_cas = end_{$clock}_x2{$half} - end_{$clock}_xint2.dn_{$half}
      let vds_p_cas = end_{$clock}_xint2.dp_{$half} - end_{$clock}_x2{$half}
      let vds_p_in = end_{$clock}_xint2.vddi - end_{$clock}_xint2.dp_{$half}
      echo "vds_ncas_{$clock}_{$half} = $&vds_n_cas"
      echo "vds_pcas_{$clock}_{$half} = $&vds_p_cas"
      let vdsat = abs(vdsat_{$clock}_{$half}_xn_in)
      let spare = vds_n_in - vdsat
      echo "vdsat_xn_in_{$clock}_{$half} = $&vdsat"
      echo "spare_xn_in_{$clock}_{$half} = $&spare"
      let vdsat = abs(vdsat_{$clock}_{$half}_xn_cas)
      let spare = vds_n_cas - vdsat
      echo "vdsat_xn_cas_{$clock}_{$half} = $&vdsat"
      echo "spare_xn_cas_{$clock}_{$half} = $&spare"
      let vdsat = abs(vdsat_{$clock}_{$half}_xp_cas)
      let spare = vds_p_cas - vdsat
      echo "vdsat_xp_cas_{$clock}_{$half} = $&vdsat"
      echo "spare_xp_cas_{$clock}_{$half} = $&spare"
      let vdsat = abs(vdsat_{$clock}_{$half}_xp_in)
      let spare = vds_p_in - vdsat
      echo "vdsat_xp_in_{$clock}_{$half} = $&vdsat"
      echo "spare_xp_in_{$clock}_{$half} = $&spare"
    end
    let common_mode = (end_{$clock}_x2p + end_{$clock}_x2n) / 2
    echo "common_mode_$clock = $&common_mode"
    let supply = end_{$clock}_xint2.vddi
    echo "vddi_{$clock} = $&supply"
    let supply_change_uv = (end_{$clock}_xint2.vddi - centre_{$clock}_xint2.vddi) * 1e6
    echo "vddi_change_{$clock}_uv = $&supply_change_uv"
  end
  echo "min_db = $&lowest"
else
  echo "int2_gain: a reading failed, no figure printed"
end
.endc
.end
