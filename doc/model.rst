Behavioural model
=================

The model is the receiver written as its equations: a linear forward path, a tanh limit at the
buffer output and the DOC loop closed around both. It lives in ``alfrin/model.py``. The
``model`` command bench (``alfrin/model_bench.py``) runs its block benches at one corner, builds
the model from their results, runs the transistor chain's ``ac`` bench beside it and prints both.

Equations
---------

- The forward path H(s) is the TIA pair's transimpedance times cell 1, cell 2, cell 3 and the
  buffer. Each of the five is a two-pole section r0 / (1 + a1 s + a2 s^2), fitted in relative
  error from 1 to 800 MHz.
- The DOC loop gain is T(s) = T0 / ((1 + s/w_p)(1 + s/w_2)) times the poles of cells 2 and 3
  and the buffer, which lie between the correction current and the sense nodes.
  T0 = Y_doc Z_corr, where Y_doc is the DOC loop's transadmittance from the sense difference
  to the correction current and Z_corr the transimpedance from that current, at cell 1's
  output, to the sense difference.
- w_p = 1 / (R_int C_MA (1 + A_d)) is the DAMC pole. The second pole w_2 stands for the spread
  capacitance of R_int and the DAMC's output pole, and is placed to give the phase lag that the
  DOC loop shows beyond w_p at 50 kHz (about 5 degrees, w_2 near 500 kHz).
- The closed loop is Z(s) = H(s) / (1 + T(s)). Its f_L is the first rising point 3 dB under
  Z(10 MHz), which is how the ``ac`` bench finds the chain's.
- The limit is y = V_L tanh(x / V_L), where x is the linear output and V_L the buffer's
  differential peak when it is overdriven.
- Noise is a density referred to the photocurrent, i_n(f). The output density is
  i_n(f) |Z(f)|, and ``irn_na`` integrates it from 10 kHz to 400 MHz over |Z(10 MHz)|, as the
  ``noise`` bench does.

Parameters
----------

Every parameter comes from a bench run at the same corner through signoff's header and
netlist, so the DOC loop is the extracted one.

=====================================  ================  ===================================
Parameter                              Bench             Figure or table
=====================================  ================  ===================================
Five forward sections                  ``front_end``     ``front_stages.txt``
Z_corr                                 ``front_end``     ``zcorr_kohm``
Correction current per uA of light     ``front_end``     ``icorr_op_ua`` over 10 uA
Noise density i_n(f)                   ``front_end``     ``front_noise.txt``
Y_doc at the operating point           ``doc_held``      ``ydoc_ms``
w_p                                    ``doc_held``      ``fp_hz``
w_2                                    ``doc_held``      ``ydoc_deg_50khz``
Static curve and correction range      ``doc_held``      ``doc_static.txt``
V_L                                    ``limiter_chain`` ``swing_large_mv``
=====================================  ================  ===================================

``front_end`` is the receiver with its DOC loop opened at the sense inputs. A servo feeds the
DOC loop the output difference fifty times over at DC and holds it in every AC and noise
analysis, so the loop settles on the same correction current as in the receiver while each
stage keeps its real load and the correction pair its real currents. ``doc_held`` drives the
DOC loop's sense inputs at the buffer's output level and holds its outputs at cell 1's level,
both taken from ``front_end``, and is biased by the bias block as the receiver is. It finds
the sense difference at which the loop delivers the correction current that ``front_end``
needed, and measures Y_doc and the poles there.

``doc_block`` and ``limiter_chain`` do not serve for the loop. ``doc_block`` loads the
correction outputs with 2 kOhm stand-ins, which take about a quarter of the current from the
pair's output resistance, and both benches bias their tails about 4 % above the bias block.
With them T0 read 228 against 238 on the chain at tt, and the first pole 191 Hz against 198 Hz
(``signoff sim signoff/alfrin.toml model --corner tt`` with a model cut that took them).

Long records
------------

Each record is 32,767 bits of PRBS15 at 400 Mb/s, levels 0 and 20 uA with 100 ps edges,
32 samples a bit. The forward path is applied once to the periodic pattern by FFT. The DOC loop
then runs bit by bit: it senses the mean of the limited output over the bit, filters it with
w_p and w_2, and feeds the correction current back through Z_corr. The loop starts settled on
the average light, and the third PRBS period is measured.

With data the limit passes only about a tenth of a linear offset to the sense nodes, so the
loop settles about ten times slower than its small-signal cutoff suggests. The first two
periods (164 us) are left for it.

A second record follows the ``eye_after_data`` bench, so that its figures can be set beside the
transistor chain's. It runs 473 periods of PRBS7 from the loop settled on DC light and measures
the next one.

========================  ===========================================================================
Figure                    Meaning
========================  ===========================================================================
``wander_mv``             peak to peak of the loop's correction at the linear output before the limit
``residual_mv``           mean of the limited output, the standing DOC error at the sense nodes
``residual_dc_mv``        the same with DC light alone
``dcd_ps``                mean falling crossing less mean rising one; a one lasts a bit period plus this
``dcd_ps_per_mv``         change of ``dcd_ps`` per millivolt of standing error added by a DAMC offset
``prbs7_mean_mv``         mean of the limited output over the measured period of the PRBS7 record
``prbs7_dcd_ps``          ``dcd_ps`` over the same period
``sigma_mv``              rms noise at the linear output from 10 kHz to 10 GHz
``q_factor``              Q-factor estimate from the inner levels before the limit, threshold at zero
``q_ber_log10``           log10 of 0.5 erfc(Q / sqrt 2), the Q-factor estimate's bit error rate
``sens_uapp``             peak-to-peak light at 10 uA average where the Q-factor estimate reaches 7.03
``iavg_max_ua``           average light whose correction current the DOC loop's range still covers
========================  ===========================================================================

Duty-cycle distortion against the long run
------------------------------------------

The model used to set its PRBS15 distortion beside the transistor chain's after 150 us of
PRBS7 (the Eye after a long data record table). It read 19.7 ps against 4.3 ps at tt and
27.5 ps against 0.6 ps at ss_cold, while its standing DOC error agreed within 5 %. The model
figures are from ``signoff sim signoff/alfrin.toml model --corner tt`` and ``--corner
ss_cold`` before the PRBS7 record was added.

The difference lies in the equation that turns the standing error into timing. The DOC loop
holds the mean of the limited output at the standing error e that its correction current
needs. A pattern of N bits with n1 ones, n0 zeros and R runs of ones, limited to +-V_L, with
every one lengthened by d, has the mean

    mean = V_L (n1 - n0 + 2 R d / T) / N

so a hard limit needs d = T (N e / V_L - (n1 - n0)) / (2 R).

- PRBS15 has N = 32767, one extra one and R = 8192, which gives d = 2 T e / V_L, about 38 ps
  at tt. The tanh's sloped tops carry about half of e, and the model read 19.7 ps.
- PRBS7 has N = 127 and R = 32. Its extra one puts V_L / 127 on the mean, 5.4 mV at tt against
  an e of 5.4 mV, so d = T (127 e / V_L - 1) / 64 is a few picoseconds and may have either sign.

The PRBS15 figure was right for its own pattern, but it was compared with a run of another.
The model now runs the long run's pattern as well and prints ``prbs7_mean_mv`` and
``prbs7_dcd_ps``, which the Eye after a long data record table sets beside the transistors'.
On that record the model reads 0.65 ps at tt and -1.85 ps at ss_cold (``signoff sim
signoff/alfrin.toml model``, the same two corners), and its output mean 5.38 and 5.72 mV. The
PRBS15 figures stay the model's estimate for balanced data.

The edge rate at the zero crossing and the limited level were checked on the short ``eye``
run, whose loop stays where DC light left it (``signoff sim signoff/alfrin.toml eye --corner
tt`` and ``--corner ss_cold``, ``wave.txt``, bits 8 to 127). The model side is the same
pattern with its correction held at the DC operating point.

=================================  =========  =========  ==============  ==============
Figure                             Chain, tt  Model, tt  Chain, ss_cold  Model, ss_cold
=================================  =========  =========  ==============  ==============
Slope at the zero crossing (V/ns)  3.2        4.1        4.9             9.0
Level at the eye centre (mV)       604        663        663             773
Distortion, loop held (ps)         -0.7       2.6        -6.7            1.2
=================================  =========  =========  ==============  ==============

Both differ, and neither made the gap:

- The tanh follows the whole linear gain, so its edge at zero is the linear one, which grows
  with the transimpedance. In the chain every cell limits its own edge.
- V_L is the peak-to-peak of ``limiter_chain``'s output, overshoot included, with that
  bench's lighter load and tails about 4 % stronger than the bias block's. It sits 10 % above
  the chain's level at tt and 17 % at ss_cold.
- With V_L set by hand to give the chain's levels (0.62 and 0.66 V), the PRBS7 record reads
  2.9 ps at tt and 2.2 ps at ss_cold, within 2 ps of the figures above.

Both still weigh on the PRBS15 figures, where the crossings carry the whole standing error.

Results
-------

The model's figures at every corner, beside the chain's, are in the datasheet's model table,
from the same whole sign-off run as its other results.
