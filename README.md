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
`signoff run signoff/alfrin.toml` (signoff 1.6c) on this tree, on 2026-12-20. Every figure is
from the schematic, DOC loop included, because the DOC loop is not drawn yet.

| Row of the specification | Limit | Worst | Where |
|---|---|---|---|
| Differential transimpedance at 10 MHz | >= 90 dBohm | 97.9 dBohm | ff_cold |
| -3 dB bandwidth | >= 280 MHz | 467.5 MHz | ss_hot |
| Low-frequency cutoff | <= 100 kHz | 62.8 kHz | ss_cold |
| Input-referred noise to 400 MHz (.noise estimate) | <= 250 nA rms | 53.4 nA rms | ss_hot |
| Supply ripple to output, 1 to 200 MHz | <= 0 dB | -9.4 dB | ss_cold |
| Eye height, 128 bits PRBS7, 400 Mb/s, 20 uApp | >= 200 mV | 1004 mV | ff_cold |
| Eye width at zero | >= 0.7 UI | 0.996 UI | ff_cold |
| Bit errors | 0 | 0 | every corner |
| Bit errors after power-up | 0 | 0 | tt |
| TIA step overshoot | <= 10 % | 5.0 % | ss_cold |
| DOC recovery overshoot | <= 10 % | 0.6 % | ff_cold |
| Output offset, mean and 3 sigma, 50 samples | <= 20 mV | 7.4 mV | tt |
| Power | <= 25 mW | 7.0 mW | tt |
| Model against transistors on the cutoff | <= 15 % | not built | |

The stretch rows hold as well: supply ripple under mismatch reaches -12.5 dB (20 samples), and
the eye at 622 Mb/s is 1007 mV and 0.994 UI at its worst. The project's own rows and the
whole table are in `build/signoff/alfrin/spec/table.md` after a run.

## Use

Required tools: `signoff`, ngspice 45, the sky130A kit under `$PDK_ROOT`, GNU make and
Python 3.11 with the packages in `requirements.txt`. `signoff` is the sign-off, and only a run
whose last line reads SIGNOFF PASS is signed off. Until every item of `signoff/pending` is
done its last line reads SIGNOFF OPEN.

On a fresh machine:

```
make          # typical-corner benches, a results table and plots under build/
make test     # pytest, the sizing scripts, signoff run on each configuration, the pending list
```

`make gmid` sweeps the kit's devices into gm/ID tables under `build/gmid`, and `make sizing`
prints each block's widths from them beside the widths its cell draws. `.ci/run` installs what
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
corners, and the receiver amplifies the difference by up to 18.6 dB (ss_cold, 1 to 200 MHz).

## Contents

| Folder | What it holds |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the top `receiver` |
| `benches/` | ngspice testbenches run by `signoff`, and `fixture.sp`, the photodiode, reference and loads they share |
| `alfrin/` | gm/ID sweep and sizing, PRBS stimulus, eye and step measurements, report and plots |
| `sizing/` | One sizing script a block |
| `signoff/` | The locked limits, the configuration and the pending list |
| `tests/` | Tests of the Python code, their cases and the planted faults |
| `doc/` | Design review, design notes and plots |

The plots below come from `make` (`signoff sim` at tt) on this tree; `make plots` writes them
again under `build/plots`.

![Transimpedance at tt](doc/img/transimpedance.png)

![Eye at tt](doc/img/eye.png)

![DOC recovery at tt](doc/img/doc_step.png)
