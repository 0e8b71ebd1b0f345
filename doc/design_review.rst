Design review
=============

R1 to R10 are the faults found in the plan before any circuit existed, from the requirements
and the plan alone. S1 to S3 come from a second reading of the plan and the specification.
C1 to C10 come from the crossings of the specification's ranges, from drawing the DOC loop and
from the behavioural model. R11 to R15 come from the review of the second lane, the
power-down mode and the loss-of-signal detector before they were built, C11 from the two-lane
runs, R16 and R17 from the review of the built two lanes, and C12 and C13 from the detector's
level bench. R23 and R24 come from the review of the built detector. R23's figures come from
``.ci/run`` on a clean clone of commit cf91020 on 2026-12-21 (``signoff run
signoff/alfrin.toml``), and R24's and C13's from ``signoff sim signoff/alfrin.toml los_levels
los_assert los_deassert`` at commit 09d9d50 on 2026-12-21, with 30 mismatch samples with fixed
seeds at each sampled place. The figures of R11, R12 and R14 to R17 and of C12 come from ``signoff run
signoff/alfrin.toml`` by ``make signoff`` in the working tree of commit a29b981 on 2026-12-21,
and the others from the same run on a clean clone of commit a26262c earlier that day. Both
ended SIGNOFF PASS.
Each finding is a concrete failing case. The last column names the run that covers it and
what it gave. "All corners" means tt, ss_hot, ss_cold and ff_cold of ``signoff run
signoff/alfrin.toml``, run by ``.ci/run`` on 2026-12-20, where every chain bench simulates
the schematic blocks with the extracted DOC loop. "Crossings" means ``signoff run
signoff/crossings.toml`` in the same run, and "the Crossings table" the output of ``make
crossings``.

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
     - ``headroom`` rows ``tail_headroom`` (0.28 V worst, ss_cold), ``cascode_margin``,
       ``cascode_saturation`` and ``input_device_saturation``, all corners; ``psrr`` at ss_cold
       (-8.4 dB).
   * - R2
     - Above the TIA's input pole each TIA passes ripple from its load; the dummy MIM against
       the fixed photodiode converts it, and the limiter amplifies it to about 0 dB at
       200 MHz.
     - serious
     - RC-filtered ``vdd_tia`` (100 Ohm, 47 pF of MOS capacitance) and a budget of -32 dB for
       the TIA pair at 200 MHz.
     - ``tia_pair`` row ``tia_pair_ripple`` (-54.3 dB worst, ss_hot); ``psrr`` prints the gain
       at 1, 10, 50, 100 and 200 MHz, all corners.
   * - R3
     - With R_int C_eq = 2 MOhm x 200 pF and T of 150 the mean offset reached 12 to 14.5 mV and
       the offset row failed with the DAMC's spread added.
     - serious
     - tau_eq >= 600 us, T >= 180, DAMC pair large enough for 6 mV at 3 sigma.
     - ``offset`` (3 sigma bound 7.2 mV, 50 samples); ``doc_block`` rows
       ``damc_time_constant`` (834 us extracted) and ``damc_offset`` (1.4 mV). The DAMC input
       sits on the output through R_int with no DC current, so the nominal ``offset`` run is
       the residual at the DAMC input: 5.4 mV at tt (``signoff sim signoff/alfrin.toml offset
       --corner tt --samples 0``), inside the 6 mV mean.
   * - R4
     - The cutoff peaks at ss_cold, where the four resistor-loaded stages have their most gain.
     - serious
     - Typical f_L set to 45 to 50 kHz through tau_eq.
     - ``ac`` row ``low_cutoff`` with the extracted DOC loop, all corners: 43.4 kHz at tt
       (``make``), 59.6 kHz worst at ss_cold.
   * - R5
     - One 30 um MIM unit holds 1.8 pF, so four a side halve C_eq, and a ring of full dummy units
       takes the block past its area.
     - serious
     - Eight 30 um units a side, one 4 x 4 common-centroid array, narrow dummy strips.
     - ``signoff run signoff/doc_loop.toml``: no DRC error in either deck, an LVS match, an
       area of 28,778 um^2 (``doc_loop.area_um2``), and C_MA of 15.27 pF per side after
       extraction (rows ``miller_capacitance_p`` and ``miller_capacitance_n``, tt), 14.59 pF
       on the schematic.
   * - R6
     - Every gain is a reference current times a poly resistor, so ff_cold loses about 6 dB and
       the chain could end under 90 dBohm.
     - serious
     - Chain near 100 dBohm at tt.
     - ``ac`` all corners: 102.7 dBohm at tt, 98.0 at ff_cold; ``transimpedance_fast_hot``
       91.4 dBohm at ff, 100 C, 1.71 V (S1, C4).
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
     - ``powerup`` at tt runs in under a minute and receives 128 bits without error.
   * - R9
     - With data running the DOC loop's standing error becomes duty-cycle distortion, and
       ``eye`` starts from an operating point taken with DC light.
     - moderate
     - A recorded eye after 150 us of PRBS7 and duty-cycle distortion from the model. The
       plan's 5 mV budget for residual plus DAMC offset stood for 0.04 UI (100 ps) of
       duty-cycle distortion at about 20 ps per mV. The model gives 2.7 to 5.5 ps per mV, and
       at most 9.5 ps per mV with a hard limit, so the budget is restated as the distortion
       itself, 0.04 UI.
     - The standing error with data is 4.9 to 5.5 mV in the model bench and 6.2 to 6.9 mV
       with the DAMC's 1.4 mV at 3 sigma, over 5 mV at every corner. It gives 16.5 to 35.0 ps
       of duty-cycle distortion (0.014 UI), and 59 ps (0.024 UI) at worst with a hard limit.
       ``make eye-after-data`` reads 5.3 and 5.5 mV of standing error and 4.3 and 0.6 ps at
       tt and ss_cold, with no error (``doc/long_runs.md``).
   * - R10
     - A photodiode cathode on ``vdd`` injects ripple that the dummy cancels only to the MIM's
       corner spread.
     - serious
     - ``vpd`` is a port of its own, driven from its own source in every bench.
     - ``psrr`` row ``vpd_ripple``: 18.5 dB worst at ss_cold, where the MIM is 13.6 % above the
       photodiode and the chain has its most gain.
   * - S1
     - Low resistors at 100 C and 1.71 V with fast devices: PMOS mobility loss cuts gm by about
       20 %, and the chain could fall to 85 to 87 dBohm.
     - serious
     - The case is a row, and the chain carries about 102 dBohm at tt.
     - ``transimpedance_fast_hot``: 91.4 dBohm (met, 1.4 dB of margin).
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
       74.3 kHz with the extracted DOC loop (78.6 kHz on the schematic).
   * - C1
     - The crossings were run once by hand, so a later change could break one unseen.
     - moderate
     - ``make crossings`` runs each block's shortest bench, the eye and the DOC recovery at six
       crossings and the low-MIM case, and writes the Crossings table.
     - The Crossings table: 68 runs, none failed to run, two verdicts missed (C9).
   * - C2
     - At ff, 100 C, 1.71 V with high resistors and 20 uA of light the TIA output sits at
       0.29 V, and the input device is 9.9 mV into triode.
     - serious
     - Pull-up from 57 to 90 kOhm, cascode replica feed from 45 to 40 kOhm.
     - Crossings rows ``input_device_saturation`` (13.0 mV) and ``cascode_margin`` (56.5 mV)
       at ff_hot_high, ``tail_headroom`` (0.27 V) at ss_cold_low.
   * - C3
     - At the same crossing the limiter chain reaches 585 MHz against its 600 MHz row, because
       cell 3's output carries the buffer's gate capacitance.
     - moderate
     - Buffer's crossed capacitors from 12 to 28 fF, the cells' from 16 to 18 fF.
     - Crossings row ``limiter_bandwidth``: 620.4 MHz worst (ff_hot_low); 669.9 MHz worst over
       all corners.
   * - C4
     - At ff, 100 C, 1.71 V with low resistors the chain keeps only 1.2 dB over the 90 dBohm
       limit.
     - moderate
     - None found within the other rows. Five attempts (larger R_F, a bias that follows 1/R,
       both together, a diffusion R_F, a wider cell 1) each cost ``vpd_ripple``, a headroom
       row or ``bias_mirror``; they are in the design notes.
     - ``transimpedance_fast_hot``: 91.4 dBohm, listed against the 3 dB aim.
   * - C5
     - The chain was judged with a schematic DOC loop and estimated wire loads, while the
       low cutoff, eye and data rows ask for the extracted DOC loop.
     - serious
     - The DOC loop is drawn by ``layout/doc_loop.tcl``, extracted with C only, and given its
       layout in the receiver's configuration.
     - All corners, every chain row with the extracted DOC loop; ``signoff run
       signoff/doc_loop.toml`` for DRC, LVS and ``doc_phase_margin`` at every corner.
   * - C6
     - The low-MIM bench set each MIM by its schematic instance name, and extraction renames
       the drawn units, so the run stopped with an error.
     - moderate
     - The bench is a command that swaps the header's capacitor parameters for the kit's low
       set and keeps the corner's resistors.
     - ``low_cutoff_cap_low``: 74.3 kHz at ss_cold (S3).
   * - C7
     - Magic counts metal4 over metal3 under each MIM top plate on top of the MIM model, so
       C_MA reads about 85 fF a unit high and the extracted time constant is about 5 %
       optimistic.
     - minor
     - The time-constant row is held at tt, where the schematic still gives 796 us against
       600 us.
     - ``signoff sim signoff/doc_loop.toml doc_cma --corner tt`` (15.27 pF extracted, 14.59 pF
       schematic) and ``doc_block`` at tt (834 and 796 us).
   * - C8
     - A via left out where R_int meets the DAMC gate leaves the integrator without its
       resistor, and nothing in the schematic benches would see it.
     - moderate
     - The slip is the planted fault ``rint_via_missing``.
     - ``signoff run signoff/doc_loop.toml``: the fault fails LVS.
   * - C9
     - With low passives the DAMC time constant falls below its 600 us budget, which the plan
       sets at tt.
     - minor
     - None. The budget serves the cutoff, which holds at those crossings.
     - The Crossings table: 510 us at ss_cold_low and 537 us at ss_hot_low, cutoff 47.4 and
       27.9 kHz; listed.
   * - C10
     - Four MIM units instead of eight on the N side of C_MA, carried into both the schematic
       and the layout, pass DRC and LVS. The N side falls to 7.68 pF and the DAMC time
       constant to 633 us at tt, still over its 600 us row, while the cutoff rises by about
       46 %, to 63.8 kHz at tt and 86.8 kHz at ss_cold. The model's f_L moves from 43.5 to
       57.6 kHz at tt and from 59.3 to 78.3 kHz at ss_cold, and its baseline wander from 97 to
       126 mV. The model carries one DAMC pole, so with unequal sides it reads about 10 % under
       the chain.
     - moderate
     - The slip is the planted fault ``miller_n_half``. Each side's C_MA has a row of its own.
     - ``signoff run signoff/doc_loop.toml``: the fault fails ``miller_capacitance_n`` (7.68 pF
       at tt). ``signoff run signoff/alfrin.toml``: it fails ``low_cutoff_cap_low`` (107.9 kHz
       at ss_cold). Model figures from ``signoff sim signoff/alfrin.toml model`` on a patched
       copy.
   * - R11
     - The DOC loop nulls the buffer output, not cell 2's, so the LOS tap carries cell 3's
       untrimmed offset, about +-9 mV at 3 sigma, as large as the threshold there. A
       DC-coupled detector in a 3-sigma part reads steady light as signal and LOS never rises,
       while every row on matched devices passes.
     - serious
     - PMOS followers and an AC coupling at about 0.7 MHz ahead of the gain stage, a second AC
       coupling ahead of the rectifier, and the tap's offset of each sample taken into the
       level bench.
     - ``los_steady_light_mismatch``: LOS rises on steady light in 30 of 30 samples at tt,
       with tap offsets from -7.4 to 10.1 mV (sigma 4.2 mV). ``los_assert_level_mismatch``
       1.67 uApp (mean less 3 sigma) and ``los_deassert_level_mismatch`` 4.77 uApp (mean plus
       3 sigma).
   * - R12
     - Data returning from dark finds the correction near zero, so the zero bits sit on the
       slicing level until the DOC loop has moved it, while the detector sees amplitude within
       a microsecond. Waking a lane while data runs finds the loop discharged in the same way.
       The plan had quoted 12 us of DOC settling where the crossings record 25.8 us.
     - moderate
     - The deassert count is 512 clocks (10.24 us), and the deassert row counts errors in the
       128 bits after LOS falls. The wake-up row judges the bits from 5 us after ``en``.
     - ``los_deassert_errors``: 0 errors at every corner, with LOS falling 10.35 to 10.37 us
       after the data returns. Transients of the receiver from dark (a deck not kept in the
       project, the datasheet's Loss of signal) were error-free from 0.5 us after the data's
       return at tt, ss_cold, ff_cold and at ff, 100 C, 1.71 V. ``wake_up``: 0 errors
       from 5 us after ``en`` at every corner, and the first run of 128 error-free bits starts
       0.63 to 0.88 us after ``en``.
   * - R13
     - With ``en`` low and ``vcas`` at ``vss``, 20 uA of light leaves ``iin`` through the pull-up
       and R_F into ``vdd_tia``, which lifts it to about 2.1 V at 1.89 V, past the 1.95 V of the
       models, and forward-biases the photodiode.
     - moderate
     - A 300 um PMOS switch opens the TIA rail, and matched 1 um NMOS switches clamp both TIA
       inputs to ``vss``.
     - ``powerdown_with_light`` at every corner: both inputs 1.69 V or more below ``vpd``, and
       no lane node over ``vdd`` (0 mV, nodes held at ``vdd`` read exactly that).
       ``powerdown_current``: 0.17 uA at worst (ff_cold) against 10 uA.
   * - R14
     - Two lanes with their detectors could not meet 14 mW at tt: 2 x 6.904 + 0.015 mW leaves
       49 uA a detector.
     - moderate
     - Detector at most 100 uA, and two lanes with their detectors at most 14.4 mW at tt.
     - ``two_lane_power``: 14.05 mW at tt for two lanes with their detectors, measured in the
       two-lane data run. A detector draws 75.1 uA at tt (the level bench).
   * - R15
     - Measuring A and D within CI's time forces an amplitude ramp, whose lag alone shows
       about 2 dB of hysteresis, so a comparator without any would pass.
     - moderate
     - A and D by bisection of short static runs of the detector, driven through the tap's
       source impedance at the tap's operating point, with the tap's gain from the lane's own
       AC run at the corner. The chain runs keep data only where the detector needs it.
     - ``los_levels`` at every corner prints each of its 8 bisection steps a level:
       ``los_hysteresis`` 2.63 dB at worst (ff_cold). CI's wall time on a clean clone is in
       the README.
   * - R16
     - Power-down leaks 15.9 uA at ff, 100 C, 1.89 V, inside the specified ranges, against the
       10 uA row, which the four corners pass at 0.17 uA. The rail switch, 300 um of
       ``pfet_01v8`` at L 0.15 with its gate at ``vdd``, passes 15.6 uA into ``vdd_tia`` and on
       through each TIA's load and R_F into its input clamp.
     - serious
     - The rail switch is 360 um of ``pfet_01v8_hvt``, which leaks 6 nA there.
     - ``powerdown_current_hot``: 0.43 uA at ff, 100 C, 1.89 V with the detector in place.
   * - R17
     - ``wake_up`` judged the bits from 40 us after ``en`` although the lane is error-free from
       0.63 to 0.86 us, and at 6 to 7 minutes a corner it was CI's longest run.
     - moderate
     - The window starts 5 us after ``en``, which asks more of the lane.
     - ``wake_up`` at every corner, 0 errors. Its run at tt takes 75 s of CPU instead of 284 s
       (without the detector), because the grid over the measured bits now dominates.
   * - C11
     - The input clamps first followed ``sleep``. When a lane woke after 60 ns off, its rail
       came back within a few nanoseconds while ``vcas`` took about 30 ns, so the TIA output
       pulled the input up through R_F: the aggressor's ``iin`` rose 188 mV over ``vpd`` at
       ss_cold, with the photodiode forward-biased.
     - moderate
     - The clamps follow ``clamp``, set by ``run`` at once on the way down and released only
       once ``vcas`` trips a gate on the way up.
     - ``mode_change_inputs`` in the two-lane data run and ``wake_up_inputs`` in the wake-up
       run, every corner: each input stays below ``vpd``.
   * - C12
     - At ff, 100 C, 1.71 V with low passives the tap's gain is 9.8 dB under ss_cold's, and
       the first detector's deassert level D read 14.05 uApp there against 10 uApp, while the
       four corners held.
     - moderate
     - More gain ahead of the rectifier, larger rectifier tails and comparator pair, and a
       smaller hysteresis step, which let both levels move down inside the window.
     - ``los_deassert_level_fast_hot`` at that crossing in the whole run.
   * - R23
     - The three LOS chain runs held 123 us of lane with data a corner, 4 to 7 minutes each,
       and ``signoff`` started them after the short benches, so they set CI's wall time.
     - moderate
     - One 50 us run a corner (``los_events``) holds the three events: data until ``los``
       falls, 17 us of dark, data back until ``los`` falls and 128 bits after, then steady
       light. Each row is judged on its own event, its edges counted up to the next event.
     - ``los_assert_dark``, ``los_assert_steady``, ``los_deassert_time`` and their edge and
       error rows at every corner: dark to ``los`` rising in 2.44 to 2.94 us, steady light
       in 1.99 to 2.19 us, the data's return to ``los`` falling in 10.41 to 10.49 us, one
       edge each and no bit errors. At tt the run takes 711 s of CPU against 1337 s for the
       three earlier runs (``signoff sim`` of each at tt). Its rows now come first among the
       project's, so it starts early, and ``.ci/run`` took 1596 s.
   * - R24
     - The threshold followed the cells' I*R, but the tap's gain from the photodiode moved by
       9.9 dB over the ranges, and the detector's offsets added to it. At ff, 100 C, 1.71 V,
       low passives, D reached 11.3 uApp in 12 samples (mean plus 3 sigma 12.4 uApp), and at
       ss, 0 C, 1.89 V, high passives, A fell to 1.15 uApp (mean less 3 sigma 0.89 uApp).
     - serious
     - The detector taps the TIA outputs, where the gain is R_F's. Its two gain stages are
       biased from a beta multiplier, so each gain is a ratio of resistors, and its threshold
       is a copy of the shared reference current through resistors of R_F's kind. The
       rectifiers see a swing large enough to follow the peak.
     - ``los_deassert_level_mismatch_fast_hot``: D 6.00 uApp (mean plus 3 sigma) at ff, 100 C,
       1.71 V, low passives. ``los_assert_level_mismatch_high_supply``: A 3.33 uApp (mean less
       3 sigma) at ss, 0 C, 1.89 V, high passives. ``los_hysteresis_mismatch``: 2.54 dB (mean
       less 3 sigma) at tt. On nominal devices A lies within 3.57 to 4.19 uApp and D within
       5.27 to 5.75 uApp over the four corners and both crossings.
   * - C13
     - The level bench read ``los_raw`` 1.4 us after each step. Near A the detector decides
       later, so A read 3.37, not 3.90 uApp, at tt.
     - moderate
     - Each run held until two reads agree.
     - ``los_level_settled`` rows, 0 at every place.
