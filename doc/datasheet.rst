Alfrin datasheet
================

Alfrin is a 400 Mb/s optical receiver front end for SKY130, in one lane (``receiver``) or in two
lanes that share one bias reference (``dual_receiver``). Each lane takes the current of an
external photodiode and delivers limited differential data to a lane sampler, with at least
90 dBΩ of transimpedance at every corner, and can be powered down by its own ``en`` pin. Its
DC-offset cancellation (DOC) loop integrates on a differential active Miller capacitor (DAMC),
after "A Fully Integrated SiGe Optical Receiver Using Differential Active Miller Capacitor for
4.25 Gb/s Fiber Channel Application". The DAMC multiplies 15 pF of MIM per side by the gain of
a small resistor-loaded pair, so the loop needs no external capacitor and still holds its low
cutoff under 100 kHz. The loop removes the average photocurrent as well as the circuit offsets.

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

    TIA outputs ──[los_detector]── los_raw ──[los_filter, logic]── los

    vdd ───[switch, rail_filter]─── vdd_tia, both TIAs
    en ────[bias_lane]───── vbp for every tail, vcas for the TIA cascodes
    iref ──[bias_ref]────── vbn, the only net that two lanes share besides the supplies

.. list-table:: Blocks
   :header-rows: 1
   :widths: 16 60

   * - Cell
     - Circuit
   * - ``tia``
     - Shunt-feedback TIA, NMOS common source with cascode, res_high_po feedback. Used twice:
       the signal TIA sees the photodiode, the dummy a 200 fF MIM to ``vpd``.
   * - ``rail_filter``
     - RC filter that feeds both TIAs from ``vdd``, behind a PMOS switch that opens in
       power-down.
   * - ``limiter_input``, ``limiter_cell``
     - Resistor-loaded PMOS pairs. Cell 1 takes the correction current on its loads.
   * - ``cml_buffer``
     - PMOS pair with 650 Ω loads on a shared resistor that sets the output common mode.
   * - ``doc_loop``
     - R_int of 3.65 MΩ per side from the outputs, the DAMC integrator and the correction pair
       ``gm_c`` into cell 1's loads. Drawn block, 28,778 µm².
   * - ``bias_ref``
     - NMOS diode for ``iref``, with an RC filter (20 kΩ, 1.9 pF) on its gate line ``vbn``.
   * - ``bias_lane``
     - The lane's mirror from ``vbn`` into its PMOS diode for ``vbp``, the ``vcas`` replica, and
       the power-down switches with their gates.
   * - ``los_detector``
     - Loss-of-signal detector on the TIA outputs: PMOS followers, AC coupling, two gain
       stages biased from a beta multiplier, a second AC coupling, a peak rectifier against a
       replica rectifier on a threshold chain fed from ``vbn``, and a comparator whose output
       switches the chain for hysteresis.
   * - ``lane``, ``receiver``, ``dual_receiver``
     - Tops. A lane holds ``bias_lane``, the signal path, the DOC loop and the detector.
       ``receiver`` is ``bias_ref`` with one lane, ``dual_receiver`` ``bias_ref`` with two.
   * - ``los_filter``
     - Synthesizable SystemVerilog (``rtl/los_filter.sv``), one a lane in the host die's
       logic: synchroniser and debounce counts from ``los_raw`` to ``los``.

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
     - Photocurrent flows into the pin. Data at 400 Mb/s with 20 µApp on a 10 µA average,
       where the rows of the specification are met. The DOC loop holds more average light
       (model table), but the output offset grows and the transimpedance falls with it, and
       near the top of that range the offset row fails at tt and the transimpedance row at
       ff, 100 °C, 1.71 V.
     - Photodiode anode. The pin sits near 0.73 V at tt, so the photodiode's reverse bias is
       ``vpd`` less that.
   * - ``vpd``
     - supply
     - 1.71 to 1.89 V, clean. Every bench ties it to the ``vdd`` value of its corner.
     - Photodiode cathode and the bottom plate of the dummy's 200 fF MIM. It carries the
       average photocurrent. Ripple on ``vpd`` reaches the output with a gain of up to 18.4 dB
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
   * - ``en``
     - input
     - 1.8 V CMOS level on ``vdd``. High runs the lane, low powers it down.
     - Two small inverters in ``bias_lane``. The benches drive it through 1 kΩ with 200 ps
       edges.
   * - ``los_raw``
     - output
     - 1.8 V CMOS level on ``vdd``. High means no signal. High whenever ``en`` is low.
     - A CMOS gate of W 1 µm and 0.5 µm, for one logic input. Asynchronous: it must pass
       ``los_filter`` or another synchroniser.
   * - ``vdd``
     - supply
     - 1.71 to 1.89 V
     - 3.9 mA at tt with 10 µA of light, under 0.5 µA a lane with ``en`` low.
   * - ``vss``
     - ground
     - 0 V
     -

``dual_receiver`` has the pins of each lane with ``_a`` and ``_b`` after ``iin``, ``outp``,
``outn``, ``los_raw`` and ``en``, and one ``vpd``, ``iref``, ``vdd`` and ``vss`` for both.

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

The table below gives every row of the specification at each corner. Each cell holds two
figures: the chain with the schematic DOC loop (``signoff sim ... --schematic``) and the chain
with the extracted DOC loop (the whole ``signoff run signoff/alfrin.toml``). Rows at tt alone
are the mismatch, power and power-up rows. Every binding row is met at every corner, and the
run's last line reads SIGNOFF PASS. The extracted C_MA is about 5 % above the schematic's, so
the extracted loop has a slightly lower cutoff. The bandwidth falls by about 5 % with the
extracted loop, because its correction pair and wiring load cell 1's outputs.

Noise is an estimate from ``.noise``, the output noise integrated to 400 MHz over the 10 MHz
transimpedance. Supply rejection is the largest gain from ``vdd`` ripple to the differential
output from 1 to 200 MHz with matched devices. The offset row is mean plus and minus three
sigma of 50 mismatch samples.

The behavioural model (its equations are in the model note) takes its parameters from block
benches at each corner and runs beside the transistor chain's own ``ac`` bench. It agrees with
the chain on the low cutoff within 1 % at every corner, against 15 % allowed.

The generated tables below still come from the run named in their header, made with the first
detector on cell 2's outputs, and were not generated again for the detector on the TIA
outputs. The loss-of-signal levels of the present detector are in the table that follows, from
``signoff sim signoff/alfrin.toml los_levels los_assert los_deassert`` at commit 09d9d50 on
2026-12-21. Every run there settled, 15 of its 1092 runs after the longer hold. Its times are in
the table after that, from ``.ci/run`` on a clean clone of commit cf91020 on 2026-12-21. At the
two crossings the mismatch samples search only the level that their row reads.

.. list-table:: Loss-of-signal levels and times, detector on the TIA outputs
   :header-rows: 1
   :widths: 30 10 10 10 12 12 12

   * - Place
     - A (µApp)
     - D (µApp)
     - 20 log10(D/A) (dB)
     - A, mean − 3σ
     - D, mean + 3σ
     - hysteresis, mean − 3σ
   * - tt
     - 3.90
     - 5.51
     - 3.00
     - 3.14
     - 6.19
     - 2.54
   * - ss_hot
     - 3.68
     - 5.35
     - 3.25
     - 
     - 
     - 
   * - ss_cold
     - 4.19
     - 5.75
     - 2.75
     - 
     - 
     - 
   * - ff_cold
     - 3.90
     - 5.51
     - 3.00
     - 
     - 
     - 
   * - ff, 100 °C, 1.71 V, low passives
     - 3.57
     - 5.27
     - 3.38
     - 
     - 6.00
     - 
   * - ss, 0 °C, 1.89 V, high passives
     - 4.01
     - 5.43
     - 2.63
     - 3.33
     - 
     - 

.. list-table:: Loss-of-signal times from the single chain run
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - light going dark to los rising (µs)
     - 2.663
     - 2.943
     - 2.683
     - 2.443
   * - data stopping on steady light to los rising (µs)
     - 2.145
     - 2.185
     - 1.985
     - 2.105
   * - data returning from dark to los falling (µs)
     - 10.45
     - 10.45
     - 10.49
     - 10.41
   * - bit errors in the 128 bits after los falls
     - 0
     - 0
     - 0
     - 0
   * - eye height over those bits (mV)
     - 1111
     - 1277
     - 1270
     - 909.4

.. include:: datasheet_results.rst

Modes
-----

With ``en`` high the lane runs as the tables above describe. With ``en`` low:

- the lane's mirror branch and ``vcas`` replica feed are cut, ``vbp`` is pulled to ``vdd`` and
  ``vcas`` to ``vss``, so every tail stops;
- a high-threshold PMOS switch opens the TIA rail, and matched NMOS switches clamp both TIA
  inputs to ``vss``, so a lit photodiode stays reverse-biased and no node rises above ``vdd``;
- the detector's tails stop with ``vbp`` and ``los_raw`` is held high;
- ``bias_ref`` keeps running for the other lane.

The lane then draws leakage alone, which peaks with fast devices at 100 °C and 1.89 V. The
row ``powerdown_current_hot`` holds it there, and the table under Results gives the four
corners.

When ``en`` rises the tails come back as ``vbp`` slews down, in about 250 ns at tt (the supply
current of the two-lane data run). The input clamps are released only once ``vcas`` is up, so
the inputs never follow the recovering rail. The DOC loop then acquires the average light with
data running. The limited data are received without error well before the loop has settled, and
the 128 bits sent from 5 µs after ``en`` are received without error at every corner.

Loss of signal
--------------

Each lane tells the host when its light or its data is gone. The detector senses modulation,
not average light, so steady light with no data reads as no signal. It taps the two TIA
outputs, where the gain from the photodiode is R_F's, through two PMOS followers of about
2 fF each. An AC coupling at about 0.7 MHz removes the pair's standing difference, which is
the average light times R_F, together with the TIA pair's offset.

Two degenerated NMOS stages with resistor loads follow. Their tail currents come from a beta
multiplier inside the detector, V_T ln 8 / R_B, so gm times each resistor holds over process
and temperature and each stage's gain is close to a ratio of resistors. A second AC coupling
puts both rectifiers on one bias. The signal rectifier, two NMOS followers on a common source,
follows the peak of the amplified data. A replica rectifier reads a threshold chain, a copy of
the shared reference current (mirrored from ``vbn``) through ``res_high_po`` resistors. Referred
to the photodiode the threshold is the reference current times ratios of resistors, so the
levels hold over the corners and crossings where the gain of the limiter cells moves by more
than 15 dB. The comparator's output selects the chain's outer taps while it reads no signal
and its inner taps after, which sets the hysteresis. ``los_raw`` is high for no signal.

The assert level A is the largest light amplitude at which ``los_raw`` rises from signal
present, and the deassert level D the smallest at which it falls from dark, both on 10 µA of
average light with PRBS7 at 400 Mb/s. They come from static runs of the detector, bisected, with
the tap's gain from the lane's own AC run at the corner and the tap's operating point with its
offset, never from a ramp of the light, whose lag would read as hysteresis. Each run steps the
light from 20 µApp (A) or from dark (D) to the trial amplitude and holds it until ``los_raw``
has settled. ``los_raw`` is read 3 µs after the step and again at 4.5 µs, and a run whose two
reads differ is repeated with both times doubled. Next to a level the detector takes several
microseconds to decide. The mismatch rows
take each sample's tap offset and detector together, at tt and at the two crossings where
each level is nearest its limit: ff, 100 °C, 1.71 V with low passives for D, and ss, 0 °C,
1.89 V with high passives for A. Each holds 30 samples with fixed seeds.

``los_filter`` runs in the host die's logic on that die's 50 MHz clock, one for each lane. The
receiver itself needs no clock.

.. list-table:: ``los_filter`` ports
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - 50 MHz, from the host die's clock tree
   * - ``rst_n``
     - input
     - Asynchronous reset, low active. Sets ``los``.
   * - ``en``
     - input
     - The lane's ``en``. Low sets ``los`` at once and holds the filter in its no-signal state.
   * - ``los_raw``
     - input
     - The detector's output, asynchronous. A two-stage synchroniser takes it.
   * - ``los``
     - output
     - High for loss of signal.

.. list-table:: ``los_filter`` counts
   :header-rows: 1
   :widths: 20 12 14 40

   * - Parameter
     - Clocks
     - At 50 MHz
     - Rule
   * - ``ASSERT_COUNT``
     - 64
     - 1.28 µs
     - ``los`` rises after the synchronised ``los_raw`` has been high for this many clocks in a
       row.
   * - ``DEASSERT_COUNT``
     - 512
     - 10.24 µs
     - ``los`` falls after it has been low for this many clocks in a row. Any clock at the
       other level restarts the count.

The deassert count covers the DOC loop's acquisition. Data that returns from dark finds the
correction near zero, and the bits are wrong until the loop has moved the slicing level. In
9 µs transients of the receiver from dark (``signoff sim`` of a deck of dark then data, not
kept in the project, judged in 128-bit windows every 0.25 µs) the bits were error-free from
0.5 µs after the data's return at tt, ss_cold, ff_cold and at ff, 100 °C, 1.71 V, so 10.24 µs
leaves the loop twenty times that. The row ``los_deassert_errors`` judges the bits after LOS
falls in every run.

The chain's LOS rows run the whole lane with its detector in ngspice and ``los_filter`` in
Icarus through ``d_cosim``, its clock from a source with 200 ps edges. One 50 µs run at each
corner holds the three events: data from the operating point until ``los`` has fallen, dark
from 13 µs, data back from 30 µs until ``los`` has fallen and 128 bits after, and the data
stopping on 10 µA of steady light at 43 µs. Each row is judged on its own event, with its
edges counted up to the next event. The filter goes through
the kit's stock OpenROAD flow on sky130hd at 50 MHz with a 5 % derate, timed at ss, 100 °C,
1.60 V and ff, −40 °C, 1.95 V. The table "Loss of signal" under Results gives the levels and
times at each corner, and the README gives the flow's slack and area.

Two lanes
---------

The two lanes of ``dual_receiver`` share ``vdd``, ``vss``, ``vpd``, ``iref`` and the gate line
``vbn``, and nothing else. The two-lane benches feed ``vdd`` through 0.5 Ω and 1 nH with 1 nF at
the pin, a bond wire and package trace with die decoupling, while ``vpd`` stays clean. Lane
isolation is the victim's own transimpedance over the transimpedance from the aggressor's
input to the victim's output, the least from 1 to 400 MHz, with both lanes at 10 µA of light.
It is set by the supply through the package. In the data run the victim receives 5 µApp on
10 µA while the aggressor carries 40 µApp of another sequence, and the aggressor's ``en`` falls
and rises inside the victim's 128 bits, which steps the supply current by about 4 mA.

The table "Power-down, wake-up and two lanes" under Results gives these figures at each
corner, from the same whole run as the rows of the specification.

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

The model runs PRBS15 records (32,767 bits at 400 Mb/s, 20 µApp on 10 µA of average light)
with the DOC loop closed around the limiter, after two periods of settling. Its figures are in
the model table above:

- Baseline wander is the peak-to-peak of the loop's correction at the linear output, before
  the limit. It is 6 to 11 % of the limited swing.
- The standing DOC error with data is 4.9 to 5.5 mV. With the DAMC offset at 3 sigma
  (1.4 mV at tt) it reaches 6.2 to 6.9 mV, over the 5 mV that the plan budgeted for it. The
  duty-cycle distortion it causes is 16.5 to 35.0 ps (0.014 UI), and at most 59 ps with a
  hard limit, against the 0.04 UI (100 ps) that the 5 mV stood for.
- The bit error rate is a Q-factor estimate from the eye's inner levels before the limit and
  the rms output noise. At 20 µApp the Q factor is above 100, and the estimate reaches 1e-12
  at about 1.2 to 1.3 µApp of input.
- The DOC loop holds an average photocurrent of at least 21.8 µA (ss_cold) before its
  correction range runs out.

The transistor chain with the extracted DOC loop was also run through 150 µs of PRBS7 before
the eye was measured (``make eye-after-data``, the Eye after a long data record table). At tt
and ss_cold the eye and the bit errors agree with the short ``eye`` runs. The standing error
there is 5.3 and 5.5 mV and the duty-cycle distortion 4.3 and 0.7 ps. PRBS7's one extra one in
127 bits puts nearly all of that standing error on the output mean by itself, so the crossings
move far less than with PRBS15. The model run on the same PRBS7 record reads 0.6 and -1.9 ps.

Planted faults
--------------

Each planted fault is a patch applied by ``signoff run`` to a copy of the tree. Every one is
caught in the run that produced the figures above.

.. list-table::
   :header-rows: 1
   :widths: 16 40 30

   * - Fault
     - Slip
     - Caught by
   * - ``doc_polarity``
     - The DOC loop's correction outputs swapped, so the loop feeds back positively.
     - ``doc_stability`` in ``signoff/alfrin.toml``: the output runs to a rail after the step
       (100 % at every corner against 10 %).
   * - ``miller_n_half``
     - Four MIM units instead of eight on the N side of C_MA, in schematic and layout alike.
       It moves the model's f_L from 43.5 to 57.6 kHz at tt.
     - ``miller_capacitance_n`` in ``signoff/doc_loop.toml`` (7.68 pF against 14.5 pF) and
       ``low_cutoff_cap_low`` in ``signoff/alfrin.toml`` (107.9 kHz against 100 kHz).
   * - ``rint_via_missing``
     - The via between the last P strip of R_int and the DAMC gate left out of the layout.
     - LVS in ``signoff/doc_loop.toml``.
   * - ``los_assert_short``
     - ``los_filter``'s assert count compared one short, so ``los`` rises a clock early.
     - ``logic_bench`` in ``signoff/alfrin.toml`` (1788 failures against 0).

Layout
------

The DOC loop is the drawn block, placed by ``layout/doc_loop.tcl`` with the kit's device
generators. Each C_MA is eight 30 × 30 µm MIM units, the two sides together in a common-centroid
4 × 4 array (ABBA/BAAB rows) inside a ring of dummy strips. The DAMC and correction pairs are
interdigitated with end dummies, and the two R_int strings are interleaved. The block passes
KLayout's DRC deck and Magic's full rules with no error and matches its schematic in netgen.

.. image:: img/doc_loop_layout.png
