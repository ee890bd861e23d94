* decision: phases and comparator over twelve clocks

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/phases.spice
.include ../cells/comparator.spice
.options method=gear reltol=1e-4

* supply ramp and clock
* Ramp the supply over the first, unchecked clock, because the latches have no single DC
* operating point and ngspice's fallback stops at slow.
vdd vdd 0 pwl(0 0 400n {vdd})
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 249n 500n)
rclk clk_source clk 100

* phases with the switch gates they drive
xphases clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss phases
xload_p1 p1 vss cap_cmim w=14.1u l=14.1u
xload_p1b p1b vss cap_cmim w=14.1u l=14.1u
xload_p1a p1a vss cap_cmim w=14.1u l=14.1u
xload_p1ab p1ab vss cap_cmim w=14.1u l=14.1u
xload_p2 p2 vss cap_cmim w=14.1u l=14.1u
xload_p2b p2b vss cap_cmim w=14.1u l=14.1u
xload_p2a p2a vss cap_cmim w=14.1u l=14.1u
xload_p2ab p2ab vss cap_cmim w=14.1u l=14.1u

* Flip the input by 1 mV early in each p1, so d toggles every clock, while the common mode visits 0.3, 0.45, 0.6 and 0.25 V.
* The first clock only starts the latch from its operating point and is not checked.
vinp inp_source 0 pwl(0 0.2995 530n 0.2995 540n 0.3005 1030n 0.3005 1040n 0.2995 1530n 0.2995 1540n 0.4505
+ 2030n 0.4505 2040n 0.4495 2530n 0.4495 2540n 0.6005 3030n 0.6005 3040n 0.5995 3530n 0.5995 3540n 0.3005
+ 4030n 0.3005 4040n 0.2995 4530n 0.2995 4540n 0.6005 5030n 0.6005 5040n 0.5995 5530n 0.5995 5540n 0.2505
+ 6030n 0.2505 6040n 0.2495)
vinn inn_source 0 pwl(0 0.3005 530n 0.3005 540n 0.2995 1030n 0.2995 1040n 0.3005 1530n 0.3005 1540n 0.4495
+ 2030n 0.4495 2040n 0.4505 2530n 0.4505 2540n 0.5995 3030n 0.5995 3040n 0.6005 3530n 0.6005 3540n 0.2995
+ 4030n 0.2995 4040n 0.3005 4530n 0.3005 4540n 0.5995 5030n 0.5995 5040n 0.6005 5530n 0.6005 5540n 0.2495
+ 6030n 0.2495 6040n 0.2505)
rinp inp_source inp 1k
rinn inn_source inn 1k
xcap_inp inp vss cap_cmim w=18.2u l=18.2u
xcap_inn inn vss cap_cmim w=18.2u l=18.2u

* comparator with the reference-switch gates it drives
xcomparator inp inn p1a d db vdd vss comparator
xload_d d vss cap_cmim w=5.8u l=5.8u
xload_db db vss cap_cmim w=5.8u l=5.8u

.control
save v(vdd) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) v(d) v(db)
tran 0.1n 6.75u
let vsup = v(vdd)[length(v(vdd)) - 1]
let vh = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let failed = 0

* sum the time both outputs are high after the first clock, which bounds the worst single overlap
let both = (v(d) gt vh) * (v(db) gt vh) * (time gt 505n)
let overlap = integ(both)
let overlap_ns = overlap[length(overlap)-1]*1e9

* check edges on the second clock
let edge = 0
foreach s p1 p1b p1a p1ab p2 p2b p2a p2ab
  let t_edge = -1
  meas tran t_edge trig v($s) val=$&vlow rise=1 td=505n targ v($s) val=$&vhigh rise=1 td=505n > /dev/null
  if t_edge < 0
    let failed = failed + 1
  end
  if t_edge > edge
    let edge = t_edge
  end
  let t_edge = -1
  meas tran t_edge trig v($s) val=$&vhigh fall=1 td=505n targ v($s) val=$&vlow fall=1 td=505n > /dev/null
  if t_edge < 0
    let failed = failed + 1
  end
  if t_edge > edge
    let edge = t_edge
  end
end
let edge_ns = edge*1e9

let gap = 1
let advance = 1
let lag = 1
let delay = 0
let wrong = 0
let times = vector(8)
let k = 1
while k < 13
  let h = 0
  while h < 2
    * time both phase families at each handover
    let t0 = 5n + k*500n + h*250n
    if h = 0
      set old = ( p2 p2a p2b p2ab )
      set new = ( p1 p1a p1b p1ab )
    else
      set old = ( p1 p1a p1b p1ab )
      set new = ( p2 p2a p2b p2ab )
    end
    let i = 0
    foreach s $old
      let tm = -1
      if i < 2
        meas tran tm when v($s)=$&vh fall=1 td=$&t0 > /dev/null
      else
        meas tran tm when v($s)=$&vh rise=1 td=$&t0 > /dev/null
      end
      let times[i] = tm
      let i = i + 1
    end
    foreach s $new
      let tm = -1
      if i < 6
        meas tran tm when v($s)=$&vh rise=1 td=$&t0 > /dev/null
      else
        meas tran tm when v($s)=$&vh fall=1 td=$&t0 > /dev/null
      end
      let times[i] = tm
      let i = i + 1
    end
    if (vecmin(times) < 0) | (vecmax(times) > t0 + 100n)
      echo decision: clock $&k handover $&h phase edge missing
      let failed = failed + 1
    end
    let pairs = vector(5)
    let pairs[0] = vecmin(times[4,7]) - vecmax(times[0,3])
    let pairs[1] = times[0] - times[1]
    let pairs[2] = times[2] - times[3]
    let pairs[3] = times[5] - times[4]
    let pairs[4] = times[7] - times[6]
    if pairs[0] < gap
      let gap = pairs[0]
    end
    if vecmin(pairs[1,2]) < advance
      let advance = vecmin(pairs[1,2])
    end
    if vecmin(pairs[3,4]) < lag
      let lag = vecmin(pairs[3,4])
    end
    let h = h + 1
  end

  * check the decision taken at p1a falling
  let t_decide = times[1]
  let t_p2 = times[4]
  if k % 2 = 1
    set high = d
    set low = db
  else
    set high = db
    set low = d
  end
  let t_made = -1
  meas tran t_made when v($high)=$&vh rise=1 td=$&t_decide > /dev/null
  if (t_made < 0) | (t_made > t_decide + 100n)
    echo decision: clock $&k no edge on $high
    let failed = failed + 1
  else
    if t_made - t_decide > delay
      let delay = t_made - t_decide
    end
  end
  let t_hold = t_decide + 450n
  foreach t $&t_p2 $&t_hold
    let v_high = -1
    let v_low = -1
    meas tran v_high find v($high) at=$t > /dev/null
    meas tran v_low find v($low) at=$t > /dev/null
    if (v_high < 0) | (v_low < 0)
      let failed = failed + 1
    else
      if (v_high < vhigh) | (v_low > vlow)
        let wrong = wrong + 1
      end
    end
  end
  echo decision: clock $&k done
  let k = k + 1
end

* report
let gap_ns = gap*1e9
let advance_ns = advance*1e9
let rise_lag_ns = lag*1e9
let delay_ns = delay*1e9
if failed = 0
  print gap_ns advance_ns rise_lag_ns edge_ns delay_ns overlap_ns wrong
else
  echo decision: $&failed measurements failed, no figures printed
end
.endc

.end
