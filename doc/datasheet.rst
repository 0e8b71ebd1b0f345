Alfrin datasheet
================

Alfrin is a 400 Mb/s optical receiver front end for SKY130. It takes the current of an
external photodiode and delivers limited differential data to a lane sampler, with at least
90 dBΩ of transimpedance at every corner. Its DC-offset cancellation (DOC) loop integrates on a
differential active Miller capacitor (DAMC), after "A Fully Integrated SiGe Optical Receiver
Using Differential Active Miller Capacitor for 4.25 Gb/s Fiber Channel Application". The DAMC
multiplies 15 pF of MIM per side by the gain of a small resistor-loaded pair, so the loop needs
no external capacitor and still holds its low cutoff under 100 kHz. The loop removes the
average photocurrent as well as the circuit offsets.

Every block is a transistor-level SPICE subcircuit on the kit's devices. The DOC loop is drawn
in Magic and every figure below that names the extracted DOC loop was simulated with its
extracted netlist (capacitance only) inside the otherwise schematic chain.

Block diagram
-------------

::

    iin ───[tia, signal]───┐
                           ├──► cell 1 ──► cell 2 ──► cell 3 ──► buffer ──┬──► outp, outn
    vpd ──┤MIM├─[tia, dummy]┘      ▲                                       │
                                   │ correction                      sense │
                             doc_loop: R_int ── DAMC ── gm_c ◄─────────────┘

    vdd ───[rail_filter]─── vdd_tia, both TIAs
    iref ──[bias]────────── vbp for every tail, vcas for the TIA cascodes

.. list-table:: Blocks
   :header-rows: 1
   :widths: 16 60

   * - Cell
     - Circuit
   * - ``tia``
     - Shunt-feedback TIA, NMOS common source with cascode, res_high_po feedback. Used twice:
       the signal TIA sees the photodiode, the dummy a 200 fF MIM to ``vpd``.
   * - ``rail_filter``
     - RC filter that feeds both TIAs from ``vdd``.
   * - ``limiter_input``, ``limiter_cell``
     - Resistor-loaded PMOS pairs. Cell 1 takes the correction current on its loads.
   * - ``cml_buffer``
     - PMOS pair with 650 Ω loads on a shared resistor that sets the output common mode.
   * - ``doc_loop``
     - R_int of 3.65 MΩ per side from the outputs, the DAMC integrator and the correction pair
       ``gm_c`` into cell 1's loads. Drawn block, 28,778 µm².
   * - ``bias``
     - Mirror from ``iref`` to ``vbp`` and a replica for ``vcas``.

Pins
----

``outp − outn`` rises with light. Operating-point voltages at each corner are in the generated
table under Results.

.. list-table::
   :header-rows: 1
   :widths: 10 12 34 44

   * - Pin
     - Direction
     - Range
     - Loading
   * - ``iin``
     - input
     - Photocurrent flows into the pin. Data at 400 Mb/s with 20 µApp on a 10 µA average.
       The average may rise to the largest that the DOC loop holds (model table).
     - Photodiode anode. The pin sits near 0.73 V at tt, so the photodiode's reverse bias is
       ``vpd`` less that.
   * - ``vpd``
     - supply
     - 1.71 to 1.89 V, clean. Every bench ties it to the ``vdd`` value of its corner.
     - Photodiode cathode and the bottom plate of the dummy's 200 fF MIM. It carries the
       average photocurrent. Ripple on ``vpd`` reaches the output with a gain of up to 18.5 dB
       (ss_cold), so it must not be tied to the logic supply.
   * - ``outp``, ``outn``
     - output
     - Limited data, more than 1 V peak to peak differential at every corner. Common mode near
       0.39 V at tt.
     - 650 Ω per side to a shared 100 Ω. Specified into 20 fF per side. The DOC loop's 3.65 MΩ
       sense resistors hang on the same nodes.
   * - ``iref``
     - input
     - 20 µA sourced into the pin. The pin sits near 0.76 V at tt.
     - NMOS diode, W/L = 5/1 µm. The benches drive it through 5 MΩ and 1 pF, as an on-die
       current DAC would.
   * - ``vdd``
     - supply
     - 1.71 to 1.89 V
     - 3.8 mA at tt with 10 µA of light.
   * - ``vss``
     - ground
     - 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 40

   * - Condition
     - Range
   * - Supply ``vdd`` and ``vpd``
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 100 °C
   * - Photodiode
     - 200 fF with 50 Ω in series, cathode on ``vpd``
   * - Data
     - NRZ, 400 Mb/s, 20 µApp on 10 µA of average light, 100 ps edges (10 to 90 %)
   * - Load
     - 20 fF per side
   * - Reference current
     - 20 µA
   * - Trim
     - none, offsets are untrimmed

.. list-table:: Corners of the sign-off
   :header-rows: 1
   :widths: 12 12 12 12 20

   * - Corner
     - Devices
     - ``vdd`` (V)
     - Temperature (°C)
     - Resistors and MIM
   * - tt
     - typical
     - 1.8
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.71
     - 100
     - high
   * - ss_cold
     - slow
     - 1.71
     - 0
     - high
   * - ff_cold
     - fast
     - 1.89
     - 0
     - low

Results
-------

RESULTS_TEXT

.. include:: datasheet_results.rst

Curves
------

The curves come from the same whole run, drawn by ``make datasheet``.

.. image:: img/transimpedance_corners.png

.. image:: img/eye_worst.png

.. image:: img/doc_recovery.png

.. image:: img/noise_density.png

.. image:: img/supply_rejection.png

.. image:: img/offset_histogram.png

Long records
------------

LONG_TEXT

Planted faults
--------------

FAULT_TEXT

Layout
------

The DOC loop is the drawn block, placed by ``layout/doc_loop.tcl`` with the kit's device
generators. Each C_MA is eight 30 × 30 µm MIM units, the two sides together in a common-centroid
4 × 4 array (ABBA/BAAB rows) inside a ring of dummy strips. The DAMC and correction pairs are
interdigitated with end dummies, and the two R_int strings are interleaved. The block passes
KLayout's DRC deck and Magic's full rules with no error and matches its schematic in netgen.

.. image:: img/doc_loop_layout.png
