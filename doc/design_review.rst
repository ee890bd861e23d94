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
     - Not built yet: int1 has no layout. Listed in ``signoff/pending``.
   * - C4
     - In autozero the inverter runs at unity feedback with only Cc1 and the drains as load,
       so its crossover is about 1.9 times higher than in integration and two poles that
       give 60 degrees there leave about 36 degrees.
     - major
     - The stability bench analyses the autozero phase too, for the main and booster loops,
       and reports the worse phase against the same limits.
     - ``stability`` kicks the main loop of both integrators in both phases (CI at every
       corner; the sampling phase at slow is not judged yet, see ``signoff/pending``).
