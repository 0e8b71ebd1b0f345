Design notes
============

Each note records a failure met while the first cut was designed, its cause and the fix.
Figures come from ``signoff sim`` runs of the named bench at the named corner.

TIA output too high at ss_cold
------------------------------

The plan expected ``nfet_01v8_lvt`` to keep the TIA output under 0.6 V at ss_cold. At
L = 0.15 um its threshold is about 0.56 V at tt, and the input device needs about 0.77 V of
VGS at ss_cold, so the output sat one VGS up, near 0.75 V.

A resistor from the input to ``vss`` made it worse (0.85 V), because the current drawn at the
input flows out of ``out`` through R_F. The fix is a pull-up from ``vdd_tia`` to the input. Its
standing current flows through R_F and holds the output about 0.16 V below the gate. The
first value, 51 kOhm, cost the input device its saturation at 20 uA of light when hot, so it
became 57 kOhm (see the crossings below). The dummy output at ss_cold is 0.61 V, and every
tail keeps at least 0.31 V there.

TIA input device in triode
--------------------------

The first sizing (input W = 24 um, cascode W = 32 um) left the input device's drain at 0.11 to
0.14 V against a VDSAT of 0.16 to 0.21 V. The TIA fell to 75 dBohm and 254 MHz at ff, 100 C,
1.71 V. Wider devices at lower current density (40 um and 96 um) lowered both VDSATs.

A replica fed at a fixed 20 uA made ``vcas`` miss the TIA current's spread over corners
(0.43 to 0.78 mA), and the input device's drain moved by 60 to 70 mV. The replica is now fed
through a poly resistor from ``vdd``, so its current follows supply and sheet resistance as the
TIA's does.

TIA overshoot at ss_cold
------------------------

With the stand-in load the TIA overshot by 10.3 % at ss_cold. A 3 fF MIM across R_F brings it
to 5 % at a cost of about 90 MHz of TIA bandwidth. In the chain the worst ``tia_step`` is 5.0 %
at ss_cold.

Limiter gain
------------

The first limiter cells gave 14 dB for three cells and the buffer at tt. The gain of a
resistor-loaded cell is roughly gm/ID times its output common mode, and the low-threshold pair
at L = 0.35 um has about 7 kOhm of output resistance. The pair bulks moved to ``vdd``, the
output common mode rose to about 0.54 V and the pairs were widened.

Wider pairs then traded bandwidth for gain. Crossed MIM capacitors (inp to outp) cancel the
pair's gate-drain capacitance that the stage gain multiplies into the previous load, and gave
back about 100 MHz at ss_hot.

The buffer lost 1.3 dB with 400 Ohm loads. 650 Ohm loads gained 3 dB at no bandwidth cost,
because its output pole is far out.

Limiter gain at fast and hot corners
------------------------------------

Every gain is a bench current times a poly resistor, so at ff, 100 C, 1.71 V with low
resistors each stage loses about 3.5 dB (the pair's VSD shrinks, its gds doubles and gm/ID falls
by 16 %). The four stages spread by 15.7 dB between ss_cold and that crossing. The chain still
gives 91.2 dBohm there, which is its own row. A bias current that tracks the poly resistors
would halve the spread and is a candidate for the next revision.

DAMC gain and headroom
----------------------

A low-threshold DAMC pair with its drains at 0.6 V reached an A_d of only 8.8 to 10.6. Its gm/ID
stops near 18 to 19 in weak inversion and its output resistance is low at 0.24 V of VSD. At ff
and 100 C its VSD fell to 0.10 V and A_d to 5.3. The pair is now a standard-threshold
``pfet_01v8`` (W = 600 um, L = 1 um) with its well on its own tail and its drains at 0.79 V,
which gives A_d = 13.6. The correction pair keeps 0.34 V across its tail at ss_cold (with the
350 uA tail described below), so the higher drain level costs no headroom that a row checks.

Narrow DAMC tail
----------------

A 1 um wide tail gave 52 mV of sigma in the DAMC drain level through mirror mismatch. A 4 um
tail gives 39 mV. A 2 um long pair left the DAMC tail 0.245 V at ss_cold; L = 1 um raises it to
0.32 V.

DOC loop lost lock at 20 uA of steady light
-------------------------------------------

The ``headroom`` bench at 20 uA of light showed 130 mV of output offset at tt and 645 mV at
ss_cold, with the DAMC pair in triode and its tail squeezed to 0.21 V. The correction pair's
250 uA tail could not supply the 235 uA of differential current that cell 1 needs there. A
350 uA tail holds the loop at 20 uA, leaving 10 to 15 mV of residual offset.

Low cutoff with low MIM at ss_cold
----------------------------------

The larger correction tail raised the loop gain, and with every MIM set to its low corner at
ss_cold the cutoff reached 92 kHz against the 100 kHz limit. R_int rose by 20 % to 3.65 MOhm a
side, which gives 78.6 kHz there, 62.8 kHz at ss_cold and 45.6 kHz at tt.

Swapped DOC loop passed the stability row
-----------------------------------------

The plan expected ``.op`` to settle a DOC loop of the wrong sign on its unstable null, from
where ``doc_step`` would show it running away. With ``corrp`` and ``corrn`` swapped, ``.op``
latched the loop instead, with 520 to 720 mV at the output. The 1 uA step then moved the output
by microvolts, and the overshoot ratio was noise (6.5 % at tt, 47.9 % at ss_hot). A receiver
that meets the transimpedance row moves by at least 31.6 mV for 1 uA, so the step measurement
now reads 100 % when the first jump is under 10 mV. The swap reads 100 % at every corner.

Crossings
---------

Every bench was run once at six crossings beside the four corners: ff at 100 C and 1.71 V with
low and with high passives, ss at 0 C and 100 C with low passives, ff at 0 C and 1.89 V with
high passives, and tt at 100 C and 1.89 V. Every binding row held. Two project rows did not:

- With the first pull-up (51 kOhm) the TIA cascode kept only 15 mV above VDSAT at ff, 100 C,
  1.71 V with high resistors. The 57 kOhm pull-up gives 28 mV there, but the input device is
  still 10 mV into triode at 20 uA of light. The pull-up's standing current is the cause. It
  is set by ss_cold, where the threshold is highest, and costs headroom when hot. The case is
  listed as open.
- The limiter chain's bench bandwidth was 585 MHz at the same crossing (row: 600 MHz). The
  whole chain has 373 MHz there, against 280 MHz. Listed as open.

Simulator traps
---------------

- ``res_high_po``'s ``mult`` scales only its mismatch, so parallel resistors are separate
  instances.
- A MIM must be an ``X`` instance of ``sky130_fd_pr__cap_mim_m3_1``.
- A ``.param`` in a deck does not override the corner's value: the MIM low-corner bench sets
  each capacitor with ``alter``.
- Vectors made before an ``op`` are not seen after it, so the headroom bench keeps its worst
  cases in control variables.
