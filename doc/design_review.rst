.. ===========================================================================
.. design_review.rst   Review findings of the plan and how they are covered
.. ===========================================================================

Design review of Segnest
========================

1. Scope
--------

The table below holds the findings of the first review of the plan (R1 to R8)
and the cases of the second review (C1 to C3), with the fix taken in this
project and the test or run that covers each. A test that does not exist yet
is named as pending, with its row in ``signoff/pending``. The figures quoted
come from ``python -m segnest.compensation`` (``reports/amp3/compensation.md``)
and from ``signoff run signoff/amp3.toml`` on the extracted netlist.

2. Findings of the first review
-------------------------------

The findings are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 30 29

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - critical
     - CC from a high-impedance V3 straight to V1 leaves the inner loop as two
       integrators, so it rings near 150 MHz or grows, while AC to the UGF
       still shows a large PM. V3 has no DC path and drifts over corners.
     - M10 drives V3 through an NMOS mirror (M11, M12), and a damping branch
       of RD (rppd, about 3 kohm) in series with CD (cap_cmim, 1.2 pF) ties V3
       to ground. This branch is a departure from the paper. V3 also has a DC
       path to pb, a second departure (Section 5). Its level is given at
       every corner and crossing in Section 5 of the damping study report.
     - ``make study`` (in CI): the least damped pair of the linear model is
       at zeta 0.64 or more at tt, ss_cold and ff_hot, and the variant without
       the branch shows a right-half-plane pair and rings at 717 mV. The ring
       bench in sign-off at every corner, held by two goals at 1 mV. The loop
       bench's decay check (C1). ``spec:gm`` at every corner.
       ``tests/test_equations.py``: the derived H(s) of the proposed scheme
       against ngspice AC of the same small-signal netlist up to 10 GHz, and
       the rebuild without the branch at a damping ratio under 0.5. The
       screen per candidate is pending (``segnest:optimiser:loop``).
   * - R2
     - critical
     - The start rule written as gm10 = n·gm8 puts the zero 25 times above the
       output pole, with a low UGF and PM and an auxiliary branch over the
       current budget.
     - n = gm8/gm10 = 5. M10 is M8's device (PMOS, source on VDD, L 0.4 um,
       4 um fingers) with a fifth of the fingers. CC and CD are sized for CL = 10 pF so
       that R3·(CC + CD) equals RO·CL at tt, with R3 taken with the DC path
       of V3, and the zero sits on the output pole (Sections 5 and 8 of the
       damping study).
     - ``tests/test_hand_check.py`` holds the loop bench's UGF to
       gm1·gm8/(2π·gm10·CL)·(1 + CD/CC) from the operating point.
       ``tests/test_equations.py`` holds the model's UGF under cancellation
       to gm1·gm8/(2π·gm10·CL) and, with Table 1, to 12.31 MHz within 10 %.
   * - R3
     - major
     - With an inner resonance, |T| crosses 0 dB three times, and the first
       crossing reads a good PM for an unstable loop. A loop that never
       reaches -180 deg fails the GM row on a fallback near 0 dB.
     - PM is the least margin over every 0 dB crossing, GM the least over
       every -180 deg crossing, and without one GM is read at the most
       negative phase above the UGF with a note line.
     - ``tests/test_loop_post.py``: three crossings and two -180 deg crossings,
       each in both orders of the least margin, a loop that never reaches
       -180 deg, a loop that never falls below 0 dB, and missing or garbled
       data.
   * - R4
     - major
     - ``alter`` of a width leaves the kit's junction capacitances stale.
     - Sizes are ``.param`` values set by ``alterparam`` and ``reset``.
     - ``tests/test_batch.py``: a candidate set by ``alterparam`` and
       ``reset`` equals a fresh parse of the same sizes, junction
       capacitances included, and the libraries are read once per process,
       counted from ngspice's log.
   * - R5
     - major
     - A 500 mV step at the follower's input drives the input pair out of its
       common-mode range.
     - The 500 mV step is taken on a gain -1 stage with the inputs at 0.6 V,
       whose feedback is capacitive (Section 6, T1).
     - ``benches/step.sp`` in sign-off at every corner on the extracted
       netlist prints the least tail voltage of that stage's pair
       (``tail_min``, 0.235 V or more at commit 9566bd9),
       ``tests/test_step_post.py`` and ``tests/test_step_hand.py``.
   * - R6
     - major
     - M10 of the opposite type to M8 gives the same A0, UGF and PM but about
       30 dB less PSRR at 10 kHz.
     - M8 and M10 are both PMOS with their sources on VDD.
     - The psrr bench in sign-off at every corner: 58.6 dB or more at 10 kHz
       after extraction. ``tests/test_equations.py``: the model with an NMOS M10
       feeding a PMOS mirror predicts under 50 dB at 10 kHz.
   * - R7
     - major
     - Cutting M10's width alone moves gm10 only to 0.65, and a true quarter
       leaves a well-sized amplifier stable.
     - The fault cuts M10's fingers and branch current by four and is caught
       against the committed prediction.
     - Pending (``segnest:faults:gm10_quarter``).
   * - R8
     - major
     - The CI budget had no line for the LDO or the optimiser.
     - The LDO's switching bench runs at three corners in CI, the optimiser at
       40 trials, and CI prints each stage's time.
     - ``.ci/run`` and ``make test`` print each stage's wall time. The LDO and
       the optimiser are pending (``segnest:ldo:*``,
       ``segnest:optimiser:loop``).

3. Cases of the second review
-----------------------------

The cases below were first checked with the shortest run that shows them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - case
     - finding and fix
     - test or run
   * - C1
     - An inner pair in the right half plane can pass every binding row, since
       the AC figures read PM 87 deg and a fallback GM of 14 dB.
     - Held. Variant 1 of the damping study (no damping branch) gives a
       closed-loop pair at 289 MHz with damping -0.11, yet the loop figures
       of its linear model read PM 85 deg and a fallback GM of 81 dB, and its
       transistor netlist rings at 717 mV. The loop bench now runs a 3 mV
       step at INP with steps of at most 0.2 ns before the AC analysis, and
       its post script prints no figure unless the ringing at OUT has decayed
       to a tenth. Sign-off runs it at every corner on the extracted netlist.
     - ``tests/test_loop_post.py`` (the review's loop, synthesised, is
       stopped by the decay rule), ``tests/test_undamped.py`` (on amp3
       without its damping branch the loop bench prints no figure and the
       ring bench exceeds its goal), the ring bench goals and ``make study``.
   * - C2
     - The LDO's pass device adds a fourth gain stage that the amplifier's own
       checks leave out, and the regulator can oscillate while the amplifier
       is called stable.
     - Not built yet. Rule for the LDO: its whole loop, pass device, divider
       and load included, is modelled and compensated as a topology of its
       own, and the Routh–Hurwitz verdict, closed-loop ``.pz`` and the loop
       margins are applied to that loop at the least and the greatest load.
     - Pending (``segnest:ldo:*``).
   * - C3
     - The crossings run only each block's shortest bench, which measures no
       binding row, so a miss of PM or GM at a crossing would ship.
     - Fixed. Rule for the crossings: at every crossing the loop and
       psrr benches run on the extracted netlist. The crossings are ss with
       res and cap at bcs, ff with res and cap at wcs, sf and fs, each at
       -40 and 125 °C, and ff at 125 °C with VDD at 1.14 V. A first look at schematic
       level (Section 6 of the damping study, the linear model of the
       operating point at ss with bcs passives, ff with wcs, sf and fs, each
       at -40 and 125 °C) gave PM 72 deg or more, GM 19.1 dB or more and
       damping 0.63 or more. It is not the rule's run.
     - ``python -m segnest.crossings`` (outside CI, on the extracted netlist
       of ``signoff run``) writes ``reports/amp3/crossings.md``. It now runs
       the step and margins benches too and judges the goals of the sign-off
       configuration beside the rows. On the extracted netlist of commit
       9566bd9 every row and goal is met at the nine crossings, with least
       margins PM 65.2 deg (fs cold), GM 15.0 dB (ss with bcs, hot), ts500
       251.4 ns (ss with bcs, hot) and M9 200.5 mV above VDSAT (sf hot).

4. Repairs after the review of main
-----------------------------------

A review of main at commit 2f43bc4 made one-line edits to copies of the
project's own checks and found 16 that no test caught. Each was made again on
a copy, and the test below fails on that copy and passes on the product. The
repairs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - item
     - repair
     - test
   * - P10
     - Fallback GM is read only above the UGF.
     - ``tests/test_loop_post.py::test_fallback_least_phase_above_ugf``
   * - P12
     - Decay reference is the middle of the late window.
     - ``tests/test_loop_post.py::test_decay_reference_mid_band``
   * - P14
     - Decay window starts at the first INP edge.
     - ``tests/test_loop_post.py::test_decay_window_from_first_edge``
   * - P15
     - Late window is the last quarter after the step.
     - ``tests/test_loop_post.py::test_late_window_is_last_quarter``
   * - crossing limits
     - 0 dB crossings 0.01 dB either side of the sweep's ends, least phase
       0.1 deg either side of -180 deg, decay ratio either side of its limit.
     - ``tests/test_loop_post.py`` (limit cases), ``test_decay_limit``
   * - R04
     - The netlist reaches its target only through the partial file.
     - ``tests/test_render.py::test_failed_rename_keeps_old_netlist``,
       ``test_full_disk_keeps_old_netlist``
   * - R05, R06, R07, R09
     - Unknown top-level key, cell or topology name with a space or a dot,
       device name with a space or a dot, empty device table.
     - ``tests/test_render.py::test_refused`` (cases ``top_key``,
       ``cell_space``, ``cell_dot``, ``topology_space``, ``topology_dot``,
       ``device_space``, ``device_dot``, ``device_empty``)
   * - L03
     - The eigenvalue method closes the loop.
     - ``tests/test_linear.py::test_eigenvalue_pole_of_each_loop``,
       ``tests/test_compensation.py::test_pz_and_eigenvalues_agree_on_the_drawn_circuit``
   * - L04
     - ``.pz`` poles are returned in Hz.
     - ``tests/test_linear.py::test_pz_pole_of_each_loop_in_hz``
   * - L05
     - An ``Error`` line fails a run that exits 0.
     - ``tests/test_linear.py::test_error_line_of_a_clean_exit_fails``,
       ``tests/test_runner.py::test_error_line_with_exit_zero_fails``
   * - L07
     - Inner pairs are judged below 1 GHz. The limit has no default, so every
       caller passes it.
     - ``tests/test_linear.py::test_pair_at_or_past_the_limit_is_left_out``,
       ``tests/test_compensation.py`` (pairs at and past the limit)
   * - C02 to C05
     - The study's verdict is the pure function ``compensation.verdict``, and
       a pair that either method drops is a disagreement.
     - ``tests/test_compensation.py`` (damping, stability, agreement and
       ringing each just past its limit, a dropped pair)
   * - stretch rows
     - Missed or unmeasured stretch rows stand as ``segnest:stretch:NAME``
       with the best figure and its run. The met rows psrr_1meg and area are
       quoted with their run in ``reports/amp3/signoff.md``.
     - ``signoff lock`` (pending list against the locked one)
   * - templates row
     - All four templates are written, so ``segnest:netlist:templates`` is
       dropped.
     - ``tests/test_templates.py``
   * - figures and runs
     - The damping study report prints V3, CC, CD, RD and the supply current
       at every corner it runs, and this table quotes it.
     - ``make study``
   * - study in CI
     - ``make study`` compares a fresh report with the committed one and
       fails on a difference, which it shows.
     - ``make study`` in ``make test``
   * - ring limits
     - The study reads the ring limits from ``signoff/amp3.toml``.
     - ``tests/test_compensation.py::test_ring_limits_are_read_by_row_name``
       and the garbled cases
   * - limits by count
     - No test has a time-out, and every ngspice run has one thread through
       the runner's ``.spiceinit``.
     - ``tests/test_runner.py::test_figures_are_read``
   * - linear model range
     - The linear model is held to the transistor circuit up to 1 GHz.
     - ``tests/test_linear.py`` (0.1 dB and 1 deg to 1 GHz at tt, ss_cold and
       ff_hot)
   * - crossings
     - ff at 125 °C with VDD at 1.14 V is among the crossings of C3.
     - ``tests/test_crossings.py``, ``reports/amp3/crossings.md``
   * - one runner
     - ngspice is started and its output parsed in ``segnest/spice/runner.py``.
       Pins, CL and IBIAS are defined in ``segnest/block.py`` and SPICE
       numbers are parsed in ``segnest/units.py`` only.
     - ``tests/test_runner.py`` (missing ngspice, ``Error`` line, unknown
       command, missing vector, a deck that prints nothing)

5. V3 level and settling
------------------------

The first sizing settled the 500 mV step in up to 488 ns after extraction
(ss_hot), against 297 ns in the paper's Table 3. The cause was the doublet of
the zero 1/(R3·(CC + CD)) against the output pole 1/(RO·CL), and CC and CD
were shrunk to put the zero on the pole at tt. A second simulation then found
that this rested on two things a user does not control. V3 had no DC path of
its own, so its level was set by M9 against M12 through R3 (71 kohm), moved by
about 0.39 V over the output range and had a sigma near 100 mV over mismatch,
with M9 out of saturation in some samples. And any resistance on OUT detuned
the doublet, so a gain -1 stage with two 100 kohm settled in 381.5 ns at
ss_hot. Both are mended in the circuit at commit 5a8f171, as follows.

- V3 has a DC path of six rppd segments in series (0.5 um by 95 um each,
  300 kohm in all) from V3 to pb. Its current also moves pb and so the gate of
  M9, which raises its conductance at V3 about threefold. R3 falls to
  41.3 kohm at tt (the linear model with V2 and INN held), and the sigma of V3
  to 47 mV over 200 samples at tt. This path is a departure from the paper.
- CC and CD are 43.19 um and 35.70 um square (4.7 pF together at tt), so the
  zero sits on the output pole again at tt. CD is kept the smaller share,
  because the lag of the damping branch above 1/(RD·CD) falls near the UGF as
  CD grows and costs PM.
- The rppd part of R3 does not follow RO over temperature, and the rppd and
  cmim corners move the zero the same way, so the zero now spreads from
  0.79 to 1.27 times the output pole over the seven corners (linear model,
  schematic). The input pair
  and its tail carry 15 uA instead of 10 uA, which raises the UGF from
  14.7 MHz to 19.4 MHz at tt. The doublet's share of a step is about
  (f_p - f_z)/(beta·UGF), so the wider loop absorbs both that spread and a
  resistance on OUT.
- M9 is 10.45 um wide instead of 11 um, which centres V3 between the limits of
  M9 and M12.

After extraction (``signoff run signoff/amp3.toml`` at commit 9566bd9, SIGNOFF
PASS) the worst figures are PM 65.4 deg (ss_cold), GM 15.3 dB (ff_hot), UGF
14.8 MHz (ss_hot), A0 84.5 dB (ss_hot), 217.6 uA (ff_cold), ts50 40.6 ns
(ss_hot), ts500 on the capacitive gain -1 stage 262.8 ns (ff_hot), and with
two 100 kohm on OUT 294.0 ns for the 500 mV step and 252.3 ns for the 50 mV
step (both at ss_hot). The least margin of M9 and M12 is 223 mV at the
corners. The costs are 5 uA of supply current, 2.0 pF of capacitance (the
``cc_total`` stretch row is missed and stands in ``signoff/pending``) and a
bounding box of 10028 um2 against 6481 um2. The damping study (Sections 8 and
9) gives the variants that were tried beside the drawn circuit, and the
mismatch report ``reports/amp3/margins.md`` the 200-sample margins.

The wider input pair has more gate capacitance at INN, so a feedback network
of large resistors puts a pole in the feedback path. With two 100 kohm the
500 mV step overshoots by up to 8.7 % at the crossings, and with two 1 Mohm by
54 % at tt (damping study, Section 9). A user's network above about 100 kohm
needs a feedback capacitor. No row judges the loaded overshoot.

The linear model takes an rppd as a pure resistor, so the body capacitance of
the DC path is missing, and the model misses the transistor circuit by about
0.5 dB near 800 MHz (0.003 dB below 10 MHz). It stands as a listed miss in
``tests/test_linear.py``, because with that capacitance on every segment
ngspice ``.pz`` of the closed follower gave up.

The equation model of the proposed scheme leaves the DC path out. With it, pb
joins the signal loop, and a run of the equation tests had not finished after
12 minutes and 3.4 GB on one core. This is a listed difference of the model,
and the model still holds to the loop bench at tt within the factor of 1.1
that ``tests/test_equations.py`` asks.

6. Review of the changes for V3 and settling
--------------------------------------------

The findings of the review of these changes (T1 to T5 of the plan's design
review) are listed below with the fix taken and the test or run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 30 29

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - T1
     - critical
     - With two 100 kohm on OUT no common scaling of CC and CD meets both
       settling goals, and a goal moved to a loaded stage would fail with no
       row to hold it.
     - The goals stay on stages with no resistor on OUT and no controlled
       source. The 500 mV step cannot be taken on the follower, because with
       INP at 0.35 V the tail device leaves saturation at six of the seven
       corners, so it is taken on a gain -1 stage with a capacitive network
       (1 pF and 1 pF, a 1 Gohm DC path). The loaded stages are stretch rows
       (``ts500_r100k``, ``ts50_r100k``), and the wider input pair brings the
       loaded 500 mV step to 294.0 ns at its worst corner. The loaded 50 mV
       step misses at 252.3 ns and stands in ``signoff/pending``.
     - The step bench in sign-off at every corner on the extracted netlist,
       with the goals ``ts50`` and ``ts500``. The damping study, Section 9:
       settling against the resistance on OUT from 10 kohm to 1 Mohm at tt
       and the worst corner, and R3/RO at the three output levels.
       ``python -m segnest.crossings`` runs the step bench at the crossings.
   * - T2
     - major
     - The optimiser's objective pushes toward less auxiliary current and
       smaller CC + CD, which could undo the DC definition of V3.
     - The margins of M9 and M12 are goals of sign-off at three output levels.
       The optimiser's screen on the zero and on the sigma of V3 is the
       optimiser's issue.
     - The margins goals in sign-off. The screen and the 200-sample run before
       adoption are pending (``segnest:optimiser:loop``).
   * - T3
     - major
     - A CI optimiser at several corners with every row passes the 60-minute
       budget.
     - The 200-sample margins run outside CI in a recorded report. CI keeps
       sign-off's 30-sample offset.
     - ``reports/amp3/margins.md`` (``segnest mc --bench margins``). The CI
       optimiser's budget is pending (``segnest:optimiser:loop``).
   * - T4
     - major
     - A bound on V3 set at tt leaves 16 mV for M9 at ss_hot, because its
       VDSAT grows from 0.176 V to 0.214 V.
     - The margins bench prints VDS less VDSAT of M9 and M12 at OUT 0.35,
       0.6 and 0.85 V. Extraction renumbers the devices, so it reads them on
       replicas of one finger of each device (no mismatch) driven by the
       block's own gate and drain voltages. The bounds on V3 are gone.
     - The margins goals (at least 50 mV) at every corner on the extracted
       netlist, least 223 mV. ``tests/test_h3_margins_bench.py`` holds the
       replicas to the devices read by name on the schematic and to the
       finger sizes. ``reports/amp3/margins.md``: 200 samples at tt, ss_hot
       and ss_hot with VDD 1.14 V.
   * - T5
     - major
     - The start rule and the UGF formula do not describe the drawn circuit.
     - R3 is taken from the linear model with the DC path
       (``compensation.inner_resistance``). The start from
       (CC + CD)·R3 = RO·CL and the predictions from the full model belong
       to the optimiser.
     - Pending (``segnest:optimiser:loop``, ``segnest:optimiser:prediction``).
