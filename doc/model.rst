Critical-charge model
=====================

The model predicts the critical charge of the bitcell from a few quantities
measured on the extracted cell at the same corner. It is a lumped circuit of
the four storage nodes q, nq, qc and nqc, whose node equations are integrated
with scipy through the bench's 0.1 ns strike and 50 ns of settling. The flip
is decided exactly as in the qcrit bench (``jacora.flip``), and the model
bisects its own critical charge for both strike polarities, with the gates
conducting and held open. ``jacora/model.py`` holds the equations and the
bench, and ``jacora/ser.py`` the upset rate and the bit-fail statistics.

Node equations
--------------

In a quasi-static device model every terminal current is a static function of
the terminal voltages plus the rate of change of the terminal charges. During
a strike only the four storage nodes move far. The lines are held by their
drivers and the rails are fixed, so Kirchhoff's current law at the four nodes
gives, with :math:`V = (V_q, V_{nq}, V_{qc}, V_{nqc})`,

.. math::

   C \frac{dV}{dt} =
   \begin{pmatrix}
   I_L(V_q, V_{nq}) - I_G(V_q, V_{qc}) + I_S(t) \\
   I_L'(V_{nq}, V_q) - I_G'(V_{nq}, V_{nqc}) \\
   I_G(V_q, V_{qc}) \\
   I_G'(V_{nq}, V_{nqc})
   \end{pmatrix}

for a strike on q. A strike on nq puts :math:`I_S` in the second row and
starts from the mirrored state.

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
     - Block simulation
   * - :math:`C`
     - Maxwell capacitance matrix of the four nodes. :math:`C_q` is its first
       diagonal entry, :math:`C_M = -C_{qc,nqc}` the capacitor with its
       parasitics
     - small-signal run at 1 MHz with all four nodes held by sources at the
       stored state, one node excited at a time. Each source's imaginary
       current over :math:`\omega` is one column
   * - :math:`I_L, I_L'`
     - current that PU1 and PD1 (PU2 and PD2) deliver into q (nq), over both
       storage node voltages
     - nested DC sweep of q and nq with the plates floating, so that the gates
       carry no current at DC
   * - :math:`I_G, I_G'`
     - current through TN1 and TP1 (TN2 and TP2) into the plate, over the node
       and plate voltages
     - nested DC sweep of q and qc (nq and nqc), once with the gates
       conducting and once held open
   * - :math:`I_S`
     - the bench's trapezoid, 10 ps edges and 90 ps top, starting at 1 ns
     -
   * - :math:`V_M`
     - trip point, where :math:`I_L'(V, V) = 0`
     - from :math:`I_L'`
   * - :math:`G_{TG}`
     - gate conductance :math:`\partial I_G / \partial V_q` with both
       terminals at one voltage
     - from :math:`I_G`
   * - :math:`I_D`
     - latch drive current :math:`-I_L(V_M, V_{DD})`, the pull-down against a
       strike with the far node still high
     - from :math:`I_L`

The sweeps run from 0.6 V below ground to 1.2 V above VDD in 25 mV steps,
which covers the 2.2 V that the junctions of q clamp to at the bench's largest
charge. The currents are bicubic splines of the sweeps, continued straight past
their edges. Keeping :math:`C` constant is the one simplification. It is small
because the node's own capacitance stores only :math:`C_q V_M`, about 2.7 fC of
the 27 fC critical charge at tt. The gates and the far node's pull-up and
capacitance come in through :math:`I_G'`, :math:`I_L'` and the last two rows, so
the gate conductance is a function of node voltage, as the architecture
requires. A model with one gate resistance a corner cannot follow it, because
at ss :math:`G_{TG}` is 190 times larger at the rail than at the trip point.

Agreement with the transistors
------------------------------

The ``model`` bench of ``signoff/jacora.toml`` runs the block simulations, builds
the model and bisects it, then runs the transistor bisection of the qcrit
bench (``jacora.qcrit``) on the same extracted cell again. Both use 10 halvings
of 4 to 160 fC for the hardened cell and of 2 to 80 fC for the open cell, so
each final bracket is 0.152 fC (0.076 fC) wide.

``qcrit_error_pct`` compares, for the hardened cell, the midpoint of the
model's final bracket with the midpoint of the transistors' final bracket, as
:math:`100 |Q_{model} - Q_{transistors}| / Q_{transistors}`, for the strike on
q of a stored zero and for the strike on nq of a stored one, and prints the
larger of the two. The specification allows 10 % at every corner.
``qcrit_ratio_q`` and ``qcrit_ratio_nq`` are the model's own ratios, the
largest hardened charge that held over the smallest open charge that flipped,
and the project holds them to 1.3 (rows ``model_ratio_q`` and
``model_ratio_nq``).

Every figure below is from the extracted cell, by ``signoff sim
signoff/jacora.toml model --corner X --out build/sim/model_X``. The CI run of
this landing printed the same charges, errors and ratios at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, q (fC)
     - Transistors, q (fC)
     - Model, nq (fC)
     - Transistors, nq (fC)
     - Error (%)
     - Open, model / transistors, q (fC)
     - Model ratio, q / nq
   * - tt
     - 27.385
     - 27.537
     - 27.537
     - 27.689
     - 0.55
     - 14.759 / 14.835
     - 1.8455 / 1.8558
   * - ss
     - 21.900
     - 21.900
     - 21.900
     - 22.053
     - 0.69
     - 11.712 / 11.788
     - 1.8573 / 1.8573
   * - ff
     - 33.631
     - 33.631
     - 33.631
     - 33.783
     - 0.45
     - 16.739 / 16.739
     - 2.0000 / 2.0091
   * - sf
     - 25.404
     - 25.557
     - 25.404
     - 25.404
     - 0.60
     - 11.026 / 11.026
     - 2.2891 / 2.3050
   * - fs
     - 33.022
     - 33.174
     - 33.174
     - 33.326
     - 0.46
     - 19.253 / 19.405
     - 1.7078 / 1.7157

The model agrees within one bisection step at every corner, so the errors are
set by the bracket width rather than by the model. It is never above the
transistors. A likely cause is the constant capacitance, since the gate
capacitance of PD2, PU2 and RD1 grows as q rises past threshold.

Extracted parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - :math:`C_q` (fF)
     - :math:`C_M` (fF)
     - :math:`C_{qc}` (fF)
     - :math:`V_M` (mV)
     - :math:`G_{TG}(V_M)` (uS)
     - :math:`G_{TG}(0)` (uS)
     - :math:`C_M / G_{TG}(V_M)` (ps)
     - :math:`I_D` (uA)
   * - tt
     - 4.765
     - 14.40
     - 16.63
     - 573.3
     - 41.30
     - 412.1
     - 349
     - 98.3
   * - ss
     - 4.760
     - 15.74
     - 17.98
     - 517.9
     - 1.70
     - 321.6
     - 9260
     - 55.2
   * - ff
     - 4.903
     - 13.05
     - 15.28
     - 608.2
     - 137.98
     - 406.6
     - 95
     - 133.6
   * - sf
     - 4.788
     - 15.75
     - 17.99
     - 552.4
     - 30.72
     - 284.1
     - 513
     - 60.8
   * - fs
     - 4.757
     - 13.05
     - 15.27
     - 598.7
     - 77.70
     - 538.8
     - 168
     - 146.1

:math:`C_{qc}` is the plate's diagonal entry, :math:`C_M` plus the plate's
capacitance to everything else. The two halves agree to 0.04 fF in
:math:`C_q` and to the printed digits in :math:`V_M`, :math:`G_{TG}` and
:math:`I_D` (``*_nq`` figures of the bench).

Note that the architecture's budget of 50 ps for :math:`R_{TG} C_M` at the trip
point is missed at every corner, by 185 times at ss. The ratio still holds,
and the model, which carries the whole :math:`G_{TG}(V)`, follows the
transistors there within 0.7 %. This suggests that at ss the capacitor is
charged mostly while the struck node is still near the rail, where the gate
conducts well.

Bit-fail probability from the hold SNM spread
---------------------------------------------

At ss and ff the bench also takes both butterfly curves of the extracted cell at
1.08 V and the corner's temperature, once nominal and once with the threshold
of each device moved by +10 mV and -10 mV (``alter`` of ``delvto`` on the kit's
inner PSP instance, in both cells of the butterfly). Each lobe of the butterfly
gets its own central-difference sensitivity :math:`S_{i}` to each device's
threshold. The kit gives the threshold sigma as
:math:`A_{VT} / \sqrt{W L}`, with :math:`A_{VT}` = 3.9 mV um for the NMOS and
2.2 mV um for the PMOS (``sg13g2_lv_nmos_delvto_mm`` and
``sg13g2_lv_pmos_delvto_mm``), so 19.75 mV for PD, 15.75 mV for PU and
17.10 mV for AX. Each lobe's sigma is
:math:`\sqrt{\sum_i (S_i \sigma_{VT,i})^2}`. The hold SNM is the smaller lobe, and
its mean and sigma come from Clark's moments of the minimum of two correlated
normal variables.

The signoff runs of 100 mismatch samples on the schematic cell (rows
``hold_snm_mc_slow_*`` and ``hold_snm_mc_fast_*``) vary the threshold, the
mobility, the width and the length of every device. The model varies the
threshold alone.

.. list-table::
   :header-rows: 1

   * - Corner, 1.08 V
     - Nominal (mV)
     - Lobe sigma (mV)
     - Model mean / sigma (mV)
     - 100 samples, mean / sigma (mV)
     - log10 P, one cell
     - log10 P, 256 bits
   * - ss, -40 C
     - 487.2
     - 10.14
     - 479.9 / 7.10
     - 479.7 / 6.73
     - -503.5
     - -501.1
   * - ff, 105 C
     - 397.3
     - 10.34
     - 389.6 / 6.98
     - 389.1 / 6.91
     - -322.3
     - -319.9

Only the latch devices move the SNM. At ss, dSNM/dVt is -0.109 and +0.415 for
PD1 (one lobe and the other), +0.175 and -0.307 for PU1, and below 0.0001 for
the access devices and the gates. The model's sigma is 5 % above the samples'
at ss and 1 % above at ff. The sigma of 100 samples carries about 7 % of
sampling error, so both agree. The bit-fail probability is the chance that
either lobe closes (SNM below zero). It lies 38 to 48 lobe sigmas out, far beyond
where a normal tail can be trusted, so it says only that mismatch alone cannot
make a cell lose its data in hold.

Upset rate relative to the open-gate cell
-----------------------------------------

With the upset rate proportional to :math:`\exp(-Q_{crit}/Q_s)`, the hardened
cell's rate over the open-gate cell's is
:math:`\exp(-(Q_{hardened} - Q_{open}) / Q_s)`. We take the model's charges of
the polarity with the lower hardened charge at each corner, and on a tie the
one with the larger open charge. The table and
``doc/ser_vs_qs.png`` come from ``python -m jacora.ser``, which reads the
model bench's run logs. ``make figures`` draws it from the logs of a signoff
run, and the CI run of this landing gave the same charges and the same table
as the five runs above.

.. list-table::
   :header-rows: 1

   * - Qs (fC)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 1
     - 3.3e-6
     - 3.8e-5
     - 4.6e-8
     - 5.7e-7
     - 1.1e-6
   * - 2
     - 1.8e-3
     - 6.1e-3
     - 2.2e-4
     - 7.6e-4
     - 1.0e-3
   * - 5
     - 0.080
     - 0.130
     - 0.034
     - 0.056
     - 0.064
   * - 10
     - 0.283
     - 0.361
     - 0.185
     - 0.237
     - 0.252
   * - 20
     - 0.532
     - 0.601
     - 0.430
     - 0.487
     - 0.502

ss gains least, because its difference of hardened and open charge is the
smallest (10.2 fC).

.. image:: ser_vs_qs.png

Fault
-----

The ``tg_gate_cd_model`` fault applies the gate-polarity slip of the layout
(TN1's gate contacted to CD) and reruns the model bench. At tt, in a copy with
the patch applied, the gate conductance at the trip point falls from 41.30 to
9.52 uS and at the rail from 412 uS to 0.0001 uS, the model's ratio for the q
strike falls to 1.0635 and ``model_ratio_q`` fails. The model still agrees
with the transistors within 1.18 % there (18.244 against 18.396 fC). The other
corners of the fault were not run outside CI. In the CI run of this landing
the fault fails ``model_ratio_q`` at four of the five corners (0.9765 at fs,
1.7415 at sf), as ``tg_gate_cd`` fails ``qcrit_ratio``, because at sf the
fast PMOS alone carries q to the capacitor.

Run time
--------

One corner takes 61 to 90 s on one thread (tt 88 s): 16 to 19 s of block
simulations, about 4 s for the four model bisections and 40 to 65 s for the
four transistor bisections, with the SNM runs at ss and ff.
