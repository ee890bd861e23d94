* integrator loop stability from small kicks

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
.include ../cells/comparator.spice

.param vdd=1.2
.param kick=0
.options method=gear reltol=1e-5 vntol=1e-8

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

* running state near the middle of both swings
* Clock 1 samples a zero input and integrates it against the opposite bit, which puts x1 at +0.1 V differential. From clock 2 on the input equals the selected reference, so int1 holds and int2's input charge cancels its DAC charge.
vinp inp_source 0 pwl(0 0.7 480n 0.7 500n 0.45 980n 0.45 1000n 0.7)
vinn inn_source 0 pwl(0 0.2 480n 0.2 500n 0.45 980n 0.45 1000n 0.2)
rinp inp_source inp 1k
rinn inn_source inn 1k
vd d 0 pwl(0 {vdd} 490n {vdd} 500n 0 990n 0 1000n {vdd})
vdb db 0 pwl(0 0 490n 0 500n {vdd} 990n {vdd} 1000n 0)

* integrators under test, int2 loaded by the comparator, int1's power-on preset off
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab 0 vbp vbn vdd 0 int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd 0 int2
xcomp x2p x2n p1a comp_d comp_db vdd 0 comparator

* kicks, 100 ns into a phase, one phase each
* Each is a small current step into the loop's own node, held for 125 ns and removed before the phase ends. The bench runs once with every kick at zero and once with the kicks, and the difference is the loop's own response.
vk_main_int1_autozero k_main_int1_autozero 0 pulse(0 {kick} 2106n 1n 1n 125n 10)
* kick int1's outputs in its sampling phase and read its inputs, as for int2 below
gk_main_int1_autozero_p 0 x1p k_main_int1_autozero 0 1u
gk_main_int1_autozero_n x1n 0 k_main_int1_autozero 0 1u
vk_main_int1_integration k_main_int1_integration 0 pulse(0 {kick} 2356n 1n 1n 125n 10)
gk_main_int1_integration_p 0 x1p k_main_int1_integration 0 0.3u
gk_main_int1_integration_n x1n 0 k_main_int1_integration 0 0.3u
vk_main_int2_integration k_main_int2_integration 0 pulse(0 {kick} 2606n 1n 1n 125n 10)
gk_main_int2_integration_p 0 x2p k_main_int2_integration 0 0.1u
gk_main_int2_integration_n x2n 0 k_main_int2_integration 0 0.1u
vk_main_int2_autozero k_main_int2_autozero 0 pulse(0 {kick} 2856n 1n 1n 125n 10)
* kick int2's outputs in its sampling phase and read its inputs
* Through the autozero switch and Cc the input is a plain low-pass of the output, so that reading shows the loop's two poles with no zero. A kick into gp read on gp carries the zero of the switch and the output load, and one read on x2p nearly cancels at fast, where the switch resistance is close to 1/gm.
gk_main_int2_autozero_p 0 x2p k_main_int2_autozero 0 1u
gk_main_int2_autozero_n x2n 0 k_main_int2_autozero 0 1u
vk_booster_int1_n_autozero k_booster_int1_n_autozero 0 pulse(0 {kick} 3106n 1n 1n 125n 10)
gk_booster_int1_n_autozero 0 xint1.dn_p k_booster_int1_n_autozero 0 0.3u
vk_booster_int1_n_integration k_booster_int1_n_integration 0 pulse(0 {kick} 3356n 1n 1n 125n 10)
gk_booster_int1_n_integration 0 xint1.dn_p k_booster_int1_n_integration 0 0.3u
vk_booster_int1_p_autozero k_booster_int1_p_autozero 0 pulse(0 {kick} 3606n 1n 1n 125n 10)
gk_booster_int1_p_autozero xint1.dp_p 0 k_booster_int1_p_autozero 0 0.3u
vk_booster_int1_p_integration k_booster_int1_p_integration 0 pulse(0 {kick} 3856n 1n 1n 125n 10)
gk_booster_int1_p_integration xint1.dp_p 0 k_booster_int1_p_integration 0 0.3u
vk_booster_int2_n_integration k_booster_int2_n_integration 0 pulse(0 {kick} 4106n 1n 1n 125n 10)
gk_booster_int2_n_integration 0 xint2.dn_p k_booster_int2_n_integration 0 0.15u
vk_booster_int2_n_autozero k_booster_int2_n_autozero 0 pulse(0 {kick} 4356n 1n 1n 125n 10)
gk_booster_int2_n_autozero 0 xint2.dn_p k_booster_int2_n_autozero 0 0.15u
vk_booster_int2_p_integration k_booster_int2_p_integration 0 pulse(0 {kick} 4606n 1n 1n 125n 10)
gk_booster_int2_p_integration xint2.dp_p 0 k_booster_int2_p_integration 0 0.15u
vk_booster_int2_p_autozero k_booster_int2_p_autozero 0 pulse(0 {kick} 4856n 1n 1n 125n 10)
gk_booster_int2_p_autozero xint2.dp_p 0 k_booster_int2_p_autozero 0 0.15u
vk_main_int2_integration_common k_main_int2_integration_common 0 pulse(0 {kick} 5106n 1n 1n 125n 10)
gk_main_int2_integration_common_p 0 x2p k_main_int2_integration_common 0 0.1u
gk_main_int2_integration_common_n 0 x2n k_main_int2_integration_common 0 0.1u
vk_main_int1_integration_common k_main_int1_integration_common 0 pulse(0 {kick} 5356n 1n 1n 125n 10)
gk_main_int1_integration_common_p 0 x1p k_main_int1_integration_common 0 0.3u
gk_main_int1_integration_common_n 0 x1n k_main_int1_integration_common 0 0.3u

* floor regulator kicks, each in a phase of its own
* Both runs sink 16 uA from int1's vddi and 8.5 uA from int2's from 5.5 us on, which puts every corner's vddi on its floor, slow included, where the feed alone would hold it above. Each kick then steps 2 uA or 0.7 uA into vddi and holds it to the end of the run.
ihold_int1 xint1.vddi 0 pwl(0 0 5500n 0 5510n 16u)
ihold_int2 xint2.vddi 0 pwl(0 0 5500n 0 5510n 8.5u)
vk_regulator_int1 k_regulator_int1 0 pulse(0 {kick} 7106n 1n 1n 10u 20u)
gk_regulator_int1 0 xint1.vddi k_regulator_int1 0 2u
vk_regulator_int2 k_regulator_int2 0 pulse(0 {kick} 8106n 1n 1n 10u 20u)
gk_regulator_int2 0 xint2.vddi k_regulator_int2 0 0.7u

.control
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n) v(xint1.gp) v(xint1.gn) v(xint2.gp) v(xint2.gn) v(xint1.vddi) v(xint2.vddi) v(xint1.dn_p) v(xint1.dp_p) v(xint2.dn_p) v(xint2.dp_p) v(k_main_int1_autozero) v(k_main_int1_integration) v(k_main_int2_integration) v(k_main_int2_autozero) v(k_main_int1_integration_common) v(k_main_int2_integration_common) v(k_booster_int1_n_autozero) v(k_booster_int1_n_integration) v(k_booster_int1_p_autozero) v(k_booster_int1_p_integration) v(k_booster_int2_n_integration) v(k_booster_int2_n_autozero) v(k_booster_int2_p_integration) v(k_booster_int2_p_autozero) v(k_regulator_int1) v(k_regulator_int2)

* run quiet, then kicked
let pass = 0
while pass < 2
  if pass = 1
    alterparam kick=1
    reset
    set run = kicked
  else
    set run = quiet
  end
  tran 0.1n 9u 0 0.5n uic

  * pair each response with its kick
  let resp_main_int1_autozero_p = v(xint1.gp)
  let kick_main_int1_autozero_p = v(k_main_int1_autozero)
  let resp_main_int1_autozero_n = -v(xint1.gn)
  let kick_main_int1_autozero_n = v(k_main_int1_autozero)
  let resp_main_int1_integration = v(x1p) - v(x1n)
  let kick_main_int1_integration = v(k_main_int1_integration)
  let resp_main_int1_integration_common = (v(x1p) + v(x1n)) / 2
  let kick_main_int1_integration_common = v(k_main_int1_integration_common)
  let resp_main_int2_integration = v(x2p) - v(x2n)
  let kick_main_int2_integration = v(k_main_int2_integration)
  let resp_main_int2_integration_common = (v(x2p) + v(x2n)) / 2
  let kick_main_int2_integration_common = v(k_main_int2_integration_common)
  let resp_main_int2_autozero_p = v(xint2.gp)
  let kick_main_int2_autozero_p = v(k_main_int2_autozero)
  let resp_main_int2_autozero_n = -v(xint2.gn)
  let kick_main_int2_autozero_n = v(k_main_int2_autozero)
  let resp_booster_int1_n_autozero = v(xint1.dn_p)
  let kick_booster_int1_n_autozero = v(k_booster_int1_n_autozero)
  let resp_booster_int1_n_integration = v(xint1.dn_p)
  let kick_booster_int1_n_integration = v(k_booster_int1_n_integration)
  * read both PMOS boosters against their own vddi, as int2's below
  let resp_booster_int1_p_autozero = v(xint1.dp_p) - v(xint1.vddi)
  let kick_booster_int1_p_autozero = v(k_booster_int1_p_autozero)
  let resp_booster_int1_p_integration = v(xint1.dp_p) - v(xint1.vddi)
  let kick_booster_int1_p_integration = v(k_booster_int1_p_integration)
  let resp_booster_int2_n_integration = v(xint2.dn_p)
  let kick_booster_int2_n_integration = v(k_booster_int2_n_integration)
  let resp_booster_int2_n_autozero = v(xint2.dn_p)
  let kick_booster_int2_n_autozero = v(k_booster_int2_n_autozero)
  * read int2's PMOS booster against vddi, the rail that its amplifier and drain target ride on
  * The one-sided kick moves int2's vddi, whose recovery through the floor loop takes microseconds, and dp follows it within the window.
  let resp_booster_int2_p_integration = v(xint2.dp_p) - v(xint2.vddi)
  let kick_booster_int2_p_integration = v(k_booster_int2_p_integration)
  let resp_booster_int2_p_autozero = v(xint2.dp_p) - v(xint2.vddi)
  let kick_booster_int2_p_autozero = v(k_booster_int2_p_autozero)
  let resp_regulator_int1 = v(xint1.vddi)
  let kick_regulator_int1 = v(k_regulator_int1)
  let resp_regulator_int2 = v(xint2.vddi)
  let kick_regulator_int2 = v(k_regulator_int2)
  let vddi1 = v(xint1.vddi)
  let vddi2 = v(xint2.vddi)
  let x1p = v(x1p)
  let x1n = v(x1n)
  let x2p = v(x2p)
  let x2n = v(x2n)

  wrdata stability_{$run}.txt resp_main_int1_autozero_p kick_main_int1_autozero_p resp_main_int1_autozero_n kick_main_int1_autozero_n resp_main_int1_integration kick_main_int1_integration resp_main_int1_integration_common kick_main_int1_integration_common resp_main_int2_integration kick_main_int2_integration resp_main_int2_integration_common kick_main_int2_integration_common resp_main_int2_autozero_p kick_main_int2_autozero_p resp_main_int2_autozero_n kick_main_int2_autozero_n resp_booster_int1_n_autozero kick_booster_int1_n_autozero resp_booster_int1_n_integration kick_booster_int1_n_integration resp_booster_int1_p_autozero kick_booster_int1_p_autozero resp_booster_int1_p_integration kick_booster_int1_p_integration resp_booster_int2_n_integration kick_booster_int2_n_integration resp_booster_int2_n_autozero kick_booster_int2_n_autozero resp_booster_int2_p_integration kick_booster_int2_p_integration resp_booster_int2_p_autozero kick_booster_int2_p_autozero resp_regulator_int1 kick_regulator_int1 resp_regulator_int2 kick_regulator_int2 vddi1 vddi2 x1p x1n x2p x2n
  echo "stability: $run run written"
  let pass = pass + 1
end
rusage cputime
.endc
.end
