barim datasheet
===============

barim is a second-order, single-loop, 1-bit switched-capacitor delta-sigma modulator for the
housekeeping ADC of a power-management chip, on IHP SG13G2 ``sg13_lv`` devices. It converts a
differential input of 1 Vpp full scale over a 4 kHz band at a 2 MHz clock (OSR 250), from a
1.08 to 1.32 V supply at -40 to 85 C, with no trim. Both integrators use a pseudo-differential,
gain-boosted class-C cascode inverter, whose cascode gates are driven by common-source
boosters through refreshed level-shift capacitors, so each inverter holds at least 60 dB of DC
gain over 0.3 Vpp per side at a few microamperes. A synthesizable sinc3 decimator turns the
bitstream into 24-bit words at 8 kHz.

.. code-block:: text

              clk --> phases --> p1 p1a p2 p2a (+ complements)        ibias --> bias
   inp -+   +-----------+  x1p  +-----------+  x2p  +------------+
   inn -+-->|   int1    |------>|   int2    |------>| comparator |--> dout --> decimator --> data, valid
            +-----^-----+  x1n  +-----^-----+  x2n  +------------+
                  | refp/refn         | refp/refn         |
                  +-------------------+------ d, db <-----+

Every figure below names its source: the model (``model/barim_model.sv`` with parameters fitted
at that corner), the schematic (transistors with junction areas, int1 without wire loads), or
the extracted int1 layout. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
passives at their worst case) and fast (ff, 1.32 V, 85 C, passives at their best case).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - Pin
     - Direction
     - Level
     - Note
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
     - one supply for the analog blocks and the clocking
   * - ``inp``, ``inn``
     - input
     - common mode 0.45 V, 0.2 to 0.7 V each
     - full scale is 0.5 V peak differential (1 Vpp)
   * - ``refp``, ``refn``
     - input
     - 0.70 V and 0.20 V
     - refp - refn sets full scale
   * - ``vcm``
     - input
     - 0.30 V
     - summing-node precharge only
   * - ``ibias``
     - input
     - 1 uA into the pin, which sits at 0.3 to 0.9 V
     - every bias current is a mirror of it
   * - ``clk``
     - input
     - 2 MHz, 50% duty, CMOS levels
     - p1 (sampling of the input) while ``clk`` is high
   * - ``dout``
     - output
     - CMOS
     - 1 means the input is positive

Operating conditions
--------------------

========================================  ===================  =====================================
Condition                                 Range                Note
========================================  ===================  =====================================
Supply ``vdd``                            1.08 to 1.32 V
Temperature                               -40 to 85 C
Clock                                     2 MHz, 50%           edges of 1 ns through 100 Ohm in the benches
Input source                              at most 1 kOhm       per side, as the benches drive it
Reference source                          50 Ohm, 10 pF        on each of ``refp``, ``refn``, ``vcm``
``dout`` load                             20 fF                the decimator's input and wiring
========================================  ===================  =====================================

Electrical characteristics
--------------------------

Each figure is the worst over the corners listed beside it. The runs are named in the last
column and in ``README.md``.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 12 24

   * - Parameter
     - Conditions
     - Value
     - Source
     - Run
   * - SNDR, 4 kHz band
     - -6 dBFS sine at 1.04 kHz, 2^15 clocks
     - 80.0 dB typical, 83.3 dB slow, 79.1 dB fast (limit 80 dB)
     - model
     - clean-clone sign-off run of 80404a5
   * - In-band input-referred noise
     - 85 C, estimate from .noise and kT/C
     - 18.3 uVrms typical, 17.4 slow, 19.2 fast (limit 12)
     - schematic
     - clean-clone sign-off run of 80404a5
   * - In-band noise at the corner's own temperature
     - typical 27 C, slow -40 C, fast 85 C
     - 17.1, 11.8, 19.2 uVrms
     - schematic
     - the ``model`` bench of the clean-clone sign-off run of 80404a5
   * - Ones density at half-scale DC
     - 0.25 V differential, 128 clocks after 16
     - 0.75 at every corner (limit 0.73 to 0.77)
     - schematic
     - clean-clone sign-off run of 80404a5
   * - Model against transistors, density
     - the same DC input and window
     - 0 at every corner (limit 0.02)
     - model and schematic
     - clean-clone sign-off run of 80404a5
   * - Supply power
     - typical, running at half-scale DC
     - 125.4 uW (limit 200 uW)
     - schematic
     - clean-clone sign-off run of 80404a5
   * - Start-up
     - from a supply ramp, clock running
     - 15 clocks at slow, 10 at typical and fast (limit 16)
     - schematic
     - clean-clone sign-off run of 80404a5
   * - int1 inverter DC gain
     - 0.3 Vpp per side, worst half
     - 67.5 dB typical, 74.0 dB slow, 62.2 dB fast (limit 60 dB)
     - schematic
     - int1_gain runs of 1079f77
   * - int1 inverter DC gain, drawn int1
     - 0.3 Vpp per side, worst half
     - at least 63.3 dB typical, 70.9 dB slow, 62.1 dB fast (limit 60 dB)
     - extracted layout
     - int1 runs of f758047
   * - int1 settling to 0.01%
     - full-scale step
     - 99.3 ns typical, 185.2 ns slow, 55.8 ns fast (limit 220 ns)
     - schematic
     - clean-clone sign-off run of 80404a5
   * - int2 inverter DC gain
     - 0.3 Vpp per side, worst half
     - 68.1 dB typical, 74.1 dB slow, 62.1 dB fast (limit 60 dB)
     - schematic
     - clean-clone sign-off run of 80404a5

int1's settling on the extracted layout is not met at slow (251.1 ns, int1 runs of f758047),
the noise estimate misses its limit at every corner, and the SNDR misses at fast.
``int1_gain`` clocks int1 from the phase generator and reads each clock's inverter input
against its own autozero level; a gate change smaller than the difference between its two
reference clocks gives a lower bound on the gain, which is why the drawn int1's typical
figure reads "at least". ``int2_gain`` reads each step end against a centre clock at the end
of an integration phase stretched by 4 us.
``signoff/pending`` lists every figure that is not met, with its best value.

The plots below are drawn by ``model/plots.py`` (``make plots``) from the model with the
parameters that the ``model`` bench fitted at typical, as each plot's title says. The SNDR
against input level rises by 1 dB per dB up to -3 dBFS, since the in-band noise is thermal.

.. image:: plots/model_spectrum.png

.. image:: plots/model_sndr_level.png

Timing
------

``clk`` high is p1, in which int1 samples the input. The comparator decides at the end of p1,
and ``dout`` changes shortly after the falling edge of ``clk``. It is stable at the rising
edge, where the decimator takes it. The ``modulator_dc`` bench prints the worst delay of
``dout`` from the falling edge (``dout_delay_ns``) and the least time from a change of ``dout``
to the next rising edge (``dout_margin_ns``). At typical they are 5.3 ns and 244.7 ns (schematic,
the ``modulator_dc`` record of ``signoff sim signoff/barim.toml agreement --corner typical``
at commit bd89748, read again by ``benches/measure.py``).

Driving the input and the references
------------------------------------

Drive ``inp`` and ``inn`` about a 0.45 V common mode from a source of at most 1 kOhm per side.
int1 samples the input onto 1.52 pF per side in p1, so the source must settle that charge
within the 240 ns of the phase. The input common mode moves int1's output common mode, so keep
it at 0.45 V. ``refp`` and ``refn`` carry the DAC charge of both integrators, and ``vcm`` the
summing-node precharge. Each needs a low-impedance source and a local capacitor (the benches
use 50 Ohm and 10 pF). Full scale is ``refp - refn``, so noise and drift on that difference
enter the signal directly.

``ibias`` takes 1 uA from an external current source into an NMOS diode. Every bias current of
barim is a mirror of it, so its accuracy sets the power and the speed of both integrators.

The ones density follows the input, (1 + u / 0.5 V) / 2 for a DC input u, as the plot below
shows for the model, with the transistor point at half scale.

.. image:: plots/density_dc.png

Connecting the decimator
------------------------

``rtl/decimator.sv`` holds the sinc3 decimator, module ``decimator`` (decimation by 250, 24-bit
output). It runs on the modulator clock and takes ``dout`` at each rising edge.

==========  =========  ==================================================================
Port        Direction  Function
==========  =========  ==================================================================
``clk``     input      the modulator clock
``rst_n``   input      asynchronous reset, active low, clears every register
``bit_in``  input      ``dout``
``data``    output     24-bit unsigned word, registered
``valid``   output     high for one clock with each new word, every 250 clocks (8 kHz)
==========  =========  ==================================================================

A word is the sum of the last 748 bits weighted by the sinc3 kernel (three boxcars of 250),
so a stream of ones gives 250^3 = 15,625,000 and a zero input gives 7,812,500. The input is
u = (data / 7,812,500 - 1) x 0.5 V. The word flagged at a rising edge ends with the bit taken
four edges before, and the kernel's group delay is 373.5 clocks (187 us). Follow the decimator
with a droop-compensating FIR filter where the passband flatness matters.

The decimator is checked by a self-checking bench in Icarus that drives it with the model's
bitstream and compares every word with a direct convolution (``rtl/decimator_bench.sv``), by
a reset test that counts unknown output bits (``rtl/reset_bench.sv``), and by the kit's stock
OpenROAD flow on ``ihp-sg13g2`` (``flow/run.py``), which routes it and times it with a 5%
derate at the slow and fast Liberty.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - Bench failures, 40 words
     - 0
     - clean-clone sign-off run of 80404a5
   * - Unknown output bits after reset
     - 0
     - clean-clone sign-off run of 80404a5
   * - Routing violations
     - 0
     - clean-clone sign-off run of 80404a5
   * - Worst slack, slow, 5% derate
     - 0.41 ns (hold)
     - clean-clone sign-off run of 80404a5
   * - Worst slack, fast, 5% derate
     - 0.16 ns (hold)
     - clean-clone sign-off run of 80404a5
   * - Standard cells, area
     - 1536 cells, 20,940 um2
     - clean-clone sign-off run of 80404a5

Both corners are timed on the flow's one extracted SPEF, since the platform gives one set of
wire parasitics.

Layout
------

int1 is drawn by ``layout/int1.py`` and checked by the kit's KLayout DRC deck and signoff's
LVS. ``doc/layout.rst`` describes it.

.. image:: plots/int1_layout.png
