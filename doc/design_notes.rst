Design notes
============

Each note records a failure met while the circuits were designed and drawn, its cause and the fix.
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
became 57 kOhm and later 90 kOhm (see the crossings below). The dummy output at ss_cold is 0.61 V, and every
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

``make crossings`` runs each block's shortest bench, and the eye and DOC recovery, at six
crossings of the specification's ranges:

- ss at 0 C and at 100 C, 1.71 V, with low passives
- ff at 100 C, 1.71 V, with low and with high passives
- ff at 0 C, 1.89 V, with high passives
- tt at 100 C, 1.89 V

``ac_cap_low`` covers every MIM at its low corner with high resistors, at ss_cold and at ff,
0 C, 1.89 V. The results are in the generated Crossings table.

The first cut missed two rows at ff, 100 C, 1.71 V with high resistors: the TIA input device
and the limiter bandwidth. Both are mended (the next two notes). They are kept as rows of the
signoff configuration ``crossings``, together with the cascode margin and cell 1's tail at
ss, 0 C with low passives, where the mend took margin.

The only verdicts that still miss are those of the DAMC time constant, which is a budget for
the typical corner. With low passives R_int C_MA falls by a quarter. On the schematic it read
482 us at ss_cold_low, 508 us at ss_hot_low and 583 us at ff_hot_low, against 600 us. With the
extracted DOC loop it reads 510 and 537 us at the first two and meets the budget at the third.
The cutoff it serves holds there, at 47.4, 27.9 and 19.1 kHz. The settling time at ff, 100 C,
1.71 V with low passives bounds a longer time constant from the other side, so these misses
are listed (see "DAMC time constant at the low-passive crossings").

TIA input device in triode at ff, 100 C, high resistors
-------------------------------------------------------

At ff, 100 C, 1.71 V with high resistors and 20 uA of light the signal TIA's output sat at
0.287 V. The photocurrent took 0.24 V through R_F, which is 11.8 kOhm there, and the
pull-up's 13 uA took another 0.16 V off the 0.68 V gate. The input device needed 0.145 V of
VDSAT and the cascode 0.124 V, which left 18 mV for both. The input device was 9.9 mV into
triode and the cascode kept 27.9 mV (``headroom`` at crossing ff_hot_high of ``make crossings``).

The pull-up's own share of the output's spread over corners is small, because R_F/R3 only
scales the spread of VGS. It was, however, stronger than ss_cold needs. There it holds the TIA
outputs down for cell 1's tail, which kept 0.315 V at ss_cold and 0.306 V at ss, 0 C with low
passives against the 0.25 V row. We spent that slack:

- The pull-up went from 57 to 90 kOhm. Its current at the crossing falls to 8.6 uA, and the
  output rises by 44 mV.
- The cascode replica's feed went from 45 to 40 kOhm. This lifts ``vcas`` by 12 mV and gives
  part of the cascode's new margin to the input device.

==========================  ============  ======  ======
Figure                      Where         Before  After
==========================  ============  ======  ======
input_margin_mv             ff_hot_high   -9.9    13.0
cascode_margin_mv           ff_hot_high   27.9    56.5
min_tail_vsd (V)            ss_cold_low   0.306   0.269
tail_headroom (V)           ss_cold       0.315   0.276
supply_rejection (dB)       ss_cold       -9.40   -8.52
tia_stability (%)           ss_cold       5.01    5.26
==========================  ============  ======  ======

Crossing figures come from ``make crossings`` and corner figures from ``signoff sim
signoff/alfrin.toml BENCH --corner C``. Supply rejection at ss_cold loses 0.9 dB because cell
1's tail has less source-drain voltage. A cascode 1.5 times wider gave 13 mV more but raised
the TIA overshoot at ss_cold to 8.3 %, so it was not kept.

Limiter bandwidth at ff, 100 C, high resistors
----------------------------------------------

The ``limiter_chain`` bench gave 585 MHz at ff, 100 C, 1.71 V with high resistors, against its
600 MHz row, and 605 MHz with low resistors. The loads are 18 % above nominal there, 14 % for
the corner and 4 % for the heat. Taken stage by stage, the slowest pole was cell 3's output at
820 MHz, which carries the buffer's 70 fF of gate capacitance. The other stages were at 1.0 to
1.3 GHz.

The buffer's gain is only 1.1 to 1.7, so its crossed capacitors, each of which loads the input
by Cn (1 - A), did almost nothing. They went from 12 to 28 fF and now take up to two thirds of
their value off cell 3's load. The crossed capacitors of cells 2 and 3 went from 16 to 18 fF.

==============================  ============  ======  ======
Figure                          Where         Before  After
==============================  ============  ======  ======
limiter_chain bw_mhz            ff_hot_high   585     628
limiter_chain bw_mhz            ff_hot_low    605     620
limiter_chain bw_mhz            tt            693     752
limiter_chain peaking_db        ss_cold       0.02    0.60
ac bw_mhz                       ff_hot_high   373     421
ac peaking_db                   ss_cold       1.16    1.17
==============================  ============  ======  ======

We tried three other settings. The buffer alone at 28 fF gave 614 and 613 MHz. Cells at
20 fF with the buffer at 28 fF gave 640 and 628 MHz but peaked by 1.1 dB at ss_cold. Cells at
12 fF gave 564 MHz.

Transimpedance at ff, 100 C, low resistors
------------------------------------------

The chain gives 91.4 dBohm at ff, 100 C, 1.71 V with low resistors, against the 90 dBohm row
``transimpedance_fast_hot``. We aimed for 93 dBohm and did not reach it.

The gain spreads by 17.4 dB between that crossing and ss_cold (108.8 dBohm). Ff, 0 C, 1.89 V
with high passives is nearly as high (107.6 dBohm). At those corners the dummy MIM is 23 fF
above the photodiode, so ripple on ``vpd`` reads 18.6 dB at ss_cold and 18.2 dB at that
crossing, against the 20 dB row. It follows the gain at 200 MHz dB for dB. A change that adds
the same gain everywhere can add only about 1.4 dB, so reaching 93 dBohm needs a smaller
spread.

Each attempt below ran on a copy of the mended cells, with ``signoff sim`` and the crossing
corners. The mended circuit itself gives 91.4 dBohm at ff_hot_low.

- R_F from 10 to 12.5 kOhm. This gives 93.1 dBohm, but ``vpd_ripple`` reads 20.1 dB at ss_cold
  and at ff_cold_high. The larger photocurrent drop also leaves the input device at -5.8 mV and
  the cascode at -3.3 mV at ff_hot_high.
- Half the tail reference from a 67 kOhm poly resistor at ``vbp``, with the NMOS copy of
  ``iref`` halved, so that the tails follow 1/R. This gives 92.1 dBohm, and 106.9 dBohm at
  ss_cold with ``vpd_ripple`` at 16.7 dB. The tail falls to 405 uA at ss_cold, below the 425 uA
  of ``bias_mirror``. The current now also follows VDD and drops at 1.71 V, where the crossing
  sits. The tails no longer copy the bench reference alone, as the specification's plain
  mirror has them.
- The same bias with R_F at 11.5 kOhm. This gives 93.2 dBohm with ``vpd_ripple`` at 17.6 and
  19.1 dB. The cascode keeps only 19.9 mV against 25 mV at ff_hot_high, and ``bias_mirror``
  misses as above.
- R_F as an n-diffusion resistor of 10 kOhm at tt, which spreads by +-10 % with 1.4e-3/K. This
  gives 93.1 dBohm with ``vpd_ripple`` at 17.5 and 18.5 dB. The cascode keeps 23.5 mV at
  ff_hot_high and the overshoot is 7.8 % at ss_cold. The specification names a res_high_po
  feedback resistor.
- Cell 1's pair from 30 to 40 um, which is gain outside the DOC loop. This gives 92.4 dBohm,
  but 109.8 dBohm at ss_cold with ``vpd_ripple`` at 19.6 dB. The limiter bench falls to 587 MHz
  at ff_hot_low.

A reference that follows the poly sheet and temperature would shrink the spread. It would
replace the plain mirror and the ``bias_mirror`` row, so it is an architecture change, with
its own review, for the next revision. The margin stays at 1.4 dB and is listed.

Drawn DOC loop floorplan
------------------------

The MIM array sits top left, 4 x 4 units with rows ABBA over BAAB, inside a ring of 2 um MIM
strips whose plates are all tied to ``vss``. Both R_int chains (23 strips of 159.565 um a side,
interleaved P N N P) and the DAMC loads lie along the bottom. The DAMC pair, the correction
pair and the tails form a column on the right, with separate wells on ``tail_damc``,
``tail_corr`` and ``vdd``. Bottom plates reach metal2 lanes beside each array column and top
plates reach metal5 lanes over it. The P side leaves at the top and the N side at the bottom,
so no trunk crosses another. Units of one side that meet across the middle of the array share
their bottom plate, which saves about 1.3 um in each direction. The block is 28,778 um^2
against the 30,000 um^2 budget (figure ``doc_loop.area_um2`` of ``signoff run
signoff/doc_loop.toml``).

R_int was ten strips of 367 um a side in the schematic. The drawn chain is 23 strips of
159.565 um, the same 3670 um in all, and the schematic now lists the same strips. Each strip
end adds a little, so R_int rises by about 0.3 %.

Overlapping tap rings
---------------------

We first laid the loads' guard ring over the resistors' ring so that the two shared one
strip. Each generator cell cuts its own contacts, and the two rows of licon cuts did not line
up, which gave 448 licon.2 errors in each deck (``signoff run signoff/doc_loop.toml --only
drc``). The rings now sit 0.27 um apart, at a cost of 0.44 um of height.

Gate pads of the correction pair
--------------------------------

With L = 0.35 um the generator's gate pads are 0.31 by 0.23 um, which is 0.071 um^2 against
the 0.083 um^2 metal1 minimum. Unstrapped pads failed m1.6 (26 errors in KLayout, 78 in
Magic, same run). Every finger group is now strapped on both sides, and the free pads of the
dummies are lengthened outward.

Metal4 across the middle of the MIM array
-----------------------------------------

The two middle columns share bottom plates, so we first cut their pitch to 31.72 um. That
left the metal4 strip of one unit's bottom-plate contact 0.275 um from the next unit's top
plate, under the 0.3 um rule and the 0.4 um rule for metal4 wider than 3 um (1,266 met4.2 and
937 met4.5b errors in Magic, 6 in KLayout). The middle pitch is now 31.85 um.

Metal5 slivers at the top-plate vias
------------------------------------

The metal5 lanes started 0.01 um inside the metal5 enclosure of their first via4. This left
1.42 um wide pieces against the 1.6 um minimum width (9 m5.1 errors in each deck). The lanes
now cover their via patches, and every via4 carries a 1.6 um metal5 patch.

Metal3 at the load contacts
---------------------------

Stacking via1 to via3 on the load pads left 0.14 um^2 of metal3 against the 0.24 um^2 minimum
(m3.6, 2 errors in KLayout, 6 in Magic). The stacks now carry a 0.5 um square of metal3.

C_MA after extraction
---------------------

Magic's C extraction counts the metal4-over-metal3 overlap (84 aF/um^2) under every MIM top
plate on top of the MIM model. This adds about 85 fF per 30 um unit and 0.68 pF per side.
C_MA reads 15.27 pF extracted against 14.59 pF on the schematic (``signoff sim
signoff/doc_loop.toml doc_cma --corner tt``), and tau 834 us against 796 us (``doc_block``,
tt). The top plate lies between the two metals and carries the metal4 net, so we take the
schematic's tau as the real margin. The tau row is met at tt either way. At ff_cold it is
605 us extracted and 574 us on the schematic, which is why the row is held at tt, where the
plan budgets it.

Low-corner MIM bench on the extracted loop
------------------------------------------

``ac_cap_low`` set every MIM to its low corner with ``alter`` by schematic instance name.
Extraction renames the devices, so the run failed with "no such device c.xrx.xdoc.xcmp1.c1"
(``signoff sim signoff/alfrin.toml ac_cap_low --corner ss_cold``). A ``.param`` or
``alterparam`` on the kit's ``sw_cap_mim_ca`` in the deck does not override the corner's value.
The bench is now a command that swaps the header's capacitor parameters for the kit's low set,
keeps the corner's resistors and runs the ``ac`` bench itself, so every MIM, drawn or not, is
at its low corner and both cutoffs are measured alike. It gives
74.3 kHz at ss_cold with the extracted loop and 78.6 kHz on the schematic, as the old deck did.

DAMC time constant at the low-passive crossings
-----------------------------------------------

With low resistors and low MIM, R_int and C_MA fall together, and at ss and 1.71 V the DAMC
gain falls from 13.7 to 11.3. The time constant reads 484 us at ss, 0 C and 509 us at ss,
100 C on the schematic (510 and 537 us extracted), against the 600 us that the plan budgets
at tt. We did not reach 600 us there without losing another row.

The crossing at ff, 100 C, 1.71 V with low passives bounds tau from the other side. Its loop
gain is the lowest of all, and ``doc_settling`` reads 24.5 us there on the schematic and
25.8 us extracted, against 30 us. The settling time follows tau/(1 + T). A longer R_int or a
larger C_MA raises tau by nearly the same factor at every crossing, and the 24 % (18 %
extracted) that ss_cold_low needs takes that crossing to about 30.4 us. A higher A_d raises
tau and T together and leaves the settling alone, but A_d is set by the DAMC drain level,
which is also the correction pair's gate.

Each attempt ran on a copy of the DOC loop schematic, with ``signoff sim --schematic`` at
the corners and at the crossings that ``make crossings`` adds. Tau is given at tt,
ss_cold_low and ss_hot_low, where the present loop reads 796, 484 and 509 us.

- DAMC loads from 148 to 190 um. A_d rises to 16.8 at tt and 14.3 at ss_cold_low, and tau
  reads 965, 600 (599.9) and 619 us. The drains rise by 0.17 V, which leaves
  ``tail_headroom`` at 0.184 V at ss_cold and 0.244 V at ss_hot against 0.25 V, and
  ``damc_headroom`` at 0.019 V at ss_hot against 0.1 V. The output offset at 20 uA of light
  grows from 12.7 to 60.4 mV at ss_hot. The correction tail keeps only 26 mV above its row
  at ss_cold, which allows about 3 % more load. A 1.5 um long DAMC pair adds no gain
  (A_d 11.32 at ss_cold_low), because the loads set it.
- R_int in 27 strips a side instead of 23, the most that fits. Eight more strip rows of
  0.83 um across the 165.52 um wide block add 1,099 um^2, for about 29,877 um^2 against the
  30,000 um^2 budget. Tau reads 934, 568 and 598 us, and ``doc_settling`` 28.9 us at
  ff_hot_low. Scaled from the extracted loop, tau would read about 599 us at ss_cold_low.
  With 29 strips tau reaches 609 and 642 us, but the block needs about 30,427 um^2 and
  ``doc_settling`` reads 31.0 us at ff_hot_low.
- A second MIM (``cap_mim_m3_2``, metal4 to metal5) stacked over each unit. The full 30 um
  square gives 960 us at ss_cold_low, but ``doc_settling`` reads 31.4 us at ss_hot_low and
  48.8 us at ff_hot_low. A 30 x 7.3 um stack, sized for 600 us at ss_cold_low, gives 991,
  600 and 632 us with ``doc_settling`` at 30.5 us at ff_hot_low. A 30 x 10 um stack gives
  1061, 643 and 677 us with 32.7 us.

The 30 x 10 um stack holds its settling only with more correction gain to match. With the
correction pair widened from 144 to 240 um, g_m,c rises by 9 % (1.48 to 1.61 mS at tt), and
``doc_settling`` reads 29.0 us at ff_hot_low on the schematic. Every other row that we ran
holds, but the transimpedance at ff_hot_low falls from 91.44 to 91.21 dBohm, where the
margin is already listed, and cell 1's output gains 16 fF. Extracted, C_MA reads 4.7 %
above the schematic, which would put ff_hot_low at about 30.4 us. The stack also needs
the array's metal4 and metal5 rewired. The drains' metal5 lanes run over every unit, where
the second top plate must lie, and that plate must reach the gate. It was not drawn.

Areas here are estimates from strip rows added to the drawn block's bounding box, and the
extracted figures for 27 strips and for the stack are schematic figures scaled by the
measured ratios. The row stays at tt, where the plan budgets it, and the two crossings stay
listed.

Standing DOC error with data
----------------------------

The plan budgets the DOC loop's standing error with data, the residual plus the DAMC offset,
at 5 mV, and converts it into 0.04 UI of duty-cycle distortion at the limited output. The
model bench gives a residual of 4.9 to 5.5 mV over the corners, and 6.2 to 6.9 mV with the
DAMC's 1.4 mV at 3 sigma (row ``damc_offset``, measured at tt and applied at every corner).
The 5 mV is missed at every corner.

The residual is the correction current that the average light needs over the DOC loop's DC
transconductance, A_d times g_m,c. Halving it would double the loop gain and the cutoff, or
need a larger C_MA to hold the cutoff, which the area budget and the settling row at ff,
100 C, 1.71 V with low passives do not allow (see "DAMC time constant at the low-passive
crossings").

The distortion itself is small. The model gives 2.7 to 5.5 ps per mV of standing error, and
16.5 to 35.0 ps with the DAMC offset added, against 100 ps. A hard limit turns the whole
error into timing, 2 UI over the output amplitude per volt, which gives 59 ps at worst
(ff_cold, where the swing is least). The transistor chain after 150 us of PRBS7 reads 4.3 ps
at tt and 0.6 ps at ss_cold. The budget is therefore held as the distortion, 0.04 UI, which
every corner meets.

Coarse and fine steps in one transient
--------------------------------------

ngspice keeps one TMAX for a whole transient, and reloads it from the analysis on every
``resume``, so a run cannot switch from a coarse step to a fine one partway.
``eye_after_data`` runs with TMAX 1 ns and takes the fine step for the measured bits from
breakpoints instead. A PWL source that drives nothing (``PWL(0 0 20p 1 40p 0) r=0
td=150.16u``) places a corner every 20 ps. ngspice restarts the step at a tenth of the last
one after each corner, which holds the step near 10 ps at 2.2 times the points of a 10 ps
TMAX. A first grid built from ``PULSE`` with zero pulse width did not work, because its
corners after the first period were not honoured and steps of 256 and 512 ps appeared.

A 20 us record at tt took 325 s at a TMAX of 1 ns and 336 s at 250 ps, with the output mean
within 1 uV and the distortion within 0.01 ps, because the data edges set most steps.

Output mean with PRBS7 data
---------------------------

Over one period PRBS7 has 64 ones against 63 zeros, so the mean of the limited output carries
about 1/127 of the differential swing (4.7 mV at tt), which is not an error of the DOC loop.
``eye_after_data`` reports the standing error as the mean DAMC gate difference over one
period, and prints the output mean beside it. The two agree only once no current is left in
R_int, and after 150 us they still differ by 0.11 mV at tt and 0.44 mV at ss_cold.

Model loop gain from the block benches
--------------------------------------

The first model took its loop gain from ``doc_block`` (A_d g_m,c) and from a correction current
injected in ``limiter_chain``. It gave T0 = 228 and a first pole of 191 Hz at tt, while the
chain opened at the DOC sense inputs gives T0 = 238 and 198 Hz, so the loop's gain-bandwidth
came out 8 % low. A first-order loop still put f_L within 0.5 % of the chain, because it also
left out about 5 degrees of phase lag beyond the first pole (R_int's spread capacitance and the
DAMC's output pole), which lowers f_L by about as much. The two errors cancelled.

The stand-ins differ from the receiver in three ways:

- ``doc_block`` loads each correction output with 2 kOhm, and the pair's output resistance
  takes about a quarter of the current there.
- ``limiter_chain``'s correction stand-in had the earlier 250 uA tail rather than 350 uA, so
  cell 1 carried 0.67 dB more gain than in the receiver. The stand-in now has the DOC loop's
  own tail. The bench's worst bandwidth moved from 669.9 to 667.6 MHz (ss_hot) and the first
  cell's gain loss from 0.09 to 0.28 dB (ff_cold).
- Both bias their tails from an ideal 20 uA into a PMOS diode, about 4 % above the bias block.

The model now takes the forward path, the correction transimpedance and the correction current
from ``front_end``, the receiver's signal path with the DOC loop opened at its sense inputs by
a DC servo. It takes the DOC loop from ``doc_held``, which holds the loop's outputs at cell 1's
level, uses the bias block and measures at the correction that the light needs. A second pole
gives the DOC loop's phase lag at 50 kHz. To open the loop without a second copy of the
receiver's wiring, ``cells/receiver.spice`` was split into ``signal_path`` and the DOC loop.

Model bandwidth from stage fits
-------------------------------

One pole per stage, fitted from each stage's phase at 500 MHz in ``limiter_chain``, gave 464 MHz
against the chain's 575 MHz at tt. Cells 1 and 2 peak, so one pole overstates their phase. Two
poles through two points (10 and 500 MHz) gave 618 MHz at tt and 739 MHz at ss_cold against
643 MHz, and moved by 10 % with the upper point. ``limiter_chain`` and ``tia_pair`` also carry
lighter loads than the receiver, with no wire estimates and no extracted DOC loop at cell 1's
outputs. Each section is now fitted in relative error from 1 to 800 MHz to ``front_end``'s
stage responses, and the model's bandwidth is within 3.4 % of the chain's at every corner.

DOC loop settling with data
---------------------------

With data the DOC loop senses a limited output, which passes only about a tenth of a linear
offset to the sense nodes, so the loop settles about ten times slower than its small-signal
cutoff suggests. With one PRBS15 period of settling the ss_cold record read -4.5 ps/mV of
duty-cycle distortion instead of -5.5 ps/mV. Records now run two periods (164 us) before the
measured one, and a fourth period changes the residual by 0.2 %.

ngspice set-up outside signoff
------------------------------

The model's decks run by hand without signoff's ``.spiceinit`` (``ngbehavior=hsa``) gave
102.48 dBohm, 594 MHz and 41.8 kHz at tt, against 102.65 dBohm, 575 MHz and 43.4 kHz under
``signoff sim``. A command bench inherits ``SPICE_USERINIT_DIR`` and gets the right set-up. A
deck rerun by hand from a run folder must point ``SPICE_USERINIT_DIR`` at that run's
``spice/`` folder.

``setplot noise1`` failed in ``front_end``, because the spectrum plot is numbered after the
earlier analyses of the deck. The deck uses ``setplot previous`` after ``noise``.

One side of C_MA halved
-----------------------

With four MIM units instead of eight on the N side (the planted fault ``miller_n_half``),
``doc_block`` still reads a DAMC time constant of 633 us at tt, just over its 600 us row, so
that row cannot catch the slip. The capacitance rows can, because ``doc_cma`` reads 7.68 pF on
the N side against 14.5 pF.

Each side now integrates with its own time constant. The -3 dB pole of their mean sits near
630 us, but above both poles the pair acts like 2/(1/tau_P + 1/tau_N) = 558 us, and the chain's
cutoff follows the second figure (63.8 kHz at tt and 86.8 kHz at ss_cold, ``signoff sim
signoff/alfrin.toml ac`` on a patched copy). A model that took f_L from the -3 dB time
constant alone would read 57.2 kHz at tt, 10 % low.

Simulator traps
---------------

- ``res_high_po``'s ``mult`` scales only its mismatch, so parallel resistors are separate
  instances.
- A MIM must be an ``X`` instance of ``sky130_fd_pr__cap_mim_m3_1``.
- A ``.param`` or ``alterparam`` in a deck does not override the corner's value of a kit
  parameter, so the MIM low-corner bench swaps the header's parameter files.
- Vectors made before an ``op`` are not seen after it, so the headroom bench keeps its worst
  cases in control variables.

Lane nodes over vdd in power-down
---------------------------------

The first ``powerdown_light`` deck read every lane node from a transient at the default
tolerances and found nodes 0.05 to 0.32 mV over ``vdd`` at every corner. The nodes were the
bodies of PMOS devices tied to ``vdd`` and ``vbp``, which the switch pulls to ``vdd``. With the
default ``reltol`` a settled node wanders by a few tenths of a millivolt, the size of what the
bench looks for. An ``.op`` of the same state and a transient at tight tolerances put the true
excess under 0.3 uV. The deck now runs at ``reltol=1e-6``, and prints its margins to 1 uV, so a
node held on ``vdd`` reads 0.

When ``en`` falls, the inner ``run`` node and the rail switch's body rise up to 3 mV over
``vdd`` for about 1 ns through the switches' overlap. The bench judges the settled state from
17 us after ``en`` falls, so the row does not see this spike. It is far too short and small to
stress a device.

Model distortion against the long run
-------------------------------------

The model's duty-cycle distortion read 19.5 ps against the transistors' 4.3 ps at tt, and
27.5 ps against 0.6 ps at ss_cold, while the standing error agreed within 5 %. The model's
figure came from its PRBS15 record and the transistors' from PRBS7. The DOC loop holds the
mean of the limited output at the standing error, and PRBS7's extra one in 127 bits already
puts about 5.4 mV on that mean at tt, nearly all of it. The crossings then hardly move. With
PRBS15 the whole error must come from longer ones. The model now runs the long run's own
PRBS7 record as well, and reads 0.65 and -1.85 ps at the two corners. The model note gives the
relation and the two smaller model errors, in the limited level and the edge rate, that were
found on the way.

The first known-answer test of that relation divided by 2^n rather than 2^(n-1), because
PRBS-n has 2^(n-2) runs of ones, and failed at 39 against 21 ps until it was corrected.

What the rail switch costs
--------------------------

The TIA rail opens in power-down through a 300 um ``pfet_01v8`` ahead of the rail filter's
resistors. It carries both TIAs' 1.2 mA and drops 12 to 14 mV. We compared each bench with the
switch and with the switch replaced by a 0 V source (``signoff sim signoff/alfrin.toml BENCH``
at each corner, with and without):

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 16

   * - Figure, with / without the switch
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Switch drop (mV)
     - 12.7
     - 12.0
     - 11.9
     - 13.8
   * - Smallest tail VSD (V)
     - 0.4977 / 0.4979
     - 0.3676 / 0.3676
     - 0.2762 / 0.2764
     - 0.6401 / 0.6401
   * - TIA cascode margin (mV)
     - 164.6 / 164.5
     - 82.0 / 81.9
     - 191.5 / 191.3
     - 179.8 / 179.6
   * - TIA input device margin (mV)
     - 50.0 / 49.1
     - 50.2 / 49.2
     - 71.5 / 70.8
     - 57.4 / 56.6
   * - Noise (nA rms)
     - 47.87 / 47.84
     - 53.02 / 52.99
     - 44.97 / 44.94
     - 47.96 / 47.94
   * - Supply rejection (dB)
     - -15.32 / -15.36
     - -14.58 / -14.64
     - -8.64 / -8.50
     - -20.06 / -20.08
   * - TIA pair ripple at 200 MHz (dB)
     - -56.5 / -55.3
     - -56.0 / -54.3
     - -57.2 / -54.4
     - -60.5 / -62.4

The drop lowers the TIA current by about 6 uA, which moves the margins by a millivolt and the
noise by 0.03 nA. The switch's resistance adds to the filter's 100 Ohm, so the TIA pair rejects
ripple 1.2 to 2.8 dB better at three corners and 1.9 dB worse at ff_cold, still 28 dB inside
its row. The chain's supply rejection moves by at most 0.06 dB for the worse (ss_hot) and
gains 0.14 dB at ss_cold, its worst corner. At ff,
100 C, 1.71 V the cascode margin goes from 103.2 to 103.0 mV and the input device margin from
28.0 to 29.1 mV. Under mismatch at tt supply rejection reads -14.38 dB with the switch and
-13.21 dB without. The TIA input pull-downs cost about 0.7 MHz of bandwidth and 0.03 nA of
noise. The mirror switch moves the tails by 0.05 %, and the replica feed switch lowers ``vcas``
by 2.5 mV.

TIA input over vpd on wake-up
-----------------------------

With the input clamps driven by ``sleep``, the two-lane data run showed the aggressor's ``iin``
rising over ``vpd`` after its ``en`` came back 60 ns after falling: +22 mV at tt, +180 mV at
ss_hot and +188 mV at ss_cold (``signoff sim signoff/alfrin.toml two_lane_data``). ``sleep``
released both clamps and closed the rail switch within about 2 ns, while ``vcas`` rose through
its 40 kOhm feed into 0.8 pF and held the cascode off for about 30 ns. The TIA output recovered
with ``vdd_tia`` and pulled its input up through R_F. The dummy input rose too, to 1.40 V at
ss_hot with no light, so the rail did it, not only the photocurrent. After 120 ns off the
rail had sagged further and the peak stayed at 1.47 V at tt.

A smaller ``vcas`` capacitor (about 8 fF) lowered the peak to 1.43 V at ss_hot but took the
filtering off ``vcas``. The clamps now follow a separate node, ``clamp``, from a NAND of
``run`` and ``vcas`` with a weak PMOS on the ``vcas`` side. It releases the inputs only once
``vcas`` is up. A first version sensed ``vcas`` alone, which left the inputs free for tens of
nanoseconds on the way down while ``vcas`` fell and the rail capacitance still held up the TIA
outputs, and the aggressor's input reached 1.53 V at ss_hot. With ``run`` in the gate the
clamps close at once. The input now peaks at 0.88 V at ss_hot and 0.78 V at ff_cold, its
operating level, and the rows ``mode_change_inputs`` and ``wake_up_inputs`` hold it.

Aggressor's tails wake slowly
-----------------------------

A lane's tails come back only as ``vbp`` slews down from ``vdd`` on the lane's 20 uA through
the 1.8 pF MIM and the tails' gates, about 250 ns at tt, and the supply current is within 5 %
of its final value about 260 ns after ``en`` rises. With the aggressor's ``en`` falling in
victim bit 40 and rising in bit 88, the whole current ramp fell after the victim's last bit.
The edges now sit in bits 16 and 40, so most of the ramp falls inside the measured bits. The
victim's eye moved by less than 1 mV at every corner (``signoff sim signoff/alfrin.toml
two_lane_data`` at each corner, before and after).

LOS detector: ripple ate the hysteresis
---------------------------------------

The first detector showed 1.0 dB of hysteresis from a 3.1 dB step of its threshold (the level
bench at tt). At each run of equal bits the rectifier output dipped by up to 34 mV, and the
comparator tripped on the dips. A 50 kOhm and 1 pF filter on both rectifier outputs averages
them over about 50 ns, and the hysteresis now follows the resistor step (3.5 to 4.3 dB at the
four corners).

LOS detector: tail mismatch read as signal
------------------------------------------

With the threshold fed through a replica of the gain stage, 7 of 30 mismatch samples at tt
never asserted on steady light. Each stage's output rests on its own tail currents, about 4 %
apart, which is 13 mV on 0.36 V at the rectifier. A second AC coupling after the gain stage
puts both rectifiers on the same bias, and the replica is now the rectifier alone.

LOS detector: soft rectifier at the assert level
------------------------------------------------

With about 150 mV at the rectifier the comparator had about 10 mV of margin in the assert
state against about 8 mV sigma of rectifier and comparator offset. Four of 30 samples at tt
never asserted, and mean minus three sigma of A was 1.32 uApp. The gain stage now runs 16 uA a
side with its output at 0.7 V, the threshold at the rectifier is about twice as large, and the
comparator loads are 4 um by 4 um. Mean minus three sigma of A rose from 1.32 to 2.03 uApp.

A bisection trial within about 1 % of a level can leave ``los_raw`` mid-swing at the end of its
hold, because regeneration is slow that close to the trip. Such a run is judged against half
the supply, and only the state before the step must be settled.

LOS detector: the tap gain sets the spread
------------------------------------------

At ff, 100 C, 1.71 V with low passives the deassert level D was 14.05 uApp against the 10 uApp
row (``signoff sim`` of ``los_levels`` at that crossing), while the four corners met it. The
threshold referred to the tap stayed within 121 to 155 mVpp over the corners and that
crossing, but the tap's gain falls by 9.8 dB from ss_cold (94.4 dBohm) to the crossing
(84.5 dBohm), and the detector's own gain stage loses another 1.4 dB there. A gain stage whose
gain is a resistor ratio would need far more than the 100 uA budget, because 1/gm is about
6 kOhm against 1 kOhm of degeneration a side. We used the window between the limits better
instead, in three attempts:

- A wider, shorter gain pair (W 24, L 0.5, a gain of 5.3 from the tap at tt, was 4.2),
  rectifier tails of W 4, L 1, a comparator pair of W 16, L 2, and comparator loads of 8 by
  8 um with a W 12, L 8 output device. The comparator became too slow: at the crossing
  ``los_raw`` had not settled 250 ns into the run, and at tt the bench read 11 dB of
  hysteresis.
- The same with the loads back at 4 by 4 um and the output device at W 6, L 4, and the
  hysteresis step cut from 5.65 to 2.4 kOhm. With the threshold raised to keep ss_cold's
  assert level, D at the crossing read 10.69 uApp, still over.
- A threshold chain of 2 x 14.4 kOhm with 2.0 kOhm steps. D reads 9.52 uApp at the crossing
  and A 1.74 uApp at ss_cold, and at tt under mismatch A's mean less three sigma is
  1.67 uApp and D's mean plus three sigma 4.77 uApp.

The crossing is now the row ``los_deassert_level_fast_hot``. Its margin is about 5 %, against
the bench's bisection step of about 1.4 %. The rectifiers work close to square law at these
levels, so the hysteresis does not follow the resistor step: 2.6 to 2.9 dB at tt, ss_cold and
ff_cold, and 3.9 dB hot.

Rail switch leakage when hot
----------------------------

With ``en`` low the lane drew 15.9 uA at ff, 100 C, 1.89 V, against the 10 uA row, while the
four corners gave 0.17 uA at most. The clamps hold both TIA inputs at ``vss``, so the rail
switch (300 um of ``pfet_01v8`` at L 0.15) had the whole supply across it, and its subthreshold
current, 15.6 uA, ran through each TIA's load and R_F into its clamp. A single 10 um finger at
that crossing leaked 63 nA/um as ``pfet_01v8`` at L 0.15, 0.31 nA/um at L 0.18, and
0.016 nA/um as ``pfet_01v8_hvt`` at L 0.15, which still carries 85 % of the standard device's
current at a 13 mV drop at ss. The switch is now 360 um of ``pfet_01v8_hvt``. It leaks 6 nA,
and the lane without its detector draws 0.35 uA there, mostly in the replica feed switch and
the ``run`` inverter. The detector alone leaks 76 nA there with ``los_raw`` held at ``vdd``
(``signoff sim signoff/alfrin.toml los_powerdown --corner ff_cold --at temp=100 --at
vdd=1.89``), and the whole lane reads 0.43 uA in the row ``powerdown_current_hot``.
The drop is 11.6 to 14.9 mV, and every headroom, supply and TIA-pair figure stays within 1 mV
or its last digit of the table above.

With the new switch the four corners read 0.6 to 5.7 nA, a thousandth of the limit, and
signoff took the figure for a unit mistake and reported the row as not measured. The figure
is in microamperes, so the ``powerdown`` bench lists ``lane_ua`` as printed.

Wake-up window
--------------

The wake-up row now judges the 128 bits sent from 5 us after ``en`` rises instead of 40 us.
The run holds about 84,000 time points instead of 224,000 and takes 75 s of CPU at tt instead
of 284 s (without the detector), not the eighth that the window alone suggests. The 128 bits
on the 25 ps grid take 60,000 of the points, and the 5 us before them about 20,000, because
every edge of the light is a breakpoint. The eye at 5 us is 949 mV at tt against 1198 mV at
40 us, with no error at any corner.

Logic in ngspice saw unknown clock edges
----------------------------------------

In a first ``d_cosim`` run an asynchronous-reset flip-flop never toggled, and another toggled
twice a clock. The ``adc_bridge`` had ``in_low`` 0.7 V and ``in_high`` 1.1 V, and an input
between the two reads as unknown. Icarus counts 0 to x and x to 1 as two rising edges, and a
reset line crossing the band gave a spurious edge too. Both bridges of the LOS filter now use
one threshold at 0.9 V. A reset held low from time 0 gives Icarus no falling edge either, so
the chain benches pulse ``rst_n`` after 20 ns.

LOS filter bench
----------------

- The random segment lengths of the first testbench were computed in unsigned arithmetic, so
  a count of 1 less 2 wrapped to four billion clocks and the run seemed to hang. The offset is
  now cast to a signed integer before the subtraction.
- The first planted fault bypassed the synchroniser's second stage. That leaves a register
  unread, which Verilator's lint flags, so the bench stopped at lint instead of counting
  failures, and signoff counts no crash as a catch. The planted fault is now the assert count
  compared one short, which lints cleanly and gives 1788 failures.
- The first reset test released reset with ``en`` low, which loads the same value as reset,
  so a missing reset on the held output never showed. The first release is now made with
  ``en`` high, and the same slip then gives 3108 unknown samples.
- OpenSTA's worst slack comes back in seconds. The flow bench prints it in nanoseconds and
  rejects a slack longer than the 20 ns period, which would mean that no path was timed.

LOS detector node over vdd in power-down
----------------------------------------

The first whole run with the detector failed ``powerdown_with_light`` at tt and ss_cold by
0.001 mV. With ``en`` low the comparator's output node ``c1`` floated, leakage charged it
about a microvolt over ``vdd``, and the body node of its load device followed. A small PMOS
now holds ``c1`` at ``vdd`` while ``en`` is low, and the row reads 0 mV at every corner again
(``signoff sim signoff/alfrin.toml powerdown_light`` at the four corners).

Model bench lost a tap
----------------------

The same run failed ``model_low_cutoff`` at every corner because ``benches/front_end.sp`` still
probed cell 2's outputs inside ``signal_path``, where they had become ports of the cell. The
deck now reads them on the bench's own nets.

LOS events: three events in one run
-----------------------------------

The ``los_events`` bench runs the lane with its detector and ``los_filter`` (in Icarus through
``d_cosim``) through the three events of the chain in one transient a corner. Each row is
judged on its own event, over a window that ends at the next event, and the last at the end of
the run. The light comes from two PRBS sources in parallel, each at zero while the other
carries the light.

==========  ==============================  ===============================================
Time        Light                           Event
==========  ==============================  ===============================================
0           10 uA, the operating point      none, ``los`` high from reset
2 ns        PRBS7 at 400 Mb/s, 0 to 20 uA   none, ``los`` falls 10.36 us later
13.002 us   dark                            ``dark``, ``los`` must rise once before 30 us
30 us       PRBS7 again, 0 to 20 uA         ``return``, ``los`` must fall once before 43 us
43 us       10 uA steady                    ``steady``, ``los`` must rise once before 50 us
50 us       end of the run
==========  ==============================  ===============================================

The returning data starts its PRBS7 from an all-ones register at 30 us, and the 128 bits sent
from ``los`` falling are compared with it. The figures below come from ``signoff sim
signoff/alfrin.toml los_events --corner C`` at tt, ss_hot, ss_cold and ff_cold. Neither the
crossings nor a mismatch run were simulated. Each window is as long as follows:

- The first data lasts 13 us. ``los`` falls after 512 clocks of 50 MHz (10.24 us), the
  synchroniser and the detector, 10.36 us after the data starts at every corner, which leaves
  2.6 us for a slower detector.
- The dark lasts 17 us. ``los`` rises 1.72 to 2.72 us after the light goes dark, but the return
  must find the DOC loop settled in the dark (see the next note).
- The returning data lasts 13 us. ``los`` falls 10.35 to 10.37 us after the return, and the
  128 bits after it take 0.32 us, which leaves 2.3 us.
- The steady light lasts 7 us. ``los`` rises 1.565 to 1.605 us after the data stops, and the
  DOC loop does not move because the average light is unchanged.

An edge after the end of its window counts in the next one, whose row allows one edge, so
chatter late in the dark still fails a row. Only edges after the end of the run go unseen. The
run ends 7 us after the data stops, where the earlier bench ran on for 40 us. A ``los`` that
has not moved by the end of its window fails the bench, because the measurement then exits
with an error and prints no figure for that event. A time row is therefore judged against its
window where that is shorter than its limit.

The filter moves ``los`` only on a clock edge, and a shift of ``los_raw`` by a few nanoseconds
can move a figure by the 20 ns clock period. ``steady`` reads 1.605 us at ss_cold here and
1.585 us in the run with 7 us of dark.

The run keeps 1 ns steps where there is no data. Data costs about 7100 time points a
microsecond and dark or steady light about 2300, mostly at the clock's edges. At tt the single
run takes 711 s of CPU against 1337 s for the three earlier benches:

=====================  =======  =======  ========  =======
Bench                  Corner   Points   Wall (s)  CPU (s)
=====================  =======  =======  ========  =======
``los_events``         tt       241133   759       711
``los_events``         ss_hot   242250   1182
``los_events``         ss_cold  259039   1281
``los_events``         ff_cold  230339   878
``los_assert_dark``    tt       184369   544       498
``los_assert_steady``  tt       184285   510       507
``los_deassert``       tt       110908   333       332
=====================  =======  =======  ========  =======

Every run shared the machine with another of these and with other simulations, so the wall
times spread, and CPU time was taken at tt only. The first run at ss_hot stopped at the
bench's 15 minutes for that reason, and the bench now allows 30 minutes. The single run is
longer than any of the three it replaces, about 12 minutes of CPU at tt against 8.5 for the
longest of them, so it sets the chain's share of CI's wall time when cores are free.

LOS events: data back to an unsettled DOC loop
----------------------------------------------

The first single run of the three LOS events returned the data 7 us after the light went dark.
At ss_cold the output still sat at -589 mV when the data came back, on the limiter's rail, so
the DOC loop still held most of the 10 uA that it had carried with data. The return then did
not start from dark as the deassert rows mean it. After the light goes dark the output stays on
the rail for about 2 us at tt and 6 us at ss_cold, then decays with a time constant of 2.7 us
at tt and 1.6 us at ss_cold, and it is within 10 mV of zero 14 to 16 us after the change
(``signoff sim signoff/alfrin.toml los_assert_dark`` at tt and ss_cold, the earlier bench with
40 us of dark).

The eye over the 128 bits after LOS falls shows the difference. The earlier ``los_deassert``
bench started from a dark operating point:

==========  ==================  ============  =============
Corner      Dark operating      7 us of dark  17 us of dark
            point (mV)          (mV)          (mV)
==========  ==================  ============  =============
tt          1112                1140          1113
ss_hot      1275                1342          1279
ss_cold     1270                1287          1270
ff_cold     911                 931           912
==========  ==================  ============  =============

The dark now lasts 17 us. When the data returns the output is within 24 mV of zero at every
corner (7 mV at tt, 24 mV at ss_hot, 2 mV at ss_cold, 6 mV at ff_cold), and the eye is within
4 mV of the runs from the dark operating point. Each column comes from ``signoff sim
signoff/alfrin.toml BENCH --corner C`` at the four corners, with ``los_deassert`` for the first
and ``los_events`` before and after the change for the others.

LOS detector: a threshold that carries the path's gain
------------------------------------------------------

The first detector tapped cell 2 and set its threshold with a current from ``vbp`` through
resistors of the cells' kind. Referred to the photodiode it moved with the tap's gain, 9.9 dB
over the specified ranges, and its rectifiers worked close to square law, so millivolts of
offset were a large part of the rectified difference. In 12 mismatch samples at ff, 100 C,
1.71 V with low passives D reached 11.3 uApp (mean plus three sigma 12.4 uApp), and at ss, 0 C,
1.89 V with high passives A fell to 1.15 uApp (mean less three sigma 0.89 uApp).

The detector now taps the TIA pair's outputs, where the gain from the photodiode is R_F's, and
every other gain ahead of the comparator is a ratio of resistors:

- Two PMOS followers (about 2 fF on each TIA output) and an AC coupling at about 0.7 MHz remove
  the pair's standing difference, the average light times R_F.
- Two degenerated NMOS stages with resistor loads to ``vdd`` give the gain. Their currents
  come from a beta multiplier, V_T ln 8 / R_B, so gm R_S and gm R_L hold over process and
  temperature and each gain is close to R_L / R_S. A small start-up branch, held off while
  ``en`` is low, keeps the multiplier off its zero-current state.
- A second AC coupling puts both rectifiers on one bias. Each rectifier is a pair of NMOS
  followers on a common source, so the signal rectifier follows the higher of its gates, and
  at the threshold the swing at its gates is large enough for it to follow the peak rather
  than work in square law.
- The threshold is a copy of the shared reference current, mirrored from ``vbn``, through a
  chain of ``res_high_po`` resistors. Referred to the photodiode it is the reference current
  times a resistor ratio, and the comparator's output moves the replica rectifier between
  the chain's taps for the hysteresis.
- Two-section RC filters average both rectified levels before the comparator, whose pair is
  a long, wide low-threshold PMOS pair for its offset.

The block runs of the level bench now hold 2.2 us, with the level stepping at 0.8 us, so that
the filters settle on both sides of the step. Their largest time step is 2 ns: at tt and
ff_cold the levels moved by one bisection step or less against the 400 ps step, and a run
takes about two thirds of the time.

``en`` low parks the multiplier and the threshold copy, holds the comparator's output node,
and forces ``los_raw`` high. The detector leaks 0.72 nA at tt and 221 nA at ff, 100 C, 1.89 V
in power-down (``signoff sim signoff/alfrin.toml los_powerdown``). The wake-up run now also
prints ``los_raw`` over its measured bits, which shows the multiplier started after ``en``
rose (row ``los_detector_start_up``).

The detector draws about 94 uA at tt. Its bias rises with temperature and with low resistors,
to 101 uA at ff_cold and 118 uA at ff, 100 C, 1.71 V, over the plan's 100 uA. The power rows
are judged at tt and hold, and the excess stays in ``signoff/pending``.

Detector in power-down: a comparator node left floating over vdd
------------------------------------------------------------------

The project's CI run of commit 42da586, the first of the detector on the TIA outputs, failed ``powerdown_with_light`` at three
corners. At ss_cold the comparator's output node ``present_raw`` sat 55.9 mV over ``vdd``
17 us after ``en`` fell: with ``vbp`` at ``vdd`` and ``c1`` held low, both of its devices were
off, the step of ``vbp`` lifted it through the PMOS's gate-drain overlap, and at 0 C nothing
took it back. At tt and ff_cold the first stage's loads ``o1a`` and ``o1b`` read 1 uV over
``vdd``: the second stage's sources floated up through subthreshold current and pushed current
into them through the gates.

Power-down now drives these nodes to a rail: a PMOS switch holds ``present_raw`` at ``vdd``
(``los_raw`` is high in power-down either way), an NMOS switch holds the multiplier's gate
``qa`` at 0, so every tail is fully off, and two PMOS switches hold the second stage's sources at
``vdd``, each adding under 1 fF. With these the largest excess was 0.6 uV, and it changed sign
from one time point to the next in the body nodes of switches at ``vdd``: the trapezoidal rule
ringing at reltol 1e-6. The bench now runs at reltol 1e-7 with Gear's rule, and every lane node
stays within 0.02 uV of ``vdd`` at the four corners (``signoff sim signoff/alfrin.toml
powerdown_light`` at each corner). The levels at tt moved by under 5 % (A 3.37 uApp, D 5.59 uApp,
``signoff sim signoff/alfrin.toml los_levels --corner tt --samples 0``), and the wake-up run at
ss_cold still reads no errors with ``los_raw`` low. Where leakage peaks, at ff, 100 C,
1.89 V, the row reads 0 mV with every node within 0.011 uV of ``vdd`` (``signoff sim
signoff/alfrin.toml powerdown_light --corner ff_cold --at temp=100 --at vdd=1.89``), and the
wake-up run at ff, 100 C, 1.71 V reads no errors with ``los_raw`` at 0.13 mV (``signoff sim
signoff/alfrin.toml wake_up --corner ff_cold --at temp=100 --at vdd=1.71``). ``los_powerdown`` was not run again, so the
leakage above is from the detector before these switches.

CI time
-------

That CI run took 2285 s, over the 30 minutes that CI is held to. The run order of the
clean-clone run of 357aab8, whose times are given here, showed why: ``signoff`` started the benches in the order of the first rows that read them, so the single
chain run, about 17 minutes of CPU a corner, began only after the level bench's 96 places,
and ran with half the cores idle. Three changes:

- The LOS event rows now come first among the project's rows, so the chain run starts early.
- The mismatch samples at the two crossings run new benches, ``los_deassert`` and
  ``los_assert``, the same search for the one level that their rows read: 8 block runs and the
  lane's own run a sample in place of 18. At tt, 100 C, 1.71 V, its 30 samples took 828 s of
  CPU (``signoff sim signoff/alfrin.toml los_deassert --corner tt``, which keeps the row's
  temperature and supply).
- ``two_lane_data`` runs with a largest step of 25 ps in place of 10 ps: at tt its figures
  agree to 0.1 mV (supply droop and rise) or closer, in 127 s of CPU in place of 586 s
  (``signoff sim signoff/alfrin.toml two_lane_data --corner tt`` against the same bench in
  the clean-clone run of 357aab8).

LOS levels: reads taken before the detector had decided
-------------------------------------------------------

The level bench stepped the light at 0.8 us and read ``los_raw`` over 2.18 to 2.20 us, 1.4 us
after the step. From 20 uApp the signal rectifier droops on its tail current and the filters
follow, so the rectified difference nears the threshold slowly, and next to the level the
comparator and the hysteresis loop take longer still to regenerate. In block runs outside the
bench at tt (the level bench's deck as it was, held 10 us, with the tap's levels and gain from
``los_tap``), ``los_raw`` rose 1.40, 1.69, 2.07 and 2.41 us after steps to 3.40, 3.60, 3.75
and 3.80 uApp, and 6.5 us after a step to 3.81 uApp. The bisection took each late rise for
signal kept, so A read low and the hysteresis high. D read high as well, by less: from dark,
5.45 uApp fell 1.9 us after its step.

A row came first. Every run read ``los_raw`` again at 7 us and counted the runs whose level
had changed since the read (``unsettled_runs``), with a row at each place where the level
rows run. At tt it read 5 of 17 runs (``signoff sim signoff/alfrin.toml los_levels --corner tt
--samples 0`` at commit 24b3276).

Holding longer alone did not settle every run, because the simulator crept. With a 2 ns
largest step at the default reltol, the rectified difference 5.40 uApp from dark moved from
-0.50 mV 2.7 us after the step to -0.25 mV at 9.6 us, and ``los_raw`` dipped to 0.54 V for
about 30 ns 9.9 us after the step. At reltol 1e-4 with a 1 ns step it stays at -1.84 mV within
0.01 mV from 3 us on. The value converges near -2.4 mV, at a 400 ps step with reltol 1e-4 or
1e-5 and at a 2 ns step with reltol 1e-6, each of which costs about a third more. The 0.5 mV
left moves a level by about 0.6 %.

The bench now holds each run until ``los_raw`` has settled. It is read 3 us after the step and
again at 4.5 us, and a run whose two reads differ is repeated with both times doubled, up to
12 and 18 us. A run still moving at the last pair is counted, and its level at the end is
used. ``signoff sim signoff/alfrin.toml los_levels los_assert los_deassert`` at commit 09d9d50
ran every place and sample of the level rows: 15 of its 1092 runs needed the second pair (14
assert and one deassert), none needed the third, and every ``los_level_settled`` row reads 0.
At tt A moved from 3.37 to 3.90 uApp, D from 5.59 to 5.51 uApp and the hysteresis from 4.38 to
3.00 dB, and under mismatch at tt the hysteresis reads 2.54 dB, mean less 3 sigma. Every level
row is still met.

The runs are 5.3 us long instead of 2.2 us and cost more a microsecond. At tt the level
bench's three places took 503 s of CPU against 171 s before (``signoff sim signoff/alfrin.toml
los_levels --corner tt --samples 0`` at 09d9d50 and at 9b45e23), and the three level benches
at every place took 234 minutes of CPU, 30 minutes on 8 cores with nothing else running.
``.ci/run`` on a clean clone of 02f0dc4 then took 3060 s, against 1596 s for that of cf91020
and the 30 minutes that CI aims at, and gave the same level figures. ``signoff/pending`` lists
the CI time.
