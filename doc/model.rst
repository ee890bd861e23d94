barim model
===========

The model is real-number SystemVerilog in ``model/barim_model.sv``. It runs the loop clock by
clock with the state equations of the architecture, and gives each integrator the finite gain,
the dead time and the settling law that the block benches measure at the same corner. It runs
in Icarus (``iverilog -g2012``) and drives the decimator's bench as well as the SNDR runs.

Equations
---------

On the falling edge of ``clk`` (the end of p1) the comparator decides, and int1 integrates the
sampled input against the bit on p2. On the rising edge int2 integrates x1 and the bit's charge
from Cd2 on p1. With v = +-0.5 V the reference level of the bit and u the differential input:

.. code-block:: text

   x1 <- settle(x1, ((1 + 1/A1) x1 + k1 (u + n - v)) / (1 + (1 + k1)/A1))
   x2 <- settle(x2, ((1 + 1/A2) x2 + a2 x1 - b2 v) / (1 + (1 + a2 + b2)/A2))
   d  <- x2 above the comparator's offset, with its hysteresis

The targets are the usual charge balance of a switched-capacitor integrator whose amplifier
has a DC gain A, so finite gain moves both the integrator's pole and its gain. ``settle``
moves the output towards its target during the integration phase less a dead time, which
stands for the phase edge, the switches and the kick that the input plate gives the output.
Above a knee the error e falls as de/dt = -(knee/tau) (e/knee)^p. A class-C inverter draws
more current the further its input is from the trip point, so its rate grows with the error
and p is above 1 where this approximate slewing is faster than linear settling, and below 1
where the output slews. Below the knee the error falls linearly with the time constant tau.
Both parts have closed forms, so the model needs no time step.

Noise n enters at the input as a seeded Gaussian sequence. Its standard deviation is the
noise bench's in-band input-referred estimate times the square root of the OSR, so that its
share of the band is that estimate.

Parameters
----------

The ``model`` bench (``model/run.py model``) runs four block decks at its corner through the
models and cells that signoff hands it, fits the parameters and runs the model:

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Parameter
     - Deck
     - Fit
   * - A1, A2
     - ``int1_gain``, ``int2_gain``
     - The worst half at the worst step end, ``min_db``
   * - Dead time, tau, knee, p
     - ``int1_settle``
     - A grid search of tau, knee and p that matches the times at which the step's error
       passes 36 levels between 70% and 0.02%, counted from the first level. The dead time
       is the rest of the time to the first level.
   * - Noise
     - ``noise`` with ``benches/noise.py``
     - ``in_uvrms`` at the corner's own temperature
   * - k1, a2, b2
     - none
     - The capacitor ratios 0.2, 0.5 and 0.1

int2's step is not simulated. Its settling law is taken to be int1's, which is pessimistic
because int2 settles a smaller load. Its errors are shaped by int1's gain in any case. The
comparator's offset and hysteresis are zero. The bench prints the settling time that the
fitted law gives (``settle_fit_ns``) beside the one of the transistor step, so a poor fit
shows. At typical and fast the two agree within 1.5 ns. At slow the transistor step falls
quickly to about 0.8%, stays near 0.3% for about 40 ns and then falls again, which one law
cannot follow, so the fitted law settles in 202 ns against the step's 185 ns. The model is
pessimistic there, and its error at the end of the 240 ns phase is still below 1e-4 of the
step.

The bench then runs 2^15 clocks with a -6 dBFS sine at bin 17 (1.04 kHz) and prints
``sndr_db`` from a Hann-windowed FFT over the 4 kHz band, with the three tone bins as signal and
the rest of the band above the DC bins as noise and distortion (``model/spectrum.py``).

Agreement
---------

The ``agreement`` bench runs the same block decks, then the transistor deck
``benches/modulator_dc.sp`` and the model with the same half-scale DC input (0.25 V
differential), and compares the ones density of both over 128 clocks after 16. The model's
first recorded bit is the rising edge at which the transistor bench reads its first.
