Integrator gain reading
-----------------------

The gain benches referred each half's gate to a trip point rebuilt from the autozero reading,
a quiet clock's gate offset and 0.46 times the ``vddi`` change, calibrated while a 10 uA
pulse was still ramping ``vddi`` (R26). They now read each step end against a centre clock:
the gain is the output change over the gate change between the two readings, both taken at
the end of the integration phase, less the trip point's move with ``vddi`` between them. The
supply sensitivity comes from the autozero phase, where each gate equals its output, read
before and after a current pulse that ends a phase earlier. A reading whose corrected gate
change has the sign of its output change prints no figure.

The first cut kept the 240 ns integration phases. At slow it read 68.0 dB, but ``vddi`` fell
by 1.75 mV between the centre and the low end, because each step draws charge from it and
the pair alone brings it back with a time constant near 0.8 us (R22). The supply term was
then -809 uV against a gate change of -749 uV, so the figure stood on the calibrated
sensitivity alone. The integration phase of each read clock is now 4 us longer. At slow the
``vddi`` change falls to 75 uV and the supply term to 35 uV, and the figure reads 74.5 dB
(``int1_gain``, slow, commit 5e1eca9, schematic, ``build/g3_slow``). The 6.5 dB between the
two readings of the same circuit is either an error of the correction in the short phase or
booster loops that are still settling at 240 ns, and these runs do not tell them apart.

The same benches on the schematic and on the extracted int1 read:

====================  =======  =========  =========  ==================================
Figure                Corner   Schematic  Extracted  Runs
====================  =======  =========  =========  ==================================
``int1_gain.min_db``  typical  66.22 dB   65.49 dB   commit 5e1eca9, ``build/g3_CORNER``
``int1_gain.min_db``  slow     74.50 dB   73.13 dB   and ``build/signoff/int1``
``int1_gain.min_db``  fast     60.87 dB   60.74 dB
``int1_settle.t_ns``  typical  99.32 ns   120.40 ns  commit ee3be6f, ``build/s4_CORNER``
``int1_settle.t_ns``  slow     185.16 ns  252.31 ns  and ``build/x4_CORNER``
``int1_settle.t_ns``  fast     55.80 ns   68.65 ns
====================  =======  =========  =========  ==================================

With the old reading the extracted int1 read 61.5, 56.0 and 56.4 dB. The settling times did
not change, and the extracted run at slow still misses its 220 ns row.

The first cut also stopped at typical, because it required the pulse to move ``vddi`` by
1 mV and the floor regulator holds it to 0.12 mV there. The pulse now has to move ``vddi``
by at least the change that it corrects, which it does at every corner.

In the saturation-voltage reads, ngspice took ``$device.nsg13_lv_nmos`` for a variable named
``device.nsg13_lv_nmos``, failed every read and voided the run. The name is now written
``{$device}``.

Model bench after the staged tolerance
--------------------------------------

The staged hold replaced the ``tran`` command of ``int1_settle`` by ``run`` and ``resume``.
``model/run.py`` placed its ``wrdata`` line after a ``tran`` command, so it found none and the
fit would have had no settling record. It now places the line after the deck's last ``tran``
or ``resume`` and fails when there is neither (``tests/test_compose.py``).

Supply sensitivity where vddi is stiff
--------------------------------------

On the extracted int1 at typical the 10 uA pulse moved ``vddi`` by only 16.8 uV, because the
floor regulator takes it up, and the sensitivity read 1.79 and 1.95 instead of the 0.56 of
the schematic (``int1_gain``, typical, commit 5e1eca9, extracted, ``build/signoff/int1``).
The check passed, since the ``vddi`` changes that it corrects were 4.4 and 1.2 uV, but the
supply terms of 7.9 to 8.6 uV are then known only to about their own size against gate
changes near 70 uV, which is up to 1 dB on the 65.5 dB figure. At fast the pulse moved
``vddi`` by 37 uV, the sensitivity read 1.03 and 1.11, and the supply terms were up to 7.4 uV
against gate changes of 95 to 140 uV. A pulse large enough to move
a regulated ``vddi`` would move the unregulated one at slow by tens of mV, so the
calibration still needs a form that holds at both ends. This is not fixed.

Settling bench on the extracted int1
------------------------------------

``int1_settle`` first printed the current into ``vddi`` from the feed and pass devices'
drain currents. The extracted netlist has no device names, so those reads failed there, and
signoff voided all three extracted runs because the print rested on them (``signoff run
signoff/int1.toml``, commit 9fe830a). The bench now feeds int1 through its own 0 V source and
prints int1's whole supply current, averaged over the clock before the step, which every
netlist has. That current holds the pair together with int1's bias branches and floor
amplifier.
