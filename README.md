# Alfrin

Alfrin is a 400 Mb/s optical receiver front end for SKY130. It takes photodiode current and
delivers limited differential data to a lane sampler, with more than 90 dBohm of
transimpedance. Its DC-offset cancellation (DOC) loop integrates on a differential active
Miller capacitor (DAMC), which multiplies 14 pF of MIM per side by the gain of a small
differential stage and so replaces the hundreds of picofarads that such a loop would otherwise
need off chip. The technique comes from "A Fully Integrated SiGe Optical Receiver Using
Differential Active Miller Capacitor for 4.25 Gb/s Fiber Channel Application".

```
 iin ───[tia, signal]───┐
                        ├──► cell 1 ──► cell 2 ──► cell 3 ──► buffer ──┬──► outp, outn
 vpd ──┤MIM├─[tia, dummy]┘      ▲                                       │
                                │ correction                      sense │
                          doc_loop: R_int ── DAMC ── gm_c ◄─────────────┘

 vdd ───[rail_filter]─── vdd_tia, both TIAs
 iref ──[bias]────────── vbp for every tail, vcas for the TIA cascodes
```

The two TIAs form a pseudo-differential pair: the signal TIA sees the photodiode, the dummy a
200 fF MIM to `vpd`. Three resistor-loaded PMOS cells and a CML buffer limit the signal. The
DOC loop senses the buffer output through 3.65 MOhm per side, integrates on the DAMC and
steers a correction pair into cell 1's loads. It removes both the circuit offsets and the
average photocurrent.

## Results

Worst case over the corners tt, ss_hot, ss_cold and ff_cold (1.71 to 1.89 V, 0 to 100 C) of
`signoff run signoff/alfrin.toml` (signoff 1.6c), run by `.ci/run` in a clean clone of this
tree on 2026-12-20. The DOC loop is drawn, and every bench of the chain simulates its
extracted netlist (C only) inside otherwise schematic blocks. signoff's own table marks these
rows "met on the schematic", because the other six blocks are schematics, and its notes list
them without `doc_loop`.

| Row of the specification | Limit | Worst | Where | Simulated with |
|---|---|---|---|---|
| Differential transimpedance at 10 MHz | >= 90 dBohm | 98.0 dBohm | ff_cold | schematic chain, extracted DOC loop |
| -3 dB bandwidth | >= 280 MHz | 492.4 MHz | ss_hot | schematic chain, extracted DOC loop |
| Low-frequency cutoff | <= 100 kHz | 59.6 kHz | ss_cold | schematic chain, extracted DOC loop |
| Input-referred noise to 400 MHz (.noise estimate) | <= 250 nA rms | 53.0 nA rms | ss_hot | schematic chain, extracted DOC loop |
| Supply ripple to output, 1 to 200 MHz | <= 0 dB | -8.4 dB | ss_cold | schematic chain, extracted DOC loop |
| Eye height, 128 bits PRBS7, 400 Mb/s, 20 uApp | >= 200 mV | 1005 mV | ff_cold | schematic chain, extracted DOC loop |
| Eye width at zero | >= 0.7 UI | 0.996 UI | ss_cold | schematic chain, extracted DOC loop |
| Bit errors | 0 | 0 | every corner | schematic chain, extracted DOC loop |
| Bit errors after power-up | 0 | 0 | tt | schematic chain, extracted DOC loop |
| TIA step overshoot | <= 10 % | 5.4 % | ss_cold | schematic chain, extracted DOC loop |
| DOC recovery overshoot | <= 10 % | 0.6 % | ff_cold | schematic chain, extracted DOC loop |
| Output offset, mean and 3 sigma, 50 samples | <= 20 mV | 7.2 mV | tt | schematic chain, extracted DOC loop |
| Power | <= 25 mW | 6.9 mW | tt | schematic chain, extracted DOC loop |
| Model against transistors on the cutoff | <= 15 % | not built | | |

The stretch rows hold as well: supply ripple under mismatch reaches -13.1 dB (20 samples), and
the eye at 622 Mb/s is 1008 mV and 0.992 UI at its worst. The project's own rows and the
whole table are in `build/signoff/alfrin/spec/table.md` after a run.

The drawn DOC loop passes `signoff run signoff/doc_loop.toml` in the same run: no error in
KLayout's DRC deck or in Magic's full rules, an LVS match, 28,778 um^2 against the 30,000 um^2
budget, and C_MA of 15.27 pF per side after extraction (14.59 pF on the schematic), which gives
a DAMC time constant of 834 us at tt. The planted layout fault, a via left out at the end of
R_int, fails LVS. `signoff run signoff/crossings.toml` holds the rows that the crossings of
supply, temperature and passives called for (the Crossings table, written by `make
crossings`).

![DOC loop layout](doc/img/doc_loop_layout.png)

## Use

Required tools: `signoff`, ngspice 45, Magic, Netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt`. `signoff` is the
sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. Until every item of
`signoff/pending` is done its last line reads SIGNOFF OPEN.

On a fresh machine:

```
make          # the DOC loop's GDS, typical-corner benches, a results table and plots under build/
make test     # pytest, the sizing scripts, the GDS, signoff run on each configuration, the pending list
```

`make gmid` sweeps the kit's devices into gm/ID tables under `build/gmid`, and `make sizing`
prints each block's widths from them beside the widths its cell draws. `make layout` draws the
DOC loop into `build/layout/doc_loop.gds` with Magic, and `make layout-plot` renders it to
`doc/img/doc_loop_layout.png`. `make crossings` runs each block's shortest bench, the eye and
the DOC recovery at the crossings of the supply, temperature and process ranges, outside CI,
and writes `doc/crossings.md`. `.ci/run` installs what
the tests use and calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `iin` | input | Photodiode anode; photocurrent flows into the receiver |
| `vpd` | supply | Photodiode cathode return and the dummy MIM's bottom plate; keep it clean |
| `outp`, `outn` | output | Limited differential data, `outp - outn` rises with light; 20 fF per side |
| `iref` | input | 20 uA reference current into the receiver |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

The photodiode cathode must return to `vpd`, not `vdd`. Ripple on `vpd` reaches the two TIA
inputs through the photodiode and the dummy MIM, which differ by up to 13.6 % at the capacitor
corners, and the receiver amplifies the difference by up to 18.5 dB (ss_cold, 1 to 200 MHz).

## Contents

| Folder | What it holds |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the top `receiver` |
| `benches/` | ngspice testbenches run by `signoff`, and `fixture.sp`, the photodiode, reference and loads they share |
| `alfrin/` | gm/ID sweep and sizing, PRBS stimulus, eye and step measurements, report and plots |
| `sizing/` | One sizing script a block |
| `layout/` | The Magic script that draws the DOC loop, and the script of its picture |
| `signoff/` | The locked limits, the configurations of the receiver, the drawn DOC loop and the crossings, and the pending list |
| `tests/` | Tests of the Python code, their cases and the planted faults |
| `doc/` | Design review, design notes and plots |

The plots below come from `make` (`signoff sim` at tt, extracted DOC loop) on this tree;
`make plots` writes them again under `build/plots`.

![Transimpedance at tt](doc/img/transimpedance.png)

![Eye at tt](doc/img/eye.png)

![DOC recovery at tt](doc/img/doc_step.png)
