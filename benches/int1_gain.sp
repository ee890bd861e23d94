* int1 inverter gain over the output swing

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/tgate.spice
.include ../cells/booster_n.spice
.include ../cells/booster_p.spice
.include ../cells/bias.spice
.include ../cells/cinv.spice
.include ../cells/phases.spice
.include ../cells/por.spice
.include ../cells/int1.spice
.include ../cells/int2.spice

.param vdd=1.2
.options method=gear reltol=1e-4
* The run ends after the autozero of clock 29, which starts at c29 = 14.5 us + 4 stretch. The step may grow to 5 ns between edges.
.tran 1n {c29+300n} 0 5n uic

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

* clock through 100 Ohm, 2 MHz, p1 while it is high
* Clocks 1 to 16 hold, clocks 18, 20, 22 and 24 are read, and clocks 25 to 29 calibrate the supply term. Each read clock's low time is longer by stretch, so the gate and the output have settled at its end of p2.
.param stretch=500n
.param c17=8.5u c18={c17+500n} c19={c18+500n+stretch} c20={c19+500n} c21={c20+500n+stretch}
.param c22={c21+500n} c23={c22+500n+stretch} c24={c23+500n} c25={c24+500n+stretch} c26={c25+500n} c27={c26+500n} c28={c27+500n} c29={c28+500n}
.csparam vdd={vdd}
.csparam c18={c18}
.csparam c20={c20}
.csparam c22={c22}
.csparam c24={c24}
.csparam c25={c25}
.csparam c26={c26}
.csparam c27={c27}
.csparam c28={c28}
.csparam c29={c29}
vclock_hold clock_hold 0 pulse(0 {vdd} 505n 1n 1n 249n 500n 16)
vclock clock_source clock_hold pwl(0 0 {c17+5n} 0 {c17+6n} {vdd} {c17+255n} {vdd} {c17+256n} 0 {c18+5n} 0 {c18+6n} {vdd} {c18+255n} {vdd} {c18+256n} 0 {c19+5n} 0 {c19+6n} {vdd} {c19+255n} {vdd} {c19+256n} 0 {c20+5n} 0 {c20+6n} {vdd} {c20+255n} {vdd} {c20+256n} 0 {c21+5n} 0 {c21+6n} {vdd} {c21+255n} {vdd} {c21+256n} 0 {c22+5n} 0 {c22+6n} {vdd} {c22+255n} {vdd} {c22+256n} 0 {c23+5n} 0 {c23+6n} {vdd} {c23+255n} {vdd} {c23+256n} 0 {c24+5n} 0 {c24+6n} {vdd} {c24+255n} {vdd} {c24+256n} 0 {c25+5n} 0 {c25+6n} {vdd} {c25+255n} {vdd} {c25+256n} 0 {c26+5n} 0 {c26+6n} {vdd} {c26+255n} {vdd} {c26+256n} 0 {c27+5n} 0 {c27+6n} {vdd} {c27+255n} {vdd} {c27+256n} 0 {c28+5n} 0 {c28+6n} {vdd} {c28+255n} {vdd} {c28+256n} 0 {c29+5n} 0 {c29+6n} {vdd} {c29+255n} {vdd} {c29+256n} 0)
rclock clock_source clk 100
xphases clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd 0 phases

* power-on preset, which centres the state on the trip point
xpor p1 p1b p2b preset vdd 0 por

* charge steps, one a clock
* The state is held at the centre until clock 16, with each input equal to the reference that its plate meets in p2. Half P then moves by -0.1 and -0.05 V to its low end in clock 18, by +0.1 and +0.05 V back to the centre in clock 20 and on to its high end in clock 22, and by -0.1 and -0.05 V back to the centre in clock 24.
* Each step end is read against the mean of the two centre clocks, one reached from each end, so that their memories of the ends cancel.
* The hold is long because each booster level shift closes only a third of its error per refresh, and the output common mode drifts until it has. Sixteen clocks read within 0.7 dB of 24 (doc/bench_cost.rst).
vinp inp_source 0 pwl(0 0.7 {c17-2n} 0.7 {c17} 0.2 {c18-2n} 0.2 {c18} 0.45 {c19-2n} 0.45 {c19} 0.7 {c20-2n} 0.7 {c20} 0.45 {c21-2n} 0.45 {c21} 0.7 {c22-2n} 0.7 {c22} 0.45 {c23-2n} 0.45 {c23} 0.2 {c24-2n} 0.2 {c24} 0.45)
vinn inn_source 0 pwl(0 0.2 {c17-2n} 0.2 {c17} 0.7 {c18-2n} 0.7 {c18} 0.45 {c19-2n} 0.45 {c19} 0.2 {c20-2n} 0.2 {c20} 0.45 {c21-2n} 0.45 {c21} 0.2 {c22-2n} 0.2 {c22} 0.45 {c23-2n} 0.45 {c23} 0.7 {c24-2n} 0.7 {c24} 0.45)
rinp inp_source inp 1k
rinn inn_source inn 1k
vd d_source 0 pwl(0 {vdd} {c19+99n} {vdd} {c19+100n} 0 {c23+99n} 0 {c23+100n} {vdd})
vdb db_source 0 pwl(0 0 {c19+99n} 0 {c19+100n} {vdd} {c23+99n} {vdd} {c23+100n} 0)
rd d_source d 100
rdb db_source db 100

* known vddi changes for the trip point's supply sensitivity
* After the last reading vddi is pushed up and back by 2 uA pulses in p2 of clocks 25 and 26, then by 40 uA pulses in p2 of clocks 27 and 28, each read at the next autozero. Each pair moves vddi both ways, so the trip point's own drift cancels. The small pulses suit the unregulated vddi at slow, where they move it by millivolts, and the large ones the regulated vddi elsewhere. They come last because vddi at slow takes microseconds to recover.
ivddi 0 xint1.vddi pwl(0 0 {c25+270n} 0 {c25+271n} 2u {c25+490n} 2u {c25+491n} 0 {c26+270n} 0 {c26+271n} -2u {c26+490n} -2u {c26+491n} 0 {c27+270n} 0 {c27+271n} 40u {c27+490n} 40u {c27+491n} 0 {c28+270n} 0 {c28+271n} -40u {c28+490n} -40u {c28+491n} 0)

* integrator under test, loaded by int2
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab preset vbp vbn vdd 0 int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int2
cload_p x2p 0 20f
cload_n x2n 0 20f

.control
save v(p1a) v(p2a) v(x1p) v(x1n) v(xint1.gp) v(xint1.gn) v(xint1.vddi) v(xint1.vtn) v(xint1.vtp) v(xint1.vbb_n) v(xint1.vbb_p) v(xint1.vgn) v(xint1.vgp) v(xint1.dn_p) v(xint1.dp_p) v(xint1.dn_n) v(xint1.dp_n) @n.xint1.xinv_p.xn_in.nsg13_lv_nmos[vdss] @n.xint1.xinv_p.xn_cas.nsg13_lv_nmos[vdss] @n.xint1.xinv_p.xp_cas.nsg13_lv_pmos[vdss] @n.xint1.xinv_p.xp_in.nsg13_lv_pmos[vdss] @n.xint1.xinv_n.xn_in.nsg13_lv_nmos[vdss] @n.xint1.xinv_n.xn_cas.nsg13_lv_nmos[vdss] @n.xint1.xinv_n.xp_cas.nsg13_lv_pmos[vdss] @n.xint1.xinv_n.xp_in.nsg13_lv_pmos[vdss]

* hold at loose tolerance, then tighten for the measured clocks
* The hold runs at reltol 1e-4 up to 3 us and 1e-5 up to 5 us, and from clock 10 on at reltol 1e-6 and vntol 1 nV. The last stage runs eight clocks before the first reading, so the held charges recover from the looser stages.
* trtol scales only the truncation error, so each later stage takes the time steps of the first (trtol 70 with 1e-5, 700 with 1e-6) while its Newton iterations converge to the tighter tolerance.
* Change the tolerance only at a stop inside the run that the .tran line starts, because ngspice applies an option given before resume to such a run alone, and a run started by the tran command keeps the tolerance it started with.
stop when time > 3u
run
option reltol=1e-5 trtol=70
delete all
stop when time > 5u
resume
option reltol=1e-6 vntol=1e-9 trtol=700
delete all
resume

* write every reading at full precision
* echo prints six digits, so each value goes out by print, which follows numdgt.
let half_vdd = vdd / 2
set readings = int1_gain_readings.txt
set numdgt=12
echo "* int1_gain readings: clock, instant, node, then the value in volts or seconds" > $readings

* read the trip point around the vddi pulses
* Each autozero is read 2 ns before its advanced phase falls, when the gate still equals its output, which is its trip point.
foreach clock 25 26 27 28 29
  let start = c$clock
  let autozero_fall = -1e30
  meas tran autozero_fall when v(p1a)=$&half_vdd fall=1 td=$&start
  let t_autozero = autozero_fall - 2n
  let level = t_autozero
  echo -n "$clock autozero time " >> $readings
  print level >> $readings
  foreach node x1p x1n xint1.gp xint1.gn xint1.vddi
    let level = -1e30
    meas tran level find v($node) at=$&t_autozero
    echo -n "$clock autozero $node " >> $readings
    print level >> $readings
  end
end

* read each step end and centre clock at its autozero and at its end of p2
* The end of p2 is read 2 ns before p2a falls, the instant at which int2 samples x1.
foreach clock 18 20 22 24
  let start = c$clock
  let autozero_fall = -1e30
  meas tran autozero_fall when v(p1a)=$&half_vdd fall=1 td=$&start
  let integration_fall = -1e30
  meas tran integration_fall when v(p2a)=$&half_vdd fall=1 td=$&autozero_fall
  let t_autozero = autozero_fall - 2n
  let t_end = integration_fall - 2n
  let level = t_autozero
  echo -n "$clock autozero time " >> $readings
  print level >> $readings
  let level = t_end
  echo -n "$clock end time " >> $readings
  print level >> $readings

  * read the inverters at both instants of each read clock
  foreach node x1p x1n xint1.gp xint1.gn xint1.vddi
    let level = -1e30
    meas tran level find v($node) at=$&t_autozero
    echo -n "$clock autozero $node " >> $readings
    print level >> $readings
    let level = -1e30
    meas tran level find v($node) at=$&t_end
    echo -n "$clock end $node " >> $readings
    print level >> $readings
  end

  * read drains and bias nets at the end
  * An extracted netlist may lack the bias nets, and the device reads need the schematic's names, so these may be missing.
  foreach node xint1.dn_p xint1.dp_p xint1.dn_n xint1.dp_n xint1.vtn xint1.vtp xint1.vbb_n xint1.vbb_p xint1.vgn xint1.vgp
    let optional_level = -1e30
    meas tran optional_level find v($node) at=$&t_end
    echo -n "$clock end $node " >> $readings
    print optional_level >> $readings
  end
  foreach half p n
    foreach device xn_in xn_cas
      let optional_level = -1e30
      meas tran optional_level find @n.xint1.xinv_{$half}.{$device}.nsg13_lv_nmos[vdss] at=$&t_end
      echo -n "$clock end vdsat.{$half}.$device " >> $readings
      print optional_level >> $readings
    end
    foreach device xp_cas xp_in
      let optional_level = -1e30
      meas tran optional_level find @n.xint1.xinv_{$half}.{$device}.nsg13_lv_pmos[vdss] at=$&t_end
      echo -n "$clock end vdsat.{$half}.$device " >> $readings
      print optional_level >> $readings
    end
  end
end
.endc
.end
