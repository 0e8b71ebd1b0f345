Design review
=============

R1 to R10 are the faults found in the plan before any circuit existed, from the requirements
and the plan alone. S1 to S3 come from a second reading of the plan and the specification.
Each finding is a concrete failing case. The last column names the run
that covers it and what it gave; "all corners" means tt, ss_hot, ss_cold and ff_cold of
``signoff run signoff/alfrin.toml``, and every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.71 V a short ``nfet_01v8`` input device and a ``pfet_01v8`` cell-1 pair
       leave no VSD for the tail, which then passes supply ripple.
     - serious
     - ``nfet_01v8_lvt`` TIA input with a pull-up that holds the output below the gate,
       ``pfet_01v8_lvt`` pairs, tails checked at 0, 10 and 20 uA of light.
     - ``headroom`` rows ``tail_headroom`` (0.32 V worst, ss_cold), ``cascode_margin``,
       ``cascode_saturation`` and ``input_device_saturation``, all corners; ``psrr`` at ss_cold
       (-9.4 dB).
   * - R2
     - Above the TIA's input pole each TIA passes ripple from its load; the dummy MIM against
       the fixed photodiode converts it, and the limiter amplifies it to about 0 dB at
       200 MHz.
     - serious
     - RC-filtered ``vdd_tia`` (100 Ohm, 47 pF of MOS capacitance) and a budget of -32 dB for
       the TIA pair at 200 MHz.
     - ``tia_pair`` row ``tia_pair_ripple`` (-53.5 dB worst, cap high); ``psrr`` prints the gain
       at 1, 10, 50, 100 and 200 MHz, all corners.
   * - R3
     - With R_int C_eq = 2 MOhm x 200 pF and T of 150 the mean offset reached 12 to 14.5 mV and
       the offset row failed with the DAMC's spread added.
     - serious
     - tau_eq >= 600 us, T >= 180, DAMC pair large enough for 6 mV at 3 sigma.
     - ``offset`` (3 sigma bound 7.4 mV, 50 samples); ``doc_block`` rows
       ``damc_time_constant`` (794 us) and ``damc_offset`` (1.4 mV). The DAMC input sits on the
       output through R_int with no DC current, so the nominal ``offset`` run is the residual
       at the DAMC input: 5.3 mV at tt, inside the 6 mV mean.
   * - R4
     - The cutoff peaks at ss_cold, where the four resistor-loaded stages have their most gain.
     - serious
     - Typical f_L set to 45 to 50 kHz through tau_eq.
     - ``ac`` ``fl_khz`` all corners (45.6 kHz at tt, 62.8 kHz at ss_cold). Extracted DOC loop
       not yet drawn.
   * - R5
     - One 30 um MIM unit holds 1.8 pF, so four a side halve C_eq, and a ring of full dummy units
       takes the block past its area.
     - serious
     - Eight 30 um units a side, one 4 x 4 common-centroid array, narrow dummy strips.
     - The schematic has eight units a side. Layout, extraction and area are not built yet and
       are listed.
   * - R6
     - Every gain is a reference current times a poly resistor, so ff_cold loses about 6 dB and
       the chain could end under 90 dBohm.
     - serious
     - Chain near 100 dBohm at tt.
     - ``ac`` all corners: 102.5 dBohm at tt, 97.9 at ff_cold; ``transimpedance_fast_hot``
       91.2 dBohm at ff, 100 C, 1.71 V (S1).
   * - R7
     - With ``corrp`` and ``corrn`` swapped, ``.op`` still converges and ``ac`` hardly moves; a
       runaway to a rail has no overshoot past its final value.
     - moderate
     - ``doc_step.overshoot_pct`` counts the distance from the pre-step level at the end of
       the run; ``settle_us`` is a project row.
     - The swap is the planted fault ``doc_polarity`` against ``spec:doc_stability``. Here
       ``.op`` latches the swapped loop with the output near a rail, so the step measurement
       also reads 100 % when the output moves by less than 10 mV for 1 uA. It reads 100 % at
       every corner. ``tests/test_measure.py`` holds diverging, monotonic and latched cases.
   * - R8
     - Without a step limit the 60 us power-up run takes hours.
     - moderate
     - 1 ns maximum step in ``powerup``.
     - ``powerup`` at tt runs in about 25 s and receives 128 bits without error.
   * - R9
     - With data running the DOC loop's standing error becomes duty-cycle distortion, and
       ``eye`` starts from an operating point taken with DC light.
     - moderate
     - Residual plus DAMC offset <= 5 mV; a recorded eye after 150 us of PRBS7; duty-cycle
       distortion from the model.
     - Residual 5.3 mV at tt from the nominal ``offset`` run, plus 1.4 mV of DAMC offset at
       3 sigma, misses the 5 mV budget and is listed. The long eye run and the model are not
       built yet and are listed.
   * - R10
     - A photodiode cathode on ``vdd`` injects ripple that the dummy cancels only to the MIM's
       corner spread.
     - serious
     - ``vpd`` is a port of its own, driven from its own source in every bench.
     - ``psrr`` row ``vpd_ripple``: 18.6 dB worst at ss_cold, where the MIM is 13.6 % above the
       photodiode and the chain has its most gain.
   * - S1
     - Low resistors at 100 C and 1.71 V with fast devices: PMOS mobility loss cuts gm by about
       20 %, and the chain could fall to 85 to 87 dBohm.
     - serious
     - The case is a row, and the chain carries about 102 dBohm at tt.
     - ``transimpedance_fast_hot``: 91.2 dBohm (met, 1.2 dB of margin).
   * - S2
     - With the buffer's loads to ``vss`` the DAMC gates sit near 0.15 V, and a DAMC pair with
       drains at 0.6 V has no VSD left.
     - serious
     - A resistor shared by the buffer loads lifts its output common mode to 0.41 V, and the
       DAMC pair is a standard-threshold device with its drains at 0.79 V, which leaves the
       correction pair 0.37 V across its tail at ss_cold.
     - ``headroom`` row ``damc_headroom`` at 0, 10 and 20 uA of light: 0.24 V worst (ss_hot).
   * - S3
     - Resistors and MIM capacitors vary apart, so high resistors with low MIM at ss_cold raise
       the cutoff by about 25 % above the ss_cold figure.
     - serious
     - R_int raised to 3.65 MOhm a side.
     - ``ac_cap_low`` row ``low_cutoff_cap_low`` at ss_cold with every MIM at its low corner:
       78.6 kHz.
