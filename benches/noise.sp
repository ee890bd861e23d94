* In-band input-referred noise estimate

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
.param period=500n edge=1n high=239n advance=3n late=194n
.param osr=250
.csparam period={period}
.csparam advance={advance}
.csparam late={late}
.csparam osr={osr}

* Select Sparse, because KLU breaks .noise.
* Raise Sparse's pivot threshold to 0.1, because at the default the 1 GH holds leave pivots too small and the transient can stop at its first time point.
.options sparse reltol=1e-4 pivrel=0.1

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vbp vbn vdd 0 bias

* references
* The bench's source resistors are made silent, because the noise of the references belongs to whatever drives them.
vrefp refp_source 0 dc 0.7 ac 1
rrefp refp_source refp 50 noisy=0
crefp refp 0 10p
vrefn refn_source 0 0.2
rrefn refn_source refn 50 noisy=0
crefn refn 0 10p
vvcm vcm_source 0 0.3
rvcm vcm_source vcm 50 noisy=0
cvcm vcm 0 10p

* phases, 2 MHz, p1 while the clock is high
* The run starts inside int1's integration phase, so its first operating point already has every floating node held. Each dc value is that phase's level, which op and noise use.
vp1 p1 0 dc 0 pulse(0 {vdd} {late+10n} {edge} {edge} {high} {period})
vp1b p1b 0 dc {vdd} pulse({vdd} 0 {late+10n} {edge} {edge} {high} {period})
vp1a p1a 0 dc 0 pulse(0 {vdd} {late+10n} {edge} {edge} {high-advance} {period})
vp1ab p1ab 0 dc {vdd} pulse({vdd} 0 {late+10n} {edge} {edge} {high-advance} {period})
vp2 p2 0 dc {vdd} pulse({vdd} 0 {late} {edge} {edge} {period-high-2*edge} {period})
vp2b p2b 0 dc 0 pulse(0 {vdd} {late} {edge} {edge} {period-high-2*edge} {period})
vp2a p2a 0 dc {vdd} pulse({vdd} 0 {late-advance} {edge} {edge} {period-high-2*edge+advance} {period})
vp2ab p2ab 0 dc 0 pulse(0 {vdd} {late-advance} {edge} {edge} {period-high-2*edge+advance} {period})

* input against the reference it meets, so the state holds
vinp inp_source 0 0.7
vinn inn_source 0 0.2
rinp inp_source inp 1k noisy=0
rinn inn_source inn 1k noisy=0
vd d 0 {vdd}
vdb db 0 0

* integrator under test, loaded by int2, power-on preset off
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab 0 vbp vbn vdd 0 int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int2
cload_p x2p 0 20f
cload_n x2n 0 20f

* holds on the capacitors that float in int1's integration phase
* Ci1 and Cc1 hold the summing node and the inverter input, and close the main loop at DC through fp, which p2 ties to x1p. Each level shift holds its booster's gate. No two holds form a loop.
* Each is an inductor in series with a DC source across one capacitor, so it fixes the stored voltage at DC and is open at every noise frequency. The starting values only set the transient's first point, and the control block replaces them with the transient's end-of-phase values before op.
* The inductors are 1 GH in the transient and 1 TH from op on. With 1 TH on int2's booster holds, gear stops at the first time point.
lhold_ci1_p xint1.xp hold_ci1_p 1G
vhold_ci1_p hold_ci1_p xint1.fp dc -0.07
lhold_ci1_n xint1.xn hold_ci1_n 1G
vhold_ci1_n hold_ci1_n xint1.fn dc -0.07
lhold_cc1_p xint1.xp hold_cc1_p 1G
vhold_cc1_p hold_cc1_p xint1.gp dc -0.07
lhold_cc1_n xint1.xn hold_cc1_n 1G
vhold_cc1_n hold_cc1_n xint1.gn dc -0.07
lhold_shift1_pn xint1.gboost_n_p hold_shift1_pn 1G
vhold_shift1_pn hold_shift1_pn xint1.dn_p dc 0.17
lhold_shift1_pp xint1.dp_p hold_shift1_pp 1G
vhold_shift1_pp hold_shift1_pp xint1.gboost_p_p dc 0.29
lhold_shift1_nn xint1.gboost_n_n hold_shift1_nn 1G
vhold_shift1_nn hold_shift1_nn xint1.dn_n dc 0.17
lhold_shift1_np xint1.dp_n hold_shift1_np 1G
vhold_shift1_np hold_shift1_np xint1.gboost_p_n dc 0.29

* int1 is drawn and its schematic carries no wire loads, so each node that a hold reaches gets 2 fF here; gear cannot start the transient on a bare inductor.
cnode_xp xint1.xp 0 2f
cnode_xn xint1.xn 0 2f
cnode_fp xint1.fp 0 2f
cnode_fn xint1.fn 0 2f
cnode_gp xint1.gp 0 2f
cnode_gn xint1.gn 0 2f
cnode_gboost_n_p xint1.gboost_n_p 0 2f
cnode_gboost_p_p xint1.gboost_p_p 0 2f
cnode_gboost_n_n xint1.gboost_n_n 0 2f
cnode_gboost_p_n xint1.gboost_p_n 0 2f
cnode_dn_p xint1.dn_p 0 2f
cnode_dp_p xint1.dp_p 0 2f
cnode_dn_n xint1.dn_n 0 2f
cnode_dp_n xint1.dp_n 0 2f

* holds in int2, which autozeroes and refreshes in that phase
lhold_ci2_p xint2.xp hold_ci2_p 1G
vhold_ci2_p hold_ci2_p xint2.fp dc -0.07
lhold_ci2_n xint2.xn hold_ci2_n 1G
vhold_ci2_n hold_ci2_n xint2.fn dc -0.07
lhold_shift2_pn xint2.gboost_n_p hold_shift2_pn 1G
vhold_shift2_pn hold_shift2_pn xint2.dn_p dc 0.17
lhold_shift2_pp xint2.dp_p hold_shift2_pp 1G
vhold_shift2_pp hold_shift2_pp xint2.gboost_p_p dc 0.29
lhold_shift2_nn xint2.gboost_n_n hold_shift2_nn 1G
vhold_shift2_nn hold_shift2_nn xint2.dn_n dc 0.17
lhold_shift2_np xint2.dp_n hold_shift2_np 1G
vhold_shift2_np hold_shift2_np xint2.gboost_p_n dc 0.29

* differential voltage across Ci1, the stored state
estate_p state_p 0 xint1.fp xint1.xp 1
estate_n state_p state xint1.fn xint1.xn 1

.control
save v(x1p) v(x1n) v(x2p) v(x2n) v(xint1.xp) v(xint1.xn) v(xint1.fp) v(xint1.fn) v(xint1.gp) v(xint1.gn) v(xint1.vddi)
save v(xint1.dn_p) v(xint1.dp_p) v(xint1.dn_n) v(xint1.dp_n) v(xint1.cn_p) v(xint1.cp_p) v(xint1.cn_n) v(xint1.cp_n)
save v(xint1.gboost_n_p) v(xint1.gboost_p_p) v(xint1.gboost_n_n) v(xint1.gboost_p_n)
save v(xint2.xp) v(xint2.xn) v(xint2.fp) v(xint2.fn) v(xint2.vddi) v(xint2.dn_p) v(xint2.dp_p) v(xint2.dn_n) v(xint2.dp_n)
save v(xint2.gboost_n_p) v(xint2.gboost_p_p) v(xint2.gboost_n_n) v(xint2.gboost_p_n)
let stop = 8 * period + late
tran 1n $&stop
set tran_plot = $curplot

* read the end of the last integration phase
let moment = 8 * period + late - 5n
let failed = 0
foreach node x1p x1n x2p x2n xint1.xp xint1.xn xint1.fp xint1.fn xint1.gp xint1.gn xint1.vddi xint1.dn_p xint1.dp_p xint1.dn_n xint1.dp_n xint1.cn_p xint1.cp_p xint1.cn_n xint1.cp_n xint1.gboost_n_p xint1.gboost_p_p xint1.gboost_n_n xint1.gboost_p_n xint2.xp xint2.xn xint2.fp xint2.fn xint2.vddi xint2.dn_p xint2.dp_p xint2.dn_n xint2.dp_n xint2.gboost_n_p xint2.gboost_p_p xint2.gboost_n_n xint2.gboost_p_n
  let end_$node = -1e30
  meas tran end_$node find v($node) at=$&moment
  if end_$node < -1e29
    let failed = 1
  end
end

if failed = 0

  * impose each stored voltage at DC
  delete all
  let held = end_xint1.xp - end_xint1.fp
  alter vhold_ci1_p dc = $&held
  let held = end_xint1.xn - end_xint1.fn
  alter vhold_ci1_n dc = $&held
  let held = end_xint1.xp - end_xint1.gp
  alter vhold_cc1_p dc = $&held
  let held = end_xint1.xn - end_xint1.gn
  alter vhold_cc1_n dc = $&held
  let held = end_xint1.gboost_n_p - end_xint1.dn_p
  alter vhold_shift1_pn dc = $&held
  let held = end_xint1.dp_p - end_xint1.gboost_p_p
  alter vhold_shift1_pp dc = $&held
  let held = end_xint1.gboost_n_n - end_xint1.dn_n
  alter vhold_shift1_nn dc = $&held
  let held = end_xint1.dp_n - end_xint1.gboost_p_n
  alter vhold_shift1_np dc = $&held
  let held = end_xint2.xp - end_xint2.fp
  alter vhold_ci2_p dc = $&held
  let held = end_xint2.xn - end_xint2.fn
  alter vhold_ci2_n dc = $&held
  let held = end_xint2.gboost_n_p - end_xint2.dn_p
  alter vhold_shift2_pn dc = $&held
  let held = end_xint2.dp_p - end_xint2.gboost_p_p
  alter vhold_shift2_pp dc = $&held
  let held = end_xint2.gboost_n_n - end_xint2.dn_n
  alter vhold_shift2_nn dc = $&held
  let held = end_xint2.dp_n - end_xint2.gboost_p_n
  alter vhold_shift2_np dc = $&held

  * restore the full inductance for op and noise
  foreach hold ci1_p ci1_n cc1_p cc1_n shift1_pn shift1_pp shift1_nn shift1_np ci2_p ci2_n shift2_pn shift2_pp shift2_nn shift2_np
    alter lhold_$hold = 1T
  end

  * compare the operating point with the transient
  op
  let worst = 0
  foreach node x1p x1n x2p x2n xint1.xp xint1.xn xint1.fp xint1.fn xint1.gp xint1.gn xint1.vddi xint1.dn_p xint1.dp_p xint1.dn_n xint1.dp_n xint1.cn_p xint1.cp_p xint1.cn_n xint1.cp_n xint1.gboost_n_p xint1.gboost_p_p xint1.gboost_n_n xint1.gboost_p_n xint2.xp xint2.xn xint2.fp xint2.fn xint2.vddi xint2.dn_p xint2.dp_p xint2.dn_n xint2.dp_n xint2.gboost_n_p xint2.gboost_p_p xint2.gboost_n_n xint2.gboost_p_n
    let at_dc = v($node)
    let in_transient = {$tran_plot}.end_$node
    let difference = 1000 * (at_dc - in_transient)
    echo "operating point of $node: op $&at_dc V, transient $&in_transient V, difference $&difference mV"
    if abs(difference) > worst
      let worst = abs(difference)
    end
  end
  echo "op_worst_mv = $&worst"

  * record the conditions and the netlist's capacitors
  let temperature = @rrefp[temp]
  let autozero_interval = period / 2 + advance
  echo "temperature $&temperature" > noise_values.txt
  echo "osr $&osr" >> noise_values.txt
  echo "period $&period" >> noise_values.txt
  echo "autozero_interval $&autozero_interval" >> noise_values.txt
  foreach half p n
    * int1's capacitors are built of 0.15 pF units
    let capacitance = 0
    foreach unit 1 2 3 4 5 6 7 8 9 10
      let capacitance = capacitance + @c.xint1.xcs_{$half}{$unit}.c1[capacitance]
    end
    echo "cs1_$half $&capacitance" >> noise_values.txt
    let capacitance = 0
    foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
      let capacitance = capacitance + @c.xint1.xci_{$half}{$unit}.c1[capacitance]
    end
    echo "ci1_$half $&capacitance" >> noise_values.txt
    let capacitance = 0
    foreach unit 1 2 3 4 5
      let capacitance = capacitance + @c.xint1.xcm_{$half}p{$unit}.c1[capacitance] + @c.xint1.xcm_{$half}n{$unit}.c1[capacitance]
    end
    echo "cm1_$half $&capacitance" >> noise_values.txt
    let capacitance = 0
    foreach unit 1 2 3 4 5 6 7 8 9 10
      let capacitance = capacitance + @c.xint1.xcc_{$half}{$unit}.c1[capacitance]
    end
    echo "cc1_$half $&capacitance" >> noise_values.txt

    * read the inverter input node's own capacitance at the operating point
    * PSP's cgg leaves out the overlaps, so cgsol and cgdol are added to it.
    let capacitance = @cnode_g{$half}[capacitance] + @n.xint1.xaz_{$half}.nsg13_lv_nmos[cjd] + @n.xint1.xaz_{$half}.nsg13_lv_nmos[cgdol]
    foreach device xn_in.nsg13_lv_nmos xp_in.nsg13_lv_pmos
      let capacitance = capacitance + @n.xint1.xinv_{$half}.{$device}[cgg] + @n.xint1.xinv_{$half}.{$device}[cgsol] + @n.xint1.xinv_{$half}.{$device}[cgdol]
    end
    echo "cg1_$half $&capacitance" >> noise_values.txt

    * read the summing node's parasitic capacitance
    let capacitance = @cnode_x{$half}[capacitance] + @n.xint1.xvcm_{$half}.nsg13_lv_nmos[cjd] + @n.xint1.xvcm_{$half}.nsg13_lv_nmos[cgdol]
    echo "cp1_$half $&capacitance" >> noise_values.txt
    foreach booster n p
      let capacitance = @c.xint1.xinv_{$half}.xboost_{$booster}.xshift.c1[capacitance]
      echo "shift1_{$half}{$booster} $&capacitance" >> noise_values.txt
      let capacitance = @c.xint1.xinv_{$half}.xboost_{$booster}.xfly.c1[capacitance]
      echo "fly1_{$half}{$booster} $&capacitance" >> noise_values.txt
    end
    let capacitance = @c.xint2.xcs_{$half}.c1[capacitance]
    echo "cs2_$half $&capacitance" >> noise_values.txt
    let capacitance = @c.xint2.xci_{$half}1.c1[capacitance] + @c.xint2.xci_{$half}2.c1[capacitance]
    echo "ci2_$half $&capacitance" >> noise_values.txt
    let capacitance = @c.xint2.xcm_{$half}p.c1[capacitance] + @c.xint2.xcm_{$half}n.c1[capacitance]
    echo "cm2_$half $&capacitance" >> noise_values.txt
    let capacitance = @c.xint2.xcc_{$half}.c1[capacitance]
    echo "cc2_$half $&capacitance" >> noise_values.txt
    let capacitance = @c.xint2.xcd_{$half}.c1[capacitance]
    echo "cd2_$half $&capacitance" >> noise_values.txt
  end

  * find how far each level shift moves its inverter's trip point
  * A 1 mHz source on one hold gives the DC sensitivity, because the 1 TH inductors are short there and every loop is closed through the holds.
  foreach half p n
    foreach booster n p
      alter vhold_shift1_{$half}{$booster} acmag = 1
      ac lin 1 1m 1m
      let sensitivity = mag(v(xint1.g{$half}))
      echo "sensitivity1_{$half}{$booster} $&sensitivity" >> noise_values.txt
      alter vhold_shift1_{$half}{$booster} acmag = 0
    end
  end

  * run noise on the differential voltage across Ci1
  noise v(state) vrefp dec 20 10 100g 1
  setplot previous
  set filetype=binary
  write noise_spectra.raw
  echo "complete 1" >> noise_values.txt

else
  echo "noise: a transient sample is missing, so no operating point is set"
end
echo "note: ngspice has no periodic noise analysis and its devices are silent in transient, so in_uvrms is an estimate from .noise of int1's integration-phase network plus kT/C terms of the netlist's capacitors"
.endc
.end
