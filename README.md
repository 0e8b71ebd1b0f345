# Alfrin

Alfrin is a 400 Mb/s optical receiver front end for SKY130, in one lane (`receiver`) or in two
lanes that share one bias reference (`dual_receiver`). Each lane takes photodiode current and
delivers limited differential data to a lane sampler, with more than 90 dBohm of
transimpedance. Each has its own power-down input `en` and a loss-of-signal output `los_raw`,
which the synthesizable `los_filter` debounces into `los`. Its DC-offset cancellation (DOC)
loop integrates on a differential active Miller capacitor (DAMC), which multiplies 14 pF of MIM
per side by the gain of a small differential stage and so replaces the hundreds of picofarads
that such a loop would otherwise need off chip. The technique comes from "A Fully Integrated
SiGe Optical Receiver Using Differential Active Miller Capacitor for 4.25 Gb/s Fiber Channel
Application".

```
 dual_receiver
 iref ──[bias_ref]── vbn ──┬─────────────────────┐
                           │                     │
 iin_a, en_a ──────► lane A ──► outp_a, outn_a   lane B ◄── iin_b, en_b ──► outp_b, outn_b
                     (vdd, vss and vpd are shared, nothing else)

 lane
 en ──[bias_lane]── vbp for every tail, vcas for the TIA cascodes, sleep and clamp
 iin ───[tia, signal]───┐
                        ├──► cell 1 ──► cell 2 ──► cell 3 ──► buffer ──┬──► outp, outn
 vpd ──┤MIM├─[tia, dummy]┘      ▲                                       │
                                │ correction                      sense │
                          doc_loop: R_int ── DAMC ── gm_c ◄─────────────┘
 vdd ──[switch, rail_filter]── vdd_tia, both TIAs
 TIA outputs ──[los_detector]── los_raw ──► los_filter (logic, clk) ──► los
```

`receiver` is `bias_ref` with one lane. The two TIAs form a pseudo-differential pair: the
signal TIA sees the photodiode, the dummy a 200 fF MIM to `vpd`. Three resistor-loaded PMOS
cells and a CML buffer limit the signal. The DOC loop senses the buffer output through
3.65 MOhm per side, integrates on the DAMC and steers a correction pair into cell 1's loads. It
removes both the circuit offsets and the average photocurrent.

`bias_ref` is the NMOS diode that takes `iref`, and its filtered gate line `vbn` is all that
the lanes share. Each lane's `bias_lane` mirrors `vbn` into its own PMOS diode for `vbp` and
feeds its own `vcas` replica. With `en` low the lane's mirror branch and replica feed are cut,
`vbp` goes to `vdd` and `vcas` to `vss`, so every tail stops. A series switch opens the TIA
rail, and matched switches clamp both TIA inputs to `vss`, so a lit photodiode stays
reverse-biased. The clamp is released only once `vcas` is up again, because a TIA whose
cascode is still off lets its input follow the recovering rail. The other lane keeps running.

The loss-of-signal detector senses modulation, not average light, so steady light with no
data reads as no signal. It taps the two TIA outputs, where the gain from the photodiode is
R_F's, through two small followers, and an AC coupling removes their standing difference (the
average light times R_F). Two degenerated gain stages follow, biased from a beta multiplier so
that each gain is a ratio of resistors, and a second AC coupling feeds a peak rectifier. A
comparator holds the rectified level against a replica rectifier on a threshold chain, a copy
of the shared reference current through resistors of R_F's kind. Referred to the photodiode
the threshold is then the reference current times resistor ratios, and it holds within
about 3 dB over the specified ranges where the first detector's moved by about 10 dB. The
comparator's own output moves the chain's tap, which sets the hysteresis. `los_filter`
(`rtl/los_filter.sv`) synchronises `los_raw` to a 50 MHz clock of the host die and changes
`los` only after the other level has held for 64 clocks (rising) or 512 clocks (falling). The
longer count covers the DOC loop's acquisition after the light returns from dark. Reset and
`en` low give `los` high.

The datasheet (`doc/datasheet.rst`) gives the pins, operating conditions, modes, every row at
every corner with the schematic and the extracted DOC loop side by side, the two-lane figures,
the loss-of-signal levels and times, the behavioural model's long-record figures and the main
curves.

## Results

Worst case over the corners tt, ss_hot, ss_cold and ff_cold (1.71 to 1.89 V, 0 to 100 C) of
`signoff run signoff/alfrin.toml` (signoff 1.6c), run by `make signoff` in the working tree of
commit a29b981 on 2026-12-21. It is the run that the datasheet's tables come from, and their
header names the commit whose sources it simulated. Its last line reads SIGNOFF PASS, with 58
of 58 rows met and the three planted faults caught, and `signoff/crossings.toml` and
`signoff/doc_loop.toml` passed in the same `make signoff`. The benches of the specification's
rows run one lane, `receiver`, with `en` tied high and the loss-of-signal detector in place.
Against the run of a26262c, before the detector, the bandwidth moved from 489.9 to 483.3 MHz
(the detector's followers and wiring on cell 2's outputs), the offset from 7.0 to 7.6 mV and
the power from 6.9 to 7.0 mW, and the other rows by less than their last digit here. The DOC
loop is drawn, and every bench of the chain simulates its extracted netlist (C only) inside
otherwise schematic blocks. signoff's own table marks these rows "met on the schematic",
because the other blocks are schematics, and its notes list them without `doc_loop`.

| Row of the specification | Limit | Worst | Where | Simulated with |
|---|---|---|---|---|
| Differential transimpedance at 10 MHz | >= 90 dBohm | 98.0 dBohm | ff_cold | schematic chain, extracted DOC loop |
| -3 dB bandwidth | >= 280 MHz | 483.3 MHz | ss_hot | schematic chain, extracted DOC loop |
| Low-frequency cutoff | <= 100 kHz | 59.6 kHz | ss_cold | schematic chain, extracted DOC loop |
| Input-referred noise to 400 MHz (.noise estimate) | <= 250 nA rms | 53.0 nA rms | ss_hot | schematic chain, extracted DOC loop |
| Supply ripple to output, 1 to 200 MHz | <= 0 dB | -8.6 dB | ss_cold | schematic chain, extracted DOC loop |
| Eye height, 128 bits PRBS7, 400 Mb/s, 20 uApp | >= 200 mV | 1005 mV | ff_cold | schematic chain, extracted DOC loop |
| Eye width at zero | >= 0.7 UI | 0.996 UI | ss_cold | schematic chain, extracted DOC loop |
| Bit errors | 0 | 0 | every corner | schematic chain, extracted DOC loop |
| Bit errors after power-up | 0 | 0 | tt | schematic chain, extracted DOC loop |
| TIA step overshoot | <= 10 % | 5.3 % | ss_cold | schematic chain, extracted DOC loop |
| DOC recovery overshoot | <= 10 % | 0.6 % | ff_cold | schematic chain, extracted DOC loop |
| Output offset, mean and 3 sigma, 50 samples | <= 20 mV | 7.6 mV | tt | schematic chain, extracted DOC loop |
| Power | <= 25 mW | 7.0 mW | tt | schematic chain, extracted DOC loop |
| Model against transistors on the cutoff | <= 15 % | 0.84 % | ff_cold | model from block benches, extracted DOC loop |

The modes and the two lanes are the project's own rows, met in the same run:

| Row | Limit | Worst | Where | Simulated with |
|---|---|---|---|---|
| `powerdown_current`: lane current, `en` low, no light | <= 10 uA | 0.008 uA | ss_hot | `receiver`, schematic |
| `powerdown_current_hot`: the same at ff, 100 C, 1.89 V | <= 10 uA | 0.43 uA | that crossing | `receiver`, schematic |
| `powerdown_with_light`: inputs over `vpd` and nodes over `vdd`, `en` low, 20 uA of light | <= 0 mV | 0 mV | every corner | `receiver`, schematic |
| `wake_up`: bit errors from 5 us after `en` rises, data running | 0 | 0 | every corner | `receiver`, extracted DOC loop |
| `wake_up_inputs`: inputs over `vpd` after `en` rises | <= 0 mV | -908 mV | ss_cold | `receiver`, extracted DOC loop |
| `lane_isolation`: own transimpedance over crosstalk, 1 to 400 MHz | >= 60 dB | 111.2 dB | ss_cold | `dual_receiver`, extracted DOC loops |
| `two_lane_data`: victim errors at 5 uApp beside a 40 uApp aggressor that powers down and back up | 0 | 0 | every corner | `dual_receiver`, extracted DOC loops |
| `mode_change_inputs`: aggressor's inputs over `vpd` in the same run | <= 0 mV | -830 mV | ss_hot | `dual_receiver`, extracted DOC loops |
| `two_lane_power`: both lanes running, with their detectors | <= 14.4 mW | 14.12 mW | tt | `dual_receiver`, extracted DOC loops |

In power-down with light, both TIA inputs sit at least 1.69 V below `vpd` (ss_hot), and the
highest lane node is one held exactly at `vdd`. After `en` rises, the first run of 128
error-free bits starts 0.69, 0.73, 0.88 and 0.63 us later (tt, ss_hot, ss_cold, ff_cold),
against an aim of 20 us. The victim's eye beside the switching aggressor is 632, 748, 1111 and
382 mV.

The loss of signal is held by rows of the project's own, with the detector on the TIA outputs.
The level rows' figures come from `signoff sim signoff/alfrin.toml los_levels los_assert
los_deassert` at commit 09d9d50 on 2026-12-21, and the others from `.ci/run` on a clean clone
of commit cf91020 on 2026-12-21 (`signoff run signoff/alfrin.toml`). A and D are in uApp of
light on 10 uA of average light, with PRBS7 at 400 Mb/s, and each mismatch row holds 30
samples with fixed seeds. Each run of the level search holds its trial amplitude until
`los_raw` has settled: it is read 3 us after the step and again at 4.5 us, and a run whose two
reads differ is repeated with both times doubled. In that sim 15 of the 1092 runs needed the
longer hold, and none differed there. `.ci/run` on a clean clone of 02f0dc4 gave the same
level figures:

| Row | Limit | Worst | Where | Simulated with |
|---|---|---|---|---|
| `los_assert_level`: A, from static runs of the detector | >= 1.5 uApp | 3.68 uApp | ss_hot | detector, tap gain of the `receiver` chain |
| `los_assert_level_high_supply`: A at ss, 0 C, 1.89 V, high passives | >= 1.5 uApp | 4.01 uApp | that crossing | the same |
| `los_deassert_level`: D, the same runs | <= 10 uApp | 5.75 uApp | ss_cold | the same |
| `los_deassert_level_fast_hot`: D at ff, 100 C, 1.71 V, low passives | <= 10 uApp | 5.27 uApp | that crossing | the same |
| `los_hysteresis`: 20 log10(D/A) | >= 1.5 dB | 2.75 dB | ss_cold | the same |
| `los_assert_level_mismatch`: A, mean less 3 sigma | >= 1.5 uApp | 3.14 uApp | tt | the same, mismatch |
| `los_deassert_level_mismatch`: D, mean plus 3 sigma | <= 10 uApp | 6.19 uApp | tt | the same, mismatch |
| `los_hysteresis_mismatch`: 20 log10(D/A), mean less 3 sigma | >= 1.5 dB | 2.54 dB | tt | the same, mismatch |
| `los_deassert_level_mismatch_fast_hot`: D, mean plus 3 sigma | <= 10 uApp | 6.00 uApp | ff, 100 C, 1.71 V, low passives | the same, mismatch (D alone searched) |
| `los_assert_level_mismatch_high_supply`: A, mean less 3 sigma | >= 1.5 uApp | 3.33 uApp | ss, 0 C, 1.89 V, high passives | the same, mismatch (A alone searched) |
| `los_steady_light_mismatch`: samples where LOS does not rise on steady light | 0 | 0 of 30 | tt | the same, mismatch |
| `los_level_settled` and five rows like it: runs whose `los_raw` at the read differs from its level at the end of the longer hold | 0 | 0 | every corner, both crossings, every sample | the same |
| `los_assert_dark`: light going dark after data to `los` rising, one edge | <= 40 us | 2.94 us | ss_hot | `receiver` and `los_filter` in one run, extracted DOC loop |
| `los_assert_steady`: data stopping on steady light to `los` rising, one edge | <= 40 us | 2.19 us | ss_hot | the same |
| `los_deassert_time`: data returning from dark to `los` falling, one edge | <= 40 us | 10.49 us | ss_cold | the same |
| `los_deassert_errors`: errors in the 128 bits after `los` falls | 0 | 0 | every corner | the same |
| `los_detector_start_up`: `los_raw` over the measured bits after `en` rises | <= 0.9 V | 6.7e-06 V | ss_hot | `receiver`, wake-up run |

The threshold follows the path's gain: over the four corners and both crossings A lies within
3.57 to 4.19 uApp and D within 5.27 to 5.75 uApp, where the first detector's levels moved with a
tap gain that spread by 9.9 dB. At each place:

| Place | A (uApp) | D (uApp) | Hysteresis (dB) | A, mean less 3 sigma | D, mean plus 3 sigma | Hysteresis, mean less 3 sigma |
|---|---|---|---|---|---|---|
| tt | 3.90 | 5.51 | 3.00 | 3.14 | 6.19 | 2.54 |
| ss_hot | 3.68 | 5.35 | 3.25 |  |  |  |
| ss_cold | 4.19 | 5.75 | 2.75 |  |  |  |
| ff_cold | 3.90 | 5.51 | 3.00 |  |  |  |
| ff, 100 C, 1.71 V, low passives | 3.57 | 5.27 | 3.38 |  | 6.00 |  |
| ss, 0 C, 1.89 V, high passives | 4.01 | 5.43 | 2.63 | 3.33 |  |  |

The three chain events run in one 50 us transient a corner (`los_events`): data from the
operating point until `los` falls, dark from 13 us, data back from 30 us, and steady light
from 43 us. A detector draws 81 to 118 uA (the level bench), more than the plan's 100 uA when
hot, which `signoff/pending` lists; `power` and `two_lane_power` are judged at tt and hold.
The logic's rows run once:

| Row | Limit | Figure | Run |
|---|---|---|---|
| `logic_bench`: clocks where `los` differs from the reference model | 0 | 0 | Icarus, self-checking testbench |
| `logic_reset`: unknown `los` samples after reset | 0 | 0 | Icarus, x, z and random inputs around reset |
| `logic_setup_slack` at 50 MHz, 5 % derate | >= 0 ns | 13.59 ns | routed, ss, 100 C, 1.60 V (15.20 ns at ff, -40 C, 1.95 V) |
| `logic_hold_slack` | >= 0 ns | 0.269 ns | routed, ff, -40 C, 1.95 V (0.845 ns at ss) |
| `logic_route_violations`: routing and antenna | 0 | 0 | OpenROAD flow, sky130hd, 629 um^2 of cells |

The planted logic fault, the assert count compared one short, fails `logic_bench` with 1788
failures.

The stretch rows hold as well: supply ripple under mismatch reaches -13.8 dB (20 samples), and
the eye at 622 Mb/s is 1008 mV and 0.992 UI at its worst. The project's own rows and the
whole table are in `build/signoff/alfrin/spec/table.md` after a run.

The drawn DOC loop passes `signoff run signoff/doc_loop.toml` in the same run: no error in
KLayout's DRC deck or in Magic's full rules, an LVS match, 28,778 um^2 against the 30,000 um^2
budget, and C_MA of 15.27 pF per side after extraction (14.59 pF on the schematic), which gives
a DAMC time constant of 834 us at tt. The planted layout fault, a via left out at the end of
R_int, fails LVS. The planted circuit faults are caught too: swapped correction outputs fail
the DOC stability row, and four MIM units instead of eight on one side of C_MA fail that
side's capacitance row (7.68 pF) and the low-MIM cutoff row (107.9 kHz at ss_cold). `signoff run signoff/crossings.toml` holds the rows that the crossings of
supply, temperature and passives called for (the Crossings table, written by `make
crossings`).

![DOC loop layout](doc/img/doc_loop_layout.png)

## Use

Required tools: `signoff`, ngspice 45 with its `d_cosim` bridge to Icarus, Icarus Verilog 13,
Verilator, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, GNU make and Python 3.11 with the
packages in `requirements.txt`. `signoff` is the sign-off, and only a run whose last line
reads SIGNOFF PASS is signed off. `make test` prints `signoff/pending`, the figures that are
still short of an aim or a budget of the plan or missed at a crossing, and the part of the
later work not built yet (the lane's other drawn leaves), each with its reason.

On a fresh machine:

```
make          # the DOC loop's GDS, typical-corner benches, a results table and plots under build/
make test     # pytest, the sizing scripts, the GDS, signoff run on each configuration, the pending list
```

`make rtl` compiles `los_filter` for the chain's benches, and `make flow` runs the stock
OpenROAD flow on it under `build/logic/flow`, as the `logic_flow` bench does. `make gmid` sweeps the kit's devices into gm/ID tables under `build/gmid`, and `make sizing`
prints each block's widths from them beside the widths its cell draws. `make layout` draws the
DOC loop into `build/layout/doc_loop.gds` with Magic, and `make layout-plot` renders it to
`doc/img/doc_loop_layout.png`. `make crossings` runs each block's shortest bench, the eye and
the DOC recovery at the crossings of the supply, temperature and process ranges, outside CI,
and writes `doc/crossings.md`. `make eye-after-data` runs the chain through 150 us of PRBS7
at tt and ss_cold before measuring the eye (about half an hour a corner) and writes
`doc/long_runs.md`. After `make signoff`, `make datasheet` reruns the chain's benches with the
schematic DOC loop and rewrites the datasheet's tables and curves from both. `.ci/run` installs what
the tests use and calls `make test`. On 8 cores `.ci/run` took 3060 s (51 minutes) on a
clean clone of 02f0dc4 with an empty HOME, the rows of `signoff run signoff/alfrin.toml` 2964 s
of it, against the 30 minutes that CI aims at, which `signoff/pending` lists. The level
benches' settled reads take about 234 minutes of CPU of it. The single loss-of-signal run of the
chain, about 17 minutes a corner, starts first among the project's benches, and the mismatch
samples at the two crossings search only the level that their rows read.

## Ports

`receiver`:

| Port | Direction | Description |
|---|---|---|
| `iin` | input | Photodiode anode; photocurrent flows into the receiver |
| `vpd` | supply | Photodiode cathode return and the dummy MIM's bottom plate; keep it clean |
| `outp`, `outn` | output | Limited differential data, `outp - outn` rises with light; 20 fF per side |
| `iref` | input | 20 uA reference current into the receiver |
| `en` | input | 1.8 V CMOS level on `vdd`; high runs the lane, low powers it down |
| `los_raw` | output | 1.8 V CMOS level on `vdd`, high for no signal and whenever `en` is low; asynchronous |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

`dual_receiver` has the same ports for each lane, with `_a` and `_b` after `iin`, `outp`,
`outn`, `los_raw` and `en`, and one `vpd`, `iref`, `vdd` and `vss` for both lanes.

`los_filter`, one a lane, is synthesised into the host die's logic and runs on that die's clock;
the receiver itself needs none:

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 50 MHz, from the host die's clock tree |
| `rst_n` | input | Asynchronous reset, low active; sets `los` |
| `en` | input | The lane's `en`; low sets `los` at once and holds the filter in its no-signal state |
| `los_raw` | input | The lane's `los_raw`, through a two-stage synchroniser |
| `los` | output | High for loss of signal |

| Parameter | Default | Rule |
|---|---|---|
| `ASSERT_COUNT` | 64 clocks (1.28 us) | `los` rises after the synchronised `los_raw` has been high this many clocks in a row |
| `DEASSERT_COUNT` | 512 clocks (10.24 us) | `los` falls after it has been low this many clocks in a row |

The photodiode cathode must return to `vpd`, not `vdd`. Ripple on `vpd` reaches the two TIA
inputs through the photodiode and the dummy MIM, which differ by up to 13.6 % at the capacitor
corners, and the receiver amplifies the difference by up to 18.4 dB (ss_cold, 1 to 200 MHz, in the run of a26262c).

## Contents

| Folder | What it holds |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the tops `lane` (with its `signal_path`), `receiver` and `dual_receiver` |
| `rtl/` | `los_filter` in SystemVerilog and its timing constraints |
| `benches/` | ngspice testbenches run by `signoff`; `surroundings.sp` holds the photodiode, reference and loads they share, `fixture.sp` adds the receiver with `en` high, `switched_fixture.sp` the receiver with `en` driven through 1 kOhm, `two_lane_fixture.sp` the two lanes with the supply's package, and `los_logic.sp` the clock, reset and `d_cosim` instance of `los_filter`; the logic's testbenches and the flow script are here too |
| `alfrin/` | gm/ID sweep and sizing, PRBS stimulus, eye, step and LOS measurements, the LOS level bench, the behavioural model and its bench, the long runs, report, plots and datasheet |
| `sizing/` | One sizing script a block |
| `layout/` | The Magic script that draws the DOC loop, and the script of its picture |
| `signoff/` | The locked limits, the configurations of the receiver, the drawn DOC loop and the crossings, and the pending list |
| `tests/` | Tests of the Python code, their cases and the planted faults |
| `doc/` | Datasheet, model note, design review, design notes, generated tables and plots |

The curves are in the datasheet. `make plots` draws the typical-corner ones again under
`build/plots`.

![Transimpedance at every corner](doc/img/transimpedance_corners.png)

![Eye at the worst corner](doc/img/eye_worst.png)
