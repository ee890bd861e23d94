barim design
============

barim samples the input on p1 and integrates it on p2 in int1, while int2 samples int1's
output on p2 and integrates it on p1. The comparator decides at the fall of p1a, and the bit
drives int1's reference switches on p2 and charges int2's DAC capacitor on p2, which is dumped
on p1. The state equations are x1[n+1] = x1[n] + k1 (u[n] - v[n]) and
x2[n+1] = x2[n] + a2 x1[n+1] - b2 v[n], with v = sign(x2) and a2 k1 = b2.

Loop coefficients
-----------------

``design/loop.py`` runs the state equations for a -6 dBFS sine and for DC inputs up to half
scale, and takes each coefficient as the largest unit-capacitor ratio (1/n) that keeps its
integrator within 0.12 V per side, which is the 0.15 V swing less 20% margin. It gives
k1 = 0.2, a2 = 0.5 and b2 = 0.1, with 0.111 V per side on x1 and 0.102 V on x2, and a density
of exactly 0.75 at half scale.

.. image:: plots/loop_coefficients.png

The capacitors follow from these ratios:

============  ========  ========================================
Capacitor     Value     Basis
============  ========  ========================================
Cs1           1.5 pF    kT/C at 85 C (7.3 uVrms in band)
Ci1           7.5 pF    Cs1 / k1, five Cs1 units
Ccm (int1)    1.5 pF    common mode settles in 16 clocks
Cs2           0.5 pF    a third of Cs1
Ci2           1.0 pF    Cs2 / a2
Cd2           0.1 pF    b2 Ci2
============  ========  ========================================

Pair supply headroom
--------------------

Each integrator's inverters run from a local supply ``vddi`` that a PMOS mirror feeds and a
floor clamp holds at about 0.78 V. The table below is made by ``design/headroom.py`` from the
device tables of ``design/devices.py``, for the input devices drawn in ``cells/cinv.spice``
(W = 14 um, L = 0.13 um, both types) at a 6 uA trip current and a 0.78 V clamp. Run
``make headroom`` to remake it.

.. include:: headroom.rst

The table does not close. At the fast corner the clamp holds vddi 14 mV below the upper end of
what the swing needs, and lifts the pair current to about 57 uA per inverter. At the slow
corner the inverters need 1.01 V at 6 uA but the feed leaves 0.93 V, so the pair draws only
about 1.6 uA there, far below the 4.3 uA that the settling budget needs. The architecture's
fallback, a replica-driven n-well bias of the PMOS input devices without trim, or a longer
input device whose threshold is lower in this process, is the next step. Both misses are
listed in ``signoff/pending``.

Loop stability
--------------

Each integrator holds two kinds of feedback loop: the main loop of each inverter, closed
through Ci in the integration phase and through the autozero switch in the sampling phase,
and the four booster loops that regulate the cascode sources (``dn`` and ``dp``). The
``stability`` bench (``benches/stability.sp``) shows them in the clocked circuit itself,
so each loop is judged at the operating point that the running integrators really have,
with every switch, refresh capacitor and held charge in place. No DC operating point of a
switched network is needed.

The bench runs int1 loaded by int2, and int2 loaded by the comparator, with the state held
near the middle of both swings. From the fifth clock on, each phase carries one small
current step into one loop's own node, held for 125 ns and removed before the advanced
phase falls:

==============================  ===========================================  ============
Loop                            Node kicked                                  Step
==============================  ===========================================  ============
main, integration phase         both outputs, opposite signs, then the same  0.3 uA, int2 0.1 uA
main, sampling phase            both inverter inputs, opposite signs         0.3 uA, int2 0.1 uA
NMOS booster, both phases       ``dn`` of the P half's inverter              0.1 uA, int2 0.05 uA
PMOS booster, both phases       ``dp`` of the P half's inverter              0.1 uA, int2 0.05 uA
==============================  ===========================================  ============

The deck runs the whole transient twice, once with every step at zero and once with the
steps, and the difference of the two runs is each loop's own response, free of the
switching transients underneath. ``benches/ringing.py`` reads each response over 120 ns.
It takes the final value from the last fifth of the window, the first swing as the largest
distance from it, and the overshoot as the largest distance on the other side after that
swing. Their ratio gives the damping ratio and the phase margin of the two-pole loop that
rings the same way. Below an overshoot of 0.5% the margin is printed as 72 degrees, which
means "at least 72". A response that still moves by more than 2% of its first swing in the
last fifth of its window is not judged, and the worst figure of its group is then not
printed, so its row fails as not measured.
This is an estimate, not a loop-gain measurement. It cannot tell a loop with a real third
pole from a two-pole loop of the same ringing.
