Design review
=============

The plan was reviewed twice before and during the first transistor cut. Each finding below
was shown by a worked case, fixed in the architecture or the circuit, and is covered by the
run named in its row. The last column says whether that run has been made, and where.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its state
   * - R1
     - At ff, 85 C, 1.32 V the input devices sized at the slow corner leave the pair supply
       at 0.48 to 0.62 V, below the 0.73 to 0.79 V that 0.3 Vpp needs, so the cascodes fall
       out of saturation.
     - blocker
     - A floor clamp holds the pair supply (``vddi``) at about 0.78 V beside its current
       feed. The fallback is a replica-driven n-well bias without trim.
     - The headroom table in ``doc/design.rst`` (made). ``int1_gain`` and ``int2_gain``
       at fast print ``vddi`` and the cascode drain voltages (run in CI at every corner).
   * - R2
     - Pinning a booster gate for a whole phase to refresh its level shift walks the cascode
       gate by 0.1 to 0.2 V per phase, and int2 refreshed while it integrates loses the boost.
     - blocker
     - A permanent level-shift capacitor, refreshed by charge sharing with a flying
       capacitor of half its size. The refresh phase is a port (p1 for int1, p2 for int2).
     - ``int2_gain`` (CI at every corner; 60.56 dB at typical). The cascode-gate probe at
       slow in ``int1_settle_mismatch`` is not written yet.
   * - R3
     - With the common-mode feedback referred to ``vcm`` the outputs sit at 0.15 to 0.45 V,
       and the NMOS cascode loses 12 to 20 dB at the low step end.
     - major
     - The capacitive feedback refers the output common mode to the autozeroed trip point.
       ``vcm`` only precharges the summing node.
     - ``int1_gain`` prints the gain at each step end and the output common mode (CI).
   * - R4
     - Opening the input switch first on the advanced phase leaves signal-dependent channel
       charge on Cs1: 6 to 14% gain error and a density of 0.765 to 0.785 at slow.
     - major
     - The summing-node and autozero switches open on the advanced phase, the input switch
       on the plain phase.
     - ``modulator_dc`` at slow (CI). The half-scale charge check against
       (Cs1/Ci1)(vin - vref) is not run yet.
   * - R5
     - A PMOS-input StrongARM into a plain NAND latch gives d = db = 1 for all of p1,
       shorting the references through Cd2's switches. A decision taken at p1a must not
       reach int2 in the same p1.
     - blocker
     - An SR latch that holds through reset, break-before-make reference switches, and Cd2
       charged on p2 and dumped on p1.
     - ``decision`` at every corner, judged by the rows ``decision_overlap``,
       ``decision_wrong``, ``phases_gap`` and ``phases_advance`` of ``signoff/barim.toml``
       (CI). ``modulator_dc`` at fast (CI).
   * - R6
     - At slow the settling budget left out 2 to 5 kOhm of switch resistance, the droop of
       the slewing charge on the pair supply and a 2.4 pF load, giving 234 ns.
     - major
     - Switches of at most 2 kOhm at slow, about 200 pF of pair-supply decoupling, and at
       least 212 uS of input transconductance per inverter.
     - ``int1_settle`` at slow prints the droop and its recovery (CI). The rerun with half
       the decoupling is not made yet.
   * - R7
     - The shared pair supply recovers over about one period, so single-ended figures read
       33 to 41 dB and 233 ns while the differential circuit is fine.
     - major
     - Settling is judged on the differential output. Gain is judged per half, with each
       half's own supply sensitivity removed.
     - ``int1_gain``, ``int1_settle`` and ``int2_gain`` (CI).
   * - R8
     - At reltol 1e-4 the tolerance near 0.49 V is 50 uV, against a 100 uV gate change at
       60 dB and a 20 uV settling band.
     - major
     - Gain and settling benches run with reltol 1e-6 and vntol 1 nV, and are rerun once at
       ten times tighter tolerance.
     - The tolerance rerun, recorded in ``doc/design_notes.rst`` for ``int2_gain``
       (60.56 dB, and 60.546 dB at reltol 1e-7). Not yet made for ``int1_gain`` and
       ``int1_settle``.
   * - R9
     - Stability analysed with the booster gates pinned by 1 TH inductors at their refresh
       levels puts a cascode gate near a rail, an operating point that never occurs.
     - major
     - The stability bench needs no DC point at all: it kicks each loop with a small current
       step inside the clocked transient (``doc/design.rst``, Loop stability). The noise
       bench, which needs one for ``.noise``, takes each stored capacitor voltage from a
       transient of the same netlist and imposes it at DC through an inductor and a source.
     - ``stability`` prints each integrator's ``vddi`` and outputs at its first kick, and
       ``noise`` prints its operating point beside the transient's end-of-phase values
       (both in CI at every corner).
   * - R10
     - Nine whole-modulator runs and tight-tolerance block runs leave no room in a 30-minute
       CI.
     - minor
     - Whole-modulator runs stay under 10 CPU-minutes, saving only the needed nodes.
       Planted faults aim at block benches.
     - CI wall time and each whole-modulator run's CPU time in ``README.md``.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its state
   * - C1
     - A settling bench that compares the output with its end-of-phase value passes a
       booster doublet whose 0.3% tail with 100 ns time constant settles only at 340 ns
       against the true final value.
     - major
     - ``int1_settle`` holds the measured integration phase on for several microseconds and
       takes the final value from the flat output. The 220 ns limit stands.
     - ``int1_settle`` (CI). The final value is the mean over the last 200 ns of an
       integration phase held on for about 3.2 us.
   * - C2
     - Removing the supply drift by subtracting the mean of the two halves averages a
       58 dB half with a 69.5 dB half and reports 62 dB for both.
     - major
     - Each half is corrected by its own input shift per volt of ``vddi``, measured with no
       output step. The mean of the halves is never subtracted.
     - ``int1_gain`` and ``int2_gain`` (CI).
   * - C3
     - The drawn int1 is neither checked nor extracted while its rows run on the schematic
       in a configuration of kind models.
     - major
     - A second configuration of kind analog lists int1 as its drawn cell and holds the
       ``int1_gain`` and ``int1_settle`` rows at all three corners.
     - ``signoff/int1.toml`` (DRC, LVS, and both rows on the extracted int1 at three
       corners). The layout is described in ``doc/layout.rst``.
   * - C4
     - In autozero the inverter runs at unity feedback with only Cc1 and the drains as load,
       so its crossover is about 1.9 times higher than in integration and two poles that
       give 60 degrees there leave about 36 degrees.
     - major
     - The stability bench analyses the autozero phase too, for the main and booster loops,
       and reports the worse phase against the same limits.
     - ``stability`` kicks the main loop of both integrators in both phases (CI at every
       corner; the sampling phase at slow is not judged yet, see ``signoff/pending``).

Findings of the review of the first cut and of the pair supply
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its state
   * - R11
     - The pair bias did not follow the pair. At slow the 0.13 um inputs needed 1.01 V of
       vddi for 6 uA against 0.93 V fed, so the pair starved (0 dB, 1442 ns). At fast the
       floor held about 57 uA per inverter and the input VDsat outgrew a fixed 75 mV drain
       target (49 dB).
     - blocker
     - Per-side input lengths (NMOS 8/0.13 um, PMOS 20/0.5 um), a replica inverter on each
       vddi that sets the drain targets and the booster currents, and a feed with under 0.1
       V of drop at slow.
     - Headroom table at the four crossings (made, ``doc/headroom.rst``). int1_gain,
       int1_settle and int2_gain at three corners with VDS against VDsat printed (CI).
       int1_settle improved to 766 ns at slow and int1_gain to 56.6 dB at fast; both rows
       stay in ``signoff/pending``.
   * - R12
     - Switches on mid-rail nodes at slow: the Ci1 switch gives 8 to 42 kOhm in series with
       7.5 pF, and the 0.5/0.13 um autozero switch 70 to 480 kOhm inside the autozero loop.
     - blocker
     - Autozero switches lengthened to 0.5 um (2 um wide in int1, 1 um in int2), and int1's
       input switches made 4/8 um at 0.5 um (about 4 kOhm over 0.2 to 0.7 V at slow). The
       Ci1 switches keep their size, because larger ones made settling at slow worse
       (``doc/design_notes.rst``).
     - int1_settle prints the autozero error left at the end of the sampling phase, under
       1.5 uV at slow and at every crossing (``doc/crossings.rst``).
   * - R13
     - The stability bench stopped in its first transient at every corner and analysed only
       the integration phase.
     - major
     - A plain deck that kicks every main, booster and floor loop of both integrators in
       both phases inside the running transient (``doc/design.rst``, Loop stability).
     - ``stability`` at three corners (CI), with rows stability_main, stability_booster and
       the project's stability_regulator.
   * - R14
     - The review table claimed runs that did not exist (int2_gain, decision in CI) and the
       README held two of seven figures.
     - major
     - int2_gain and noise benches written, decision judged by rows of its own, and the
       README table lists every transistor row at typical with its run.
     - This table and the README, checked against the CI run of the same commit.
   * - R15
     - Benches reach their operating point only through ngspice's transient fallback, so
       held nodes start arbitrarily.
     - major
     - Every block bench starts from a discharged 200 ns supply ramp with no operating point,
       and the gain and settling benches hold 32 clocks before they measure, which the slow
       corner needs from that start. The start-up deck starts as modulator_dc does and reads
       the halves' mean on the booster gates, so the idle pattern no longer sets its count.
     - Two-start comparisons in ``doc/design_notes.rst`` for the block benches and
       modulator_dc.
   * - R16
     - Whole-modulator runs take 13 to 15 CPU-minutes, and startup is a third run per
       corner.
     - major
     - None found for modulator_dc: every looser step control tried ends in "timestep too
       small" at some corner or start. Benches share no results and signoff judges a figure
       only under its own bench, so startup keeps its own run, now 22 us long.
     - CPU times in the README and ``doc/design_notes.rst`` (modulator_dc 23 to 26.5 CPU-
       minutes, startup 8 to 9). modulator_dc is still over the 10 CPU-minutes.
   * - R17
     - A headroom sum over the whole stack hid a short NMOS side at ff, 85 C with 0.5 um
       inputs.
     - blocker
     - The headroom script checks each side on its own at each crossing, and the input
       lengths are chosen per type.
     - Headroom table per side (made). The simulation leaves each stacked device within 50
       mV of VDsat at fast, less than the table shows.
   * - R18
     - An NMOS follower cannot hold 0.78 V with 100 uA at ff, 85 C, 1.08 V.
     - blocker
     - A PMOS pass device from vdd under an NMOS-pair error amplifier against a fixed floor
       of 0.90 V taken from refp.
     - stability_regulator at three corners (CI, 72 degrees or more). The ff, 85 C, 1.08 V
       crossing is not run yet.
   * - R19
     - A floor taken from replicas that carry the pair current closes a loop with a gain
       near one at fast.
     - major
     - The floor is a divider ratio of refp, and nothing that carries the pair current
       reaches it.
     - By construction (``cells/int1.spice``). The start-up figure on the new supply comes
       from CI.
   * - R20
     - At slow vddi recovers over 1.2 to 1.7 us, so settling rests on the halves' matching.
     - minor
     - Not fixed. At slow vddi still recovers from its step droop over about 1 us, and
       int1_settle misses its row there (``signoff/pending``).
     - int1_settle prints vddi across the window (CI). int1_settle_mismatch at slow is
       listed in ``signoff/pending``.

Review of the power-on preset
-----------------------------

The start-up count missed its row because every capacitor starts discharged and int1's
capacitive common-mode feedback removes only Ci1/(Ci1+Ccm) = 0.83 of the output common-mode
error a clock. The power-on preset (``cells/por.spice``) adds a block and a port of int1, so
its plan was worked through the same way before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its state
   * - P1
     - A timer that charges a capacitor from a bias current starts once ``vbp`` is up, near
       0.6 V of supply. With a 10 us supply ramp it released the preset at 5.0 to 8.9 us,
       before the ramp ended and before the first clock, so no preset took place.
     - blocker
     - The timer counts clocks: a 100 fF bucket filled on ``p2`` is shared with a 1.05 pF
       timer on ``p1``, and the preset is released in the sixth sampling phase.
     - A scratch deck of ``bias``, ``phases`` and the block after 2 us and 10 us ramps
       (``doc/design_notes.rst``, Start-up, attempt 3; made). ``startup`` itself ramps over
       2 us, as ``modulator_dc`` does, and has not been run with a 10 us ramp.
   * - P2
     - The timer is not re-armed by a short supply dip that leaves it charged, so the preset
       does not repeat.
     - minor
     - Not fixed. The loop then recovers without it, as it did before the preset (20 to 22
       clocks).
     - None.
   * - P3
     - A preset switch on ``fp`` and ``x1p`` adds load and charge injection to the running
       integrator. Transmission gates of 1/2 um cost 0.26 ns of ``int1_settle`` at slow.
     - minor
     - One 1/0.5 um NMOS per side, driven by ``preset`` alone, which is low once released.
     - ``int1_settle`` and ``int1_gain`` at typical and slow (``doc/design_notes.rst``;
       made). The block benches tie ``preset`` low, and ``modulator_dc`` and ``startup`` run
       the block itself (CI).

Review of the second cut and of the regulated pair supply
---------------------------------------------------------

The second cut met every transistor row at three corners except noise, and missed both
mismatch rows and int1's extracted rows at slow. The findings below come from that cut and
from a review of the revised pair supply. The regulated supply is kept in
``design/next/regulated_pair_supply.patch`` and is not in the cells yet, so the rows that
name it were run on a copy of the cells with the patch applied. "CI" means the clean-clone
sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its state
   * - R21
     - At typical the fixed 0.90 V floor, not the feed, sets the pair current, which grows
       with device width (int1 scaled by three drew 285 uW).
     - blocker
     - vddi regulated to a replica set point fed at 1/N of the pair current, with a current
       share that rises at the hot, fast end. Built in the patch, not in the cells.
     - The patch's headroom table prints which share holds and the pair current (made, open
       at typical on the PMOS side and at both ff, 85 C rows). ``modulator_dc`` at typical on
       the patch read 140.4 uW. The cells in CI still run on the fed supply and floor.
   * - R22
     - At slow vddi recovers from a full-scale step's 3.9 mV droop over about 0.6 us, so 15 of
       30 mismatch runs settle late.
     - major
     - The regulated vddi. Not in the cells.
     - ``int1_settle`` prints vddi 200 ns after the step (CI). Four mismatch samples at slow
       read 167 to 476 ns with vddi 3.3 mV low at 200 ns on the cells, and 172 to 181 ns on the
       patch. int1_settle_mismatch is in ``signoff/pending``.
   * - R23
     - The floor amplifier's low gain lets vddi sag to 0.888 V at fast.
     - major
     - Regulator gain that holds vddi within 10 mV from no load to the full fast load.
     - Not met by the patch, whose vddi sits 20 mV above its set point at typical and 9 mV
       below it at fast (about 3.6 mS). ``int1_gain`` prints vddi and each VDS against VDsat
       (CI). The ff, 85 C, 1.08 V crossing was not run.
   * - R24
     - Drain targets and booster currents set by devices of 1 to 3 times the minimum area.
     - major
     - Every such device at least 16 times the minimum gate area. Built in the patch.
     - ``int1_gain`` prints ``vtn``, ``vtp``, ``vbb_n``, ``vbb_p``, ``vgn`` and ``vgp`` in
       every mismatch run (int1_gain runs of 1079f77, on the cells without the patch: 30 runs
       at slow, 70.5 to 75.0 dB, row met).
   * - R25
     - The noise estimate counted the CMFB reset and the inverter's gate capacitance nowhere
       and the autozero-phase inverter noise twice.
     - blocker
     - Each term counted once, and the budget sizes (Cs1 3 pF, g = 1.5).
     - ``noise`` prints each term (CI). The corrected estimate of the second cut, 18.3, 17.4
       and 19.2 uVrms, stands beside the old one in ``doc/design_notes.rst``. A copy with the
       budget sizes read 9.3, 8.8 and 9.7 uVrms but settled in 1248 ns at slow without the
       regulated supply. The noise row is in ``signoff/pending``.
   * - R26
     - The gain bench's trip estimate and quiet-clock offset biased every reading and gave
       0 dB in six mismatch runs.
     - major
     - Each step end is read against a centre clock at the end of an integration phase
       stretched so that vddi has settled, and a reading on the wrong side of its trip point
       prints no figure.
     - ``int2_gain`` at three corners, each gain printed with its supply term (CI). The same
       reading in 240 ns phases gave 68.0 dB at slow against 74.5 dB, and these runs do not tell
       whether the difference is the supply correction or booster loops still settling
       (``doc/design_notes.rst``). ``int1_gain`` now reads as R32 says.
   * - R27
     - Extraction cost 5.0 to 5.4 dB at every corner.
     - blocker
     - The cause found node by node.
     - ``doc/layout.rst``, "Where the extraction loss goes" (made): with the own-autozero
       reading the loss is traced to the wiring on the input ports and the booster gates. The
       extracted int1 reads at least 63.3, 70.9 and 62.1 dB (int1 runs of f758047), 3.1 dB
       below the schematic at typical on its lowest resolved end. The 50 mV headroom is not
       closed.
   * - R28
     - An NMOS-input amplifier loaded from vdd has no room for inputs at 0.89 to 1.02 V.
     - major
     - Both inputs shifted down by matched NMOS followers from ``ibias``. Built in the patch.
     - The patch's headroom table lists the amplifier's devices, and its stability bench reads
       the regulator kick at three corners (72.2 degrees, overshoot under the bench's floor).
       The ff, 85 C, 1.08 V crossing was not run.
   * - R29
     - The settling budget started from the schematic, not the extracted figure.
     - major
     - Budget from the extracted figure, about 1.6 times the gm at slow.
     - ``int1_settle`` on the extracted int1 at slow (int1 runs of f758047, 251.1 ns, in
       ``signoff/pending``). The pair current has not been raised.
   * - R30
     - The sampling term was labelled as both phases, and the extracted summing-node wiring
       raises the noise gain.
     - minor
     - Labels corrected, margin stated.
     - ``noise`` labels each term with its phase (CI). The noise bench runs on the schematic
       only.
   * - R31
     - A full-scale step draws 1.7 to 1.8 pC from vddi; 3 mS leaves 0.43 mV at 200 ns.
     - minor
     - At least 4 mS at the weakest corner, or 300 pF of decoupling.
     - Not met by the patch (about 3.6 mS at typical). ``int1_settle`` prints vddi at 200 ns
       after the step (CI).
   * - R32
     - Ideal phases and a centre-clock gate hid half N's booster-gate coupling on the drawn int1.
     - major
     - Phases from ``phases``, own-autozero reading, booster gates and input ports shielded.
     - ``int1_gain`` (int1 runs of f758047): the extracted int1 meets the row at every
       corner.
   * - R33
     - A gate change within the reference's resolution, on the output's side, voided slow.
     - major
     - Such a change gives a lower bound on the gain.
     - ``tests/test_inverter_gain.py``; extracted slow reads 70.9 dB (int1 runs of f758047).
