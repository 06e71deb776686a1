Design review
=============

Each row below is a way in which the plan for the class-AB amplifier and the 10 MHz switched-capacitor
biquad could have missed its specification, with the fix taken and the test or run that covers it.
Cases 1 to 11 come from the design review of the plan, and cases 12 and 13 from a second review. A case
whose covering part is not built yet stays open in the sign-off's pending list under the row named.

.. list-table::
   :header-rows: 1
   :widths: 40 8 26 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - **1** Settling was budgeted at the typical corner. At ss, 2.7 V, 125 C with ``cap_wcs``, gm/ID at
       a fixed current is 0.82 of its 27 C value and Cc is 10% larger. The unity-gain frequency then
       drops from 75 to 56 MHz and 0.1% settling takes about 45 ns against the 40 ns limit. The yield
       at 125 C could then not exceed 0.5.
     - high
     - Unity-gain frequency and slew are sized at ss, 2.7 V, 125 C with ``cap_wcs`` (about 100 MHz at
       tt), and the phase margin is checked at ff, 3.6 V, -40 C.
     - The predicted settling at that corner in the sizing report (26.2 ns with 88 MHz and 9 units of Cc,
       ``make size`` at commit fee7828, "Sizing the class-AB op-amp"), and the ``settling`` and
       ``mc_yield`` rows at all 27 points and both temperatures, not built yet
       (``unbuilt:cell:classab_opamp``).
   * - **2** Slew was counted with both tails driving one side. Each pair steers only half its tail
       into a side, and two 12.7 uA tails therefore give 12.7 uA per side and 15.8 ns of slewing instead of 8 ns.
     - high
     - Slew per side is (It,n + It,p)/(2 Cc), which puts each tail at about 28 uA.
     - Hand-model slew rate against the slew rate of the ``sc`` bench at one point. The hand model
       exists and its I/Cc was held against the bench of the lecture's Miller op-amp (9 to 10% above
       it, ``tests/miller_opamp.rs``). The sizing report prints (It,n + It,p)/(2 Cc) per side, 59 V/us
       at ss, 2.7 V, 125 C with ``cap_wcs`` (``make size`` at commit fee7828). The ``sc`` bench comes
       with the amplifier (``unbuilt:cell:classab_opamp``).
   * - **3** Cascoded-Miller compensation was treated as a plain Miller pole split. With a cascode gmc
       of 0.19 mS the non-dominant poles form a pair with a Q near 5.8. The probe then reads 73 deg of
       phase margin while the gain margin is 3.3 dB and 0.1% settling needs about 95 ns.
     - high
     - The hand model includes the cascode source node (gmc and Cx), and the loop bench prints the gain
       margin and the closed-loop peaking beside the phase margin. Sizing holds the pair's Q at 1.0 or
       below, not 0.7: the simulated pair has Q 0.93, and the bench shows what the bound guards.
     - The pair's w0 and Q agree with ngspice ``.pz`` on controlled-source networks at Q = 1.1 and 1.8
       (``tests/hand_model.rs``). On the amplifier at tt, 3.3 V, 27 C the model's pair is 283 MHz with
       Q 0.97 against 255 MHz with Q 0.93 fitted to the simulated loop (``doc/figures/pole_fit.py``).
       The loop bench reads at least 9.5 dB of gain margin and no differential peaking at all 27
       points ("Sizing the class-AB op-amp", section The loop, commit 3c4acde).
   * - **4** The common-mode loop could not be probed. The averaging network sat inside the cell with
       no port between the outputs and the sense. Because ``signoff`` simulates the extracted cell as
       it is, a probe at ``outp`` and ``outn`` breaks only the outer path.
     - high
     - The amplifier gets the sense inputs ``senp`` and ``senn``, tied to the outputs in the biquad.
       The loop bench inserts the common-mode probe between the outputs and everything they drive,
       the sense inputs included. A probe ahead of the sense inputs alone leaves the common-mode path
       through the feedback network closed, which reads the loop gain 66 deg off at 100 kHz.
     - The ``cm_phase_margin`` row holds on the schematic at all 27 points, at least 55.96 deg. The
       bench's fifth amplifier, the same network without the common-mode probe, moves the
       differential margin by at most 3e-8 deg (``probe_shift_deg``), held under 0.5 deg by a test in
       ``tests/classab.rs``. On the extracted layout the row
       waits for the layout (``sc_biquad:spec:cm_phase_margin``).
   * - **5** The resistive averager had no reference. Nothing compared the averaged node with ``vcm``,
       and the output common mode would follow the threshold of M24 and M30, which moves by about
       0.25 V over temperature against the 25 mV ``cm_error`` limit.
     - high
     - A differential error amplifier compares the averaged node with ``vcm`` and sets the two control
       levels of the floating current sources. Its pole is part of the common-mode loop budget.
     - The ``cm_error`` row, and a DC bench case that moves ``vcm`` by 0.2 V and checks that the
       output common mode follows within the limit. Not built yet (``unbuilt:cell:classab_opamp``).
   * - **6** The averager's loading was judged at the wrong corner. At ff and 125 C with ``rhigh`` at
       ``bcs`` the resistors are 0.6 of typical. A network that costs 3 dB at tt then costs 4.6 dB and
       the gain at the ends of the swing falls to about 67 dB. The switched-capacitor fallback would
       leave the DC and AC benches with no DC path at the sense node.
     - medium
     - The resistors are sized at ff, 2.7 V, 125 C to at least four times the output resistance (a
       loss under 2 dB), and the switched-capacitor fallback is dropped.
     - The ``dc_gain`` row at ff and 125 C, and the averaging loss at that corner in the sizing
       report. The resistors are 24 segments of 40 um, 849 kohm at that corner against 208 kohm of
       output resistance, a loss of 1.90 dB (``make size`` at commit fee7828). The row holds on the
       schematic at all 27 points, 102.0 dB at ff, 2.7 V, 125 C; on the extracted layout it waits
       for the layout (``sc_biquad:spec:dc_gain``).
   * - **7** The gm/ID tables could not answer the 2.7 V operating points. VDS had no point between
       0.1 and 0.74 V, where the tails and folding sources sit. VSB had three lines and no
       interpolation, while the nmos pair sits at 0.35 V and the floating class-AB device near 1.0 V,
       on the top line.
     - high
     - VDS in 50 mV steps up to 0.6 V, VSB from 0 to 1.5 V in 0.25 V steps, and interpolation in
       both.
     - Unit tests of the lookup (a VSB of 0.35 V lands between the 0.25 and 0.5 V answers, a query
       just past each grid edge is refused) and one table point against a direct ngspice operating
       point, in ``tests/gmid.rs``. The point agrees to five digits for 10 um fingers and misses for
       1 um fingers (``miss:tables:narrow_fingers``). The sizing reads the 2.7 V points at ss, -40 C
       and predicts 93 mV of least headroom on the nmos cascode, where the ``dc`` bench finds 95 mV
       on the same device ("Sizing the class-AB op-amp").
   * - **8** Planted faults clashed with the build. Rebuilt with ``make``, ``outputs_shorted`` stops
       in the LVS step of klayout-pex before ``signoff`` judges it, which is a crash and not a catch.
       A Cc cut made before sizing lets sizing cut gm1 as well, so the unity-gain frequency and the
       phase margin do not move.
     - high
     - Faults are planted after sizing, in the code that emits the views. Layout faults rebuild with
       ``praxsize emit`` alone, and specification faults re-emit and re-extract only
       ``classab_opamp``.
     - The six fault entries of every ``signoff run``. ``guard_ring_dropped`` and
       ``spacing_narrowed`` are built with ``make emit`` only, never with extraction. ``cc_third``
       cuts the unit area of the Cc arrays to a third in the code that reads the sized cells, and
       rebuilds with ``make emit-opamp``, which writes only the amplifier and the benches' networks; it
       fails ``phase_margin`` on the schematic. The other two specification faults come with the
       amplifier's remaining benches and ``outputs_shorted`` with its layout, not built yet
       (``unbuilt:fault:classab_widened``, ``unbuilt:fault:cmfb_sense_open``,
       ``unbuilt:fault:outputs_shorted``).
   * - **9** The CI budget did not close. The three specification faults each need a rebuild with
       extraction and 27 reruns, about 17 to 20 min against the 8 min allowed, and the table grid
       implied 3,888 ngspice runs instead of 2,000.
     - high
     - Faults are budgeted at 16 min and the tables at 216 processes with nested sweeps, for 55 min
       in total on two cores. One fault copy is timed end to end before its line is trusted.
     - The step times of each CI run with the machine's core count, entered in the CI times table.

   * - **10** A Monte Carlo sample that never settles voids the run. Its ``when`` measure finds no
       crossing, ``meets`` is not printed, and ``mc_yield`` fails whole even when 39 of 40 samples
       pass.
     - medium
     - ``meets`` is computed from measures that always return and is printed as 0 in every other
       case. Settling prints the phase length when the band is never entered, and crossing measures
       are listed under ``may_fail``.
     - A bench test on a copy with Cc ten times too small, which must print ``meets = 0`` and a finite
       settling figure. Not built yet (``unbuilt:cell:classab_opamp``).
   * - **11** ``thd_db`` is negative and has only a maximum, which ``signoff`` reads as met by sign.
     - low
     - The ``thd`` bench lists ``thd_db`` under ``as_printed``.
     - The ``thd`` stretch row prints its figure. Not built yet (``unbuilt:cell:sc_biquad``).
   * - **12** (second review) Phase margin was sized and measured in the integrating phase only. With
       CA at 0.8 pF and C1 + C2 at 0.5 pF, about 0.15 pF at the amplifier input gives the feedback
       factor of 0.55. In the other phase C1 and C2 leave the virtual ground while ``en`` stays high
       and CA keeps the loop closed, so the factor rises to 0.8/0.95 = 0.84 and the loop gain by
       3.7 dB.

       ``OMP_NUM_THREADS=1 ngspice -b doc/review/pm_two_phases.sp`` (decks of 507f92c) confirms the case. A two-pole
       macro with 55.0 deg at a factor of 0.552 has 46.5 deg at 0.842, a little below the 47 to 49 deg
       the case estimated. A macro with a non-dominant pair of Q = 4 reads 55.0 deg with 3.0 dB of
       gain margin at 0.552. At 0.842 its probe reads 33.5 deg at the first crossover while the gain
       margin is -0.68 dB, so the loop is unstable.
     - high
     - ``praxsize emit --biquad`` writes the capacitor networks of both clock phases for both
       integrators, the loop bench closes one amplifier through each, and ``pm_dm_deg`` reports the
       lowest margin. Sizing takes the hand model in every network and keeps the least margin.
     - The ``phase_margin`` row on the schematic at all 27 points, at least 62.95 deg, always in the
       phase where only the feedback capacitor stays on the virtual ground (feedback factor 0.83).
       ``tests/test_loop_figures.py`` checks that the least margin is taken with the loops in either
       order.
   * - **13** (second review) The settling error had no defined reference. Against the ideal 1 V step
       the band is 1 mV, and a few millivolts of input offset fail a Monte Carlo sample that settles
       fast. Against the sample's own value at the end of the 50 ns phase, a 0.5% tail with a 50 ns
       time constant is mostly hidden, because the bench sees only the part that decays within the
       phase.

       ``OMP_NUM_THREADS=1 ngspice -b doc/review/settle_reference.sp`` (decks of 507f92c) confirms the case with a 3 ns
       main time constant. Against the value at 50 ns the step settles in 29.3 ns and the error at
       40 ns reads 0.041%, a pass. Against the value after 1 us it settles in 80.5 ns, and the true
       error is 0.225% at 40 ns and 0.184% at 50 ns, a miss.
     - high
     - Not built yet. Settling and yield measure the error against the same sample's fully settled
       value, taken from an identical step held for about 1 us.
     - The ``sc`` and ``yield`` benches, not built yet (``unbuilt:cell:classab_opamp``,
       ``unbuilt:cell:sc_biquad``). Open as ``miss:review:settle_reference``.

Review of the design-file input and the drawn cells
---------------------------------------------------

A probe of every subcommand with bad input and a read-back of every drawn cell found the cases below
(I1, L6 and L7 of the review). None of them moved a specification row; each is now covered.

.. list-table::
   :header-rows: 1
   :widths: 40 8 26 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - **I1** An error inside the third ``[[cell]]`` was reported at the first one, without a name. A
       10 mm device and a ``[100000, 2]`` cap array (3.5 GB, a 773 MB GDS left in ``.staging``) were
       accepted, 100,000 fingers were drawn in quadratic time, ``--vds -0.6`` was read as a flag, and
       ``praxsize miller`` wrote ``sizing.param`` before it found its bench missing.
     - medium
     - Each entry is read on its own, and every error names the file, the line of the entry's
       ``[[cell]]`` header, its kind and name, and the field. Named limits by count are checked before
       any cell is drawn, and finger rows are routed in linear time. Numeric options take negative
       values and refuse them by range. ``miller`` checks every input first and stages its output.
     - ``tests/design_errors.rs`` (every kind and instance of both committed design files, the four
       oversized cases refused with nothing written), ``tests/options.rs``, ``tests/miller_opamp.rs``,
       and ``tests/finger_rows.rs``, which counts callgrind's instructions at 1,000, 2,000 and 4,000
       fingers (growth 3.01 against 4.88 with one quadratic lookup, ``doc/mos_layout.md``).
   * - **L6** Two different ring cells stacked north and south with an edge aligned broke M3.b at a
       corner (0.175 um against 0.21 um), because the risers ran to the outline. The capacitor arrays
       reached their outline on every metal, and ``cap_int`` on ``cap_int`` broke TM2.b.
     - medium
     - Every cell keeps half of each layer's least space between its shapes and its outline
       (``src/cells/edge.rs``), and pins end at that margin. A block bridges it, as ``twin_n`` does with
       its gate bar and ``pair_stack`` with Metal4 exits at its side edges.
     - ``pair_stack`` (``pair_n`` on ``pair_p``, west edges level) in the sign-off list, clean in drc,
       lvs, pex and lef; the abutment tests of ``tests/cells.rs`` over every ring cell and array, with
       a case one grid step past each margin; scratch assemblies of every pairing run through the kit's
       deck (``doc/pair_layout.md``, ``doc/cap_array.md``).
   * - **L7** ``cap_int`` drew its 49 units flat, nine vss Metal4 stubs hung from its frame with nothing
       below them, four of them across the ``cint_bot`` bar, and ``mos_n``'s drain-side dummy hung its
       gate on ``d``.
     - low
     - The unit is drawn once and placed by reference, every shape that carried nothing is gone, and
       the dummy gates of ``Mos`` and ``Pair`` sit on the body rail, tied to the ring on Metal1.
     - ``tests/cap_array.rs`` (one structure reference and one subcircuit line per unit, Metal4 below
       the frame), ``tests/cells.rs`` (no dummy gate on a signal net); ``cint_bot`` 78.78 fF before and
       70.45 fF after, and ``mos_n``'s ``d`` with ``vss`` 0.869 fF before and 0.651 fF after, from the
       extractions in ``doc/cap_array.md`` and ``doc/mos_layout.md``.

Review of the common-mode loop and the bias
-------------------------------------------

An independent DC run and integrator bench of the schematic at commit 8b376a4 found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 40 8 26 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - **B1** The fold sources were plain mirrors from ``vbp`` and ``ibias`` with the steered mirrors
       beside them, not the floating current sources of the class-AB paper's Fig. 5, so the fold
       currents did not follow the supply as the class-AB pair does. The output common mode moved from
       +0.6 to -17.9 mV with the supply.
     - medium
     - Each fold source's gate line is the output of an inverting amplifier: a diode load, a static
       current from a floating source of the class-AB scheme between the two lines, and a dynamic
       current from the error amplifier (``doc/sizing.md``, the circuit and where it departs from
       Fig. 5). The loop adds exactly one inversion, so the output common mode follows ``vcm``.
     - ``the_output_common_mode_follows_vcm`` (a DC run at two values of ``vcm``), the ``dc`` bench's
       ``cm_offset_mv`` at all 27 points (-12.0 to -2.0 mV, flat with the supply, at
       commit 8999c6e), the 10 mV ``vcm`` step of ``tests/vcm_step.rs``, and the ``cm_phase_margin``
       row on the schematic.
   * - **B2** The fold sources shared their gate lines with the tails, the replicas and the error
       amplifier's tail, and a 2 um pmos fold source put about 2 pF on its line. Loaded with that,
       the steered diodes left 27.9 deg of common-mode margin at ff, 2.7 V, 125 C.
     - high
     - The fold sources have lines of their own, 0.5 um long, chosen with the common-mode loop, which
       the hand model now carries with every pole (``CommonMode`` in ``src/sizing/hand.rs``); the
       sizing holds it at 60 deg or more at ff, 2.7 V, 125 C. The model gives 66.7, 53.5 and 31.4 deg
       for 0.5, 1 and 2 um fold sources. ``vcm`` reaches the error pair through a copy of the sense
       network, which takes the sense network's slow tail out of a step of ``vcm``.
     - ``common_mode_model_against_the_loop_bench_at_the_hot_corner`` (66.7 deg model, 59.9 deg bench
       at commit 061120d), the ``CommonMode`` unit tests, the ``cm_phase_margin`` row on the schematic
       at all 27 points (least 59.93 deg, ff, 2.7 V, 125 C), and ``tests/vcm_step.rs`` (residual
       0.039 and 0.032 of the move 40 ns after a 10 mV step, against our 10%).
   * - **B3** The supply current was sized at the fast corner from a sum that missed the supply's pull
       on every mirror: the pmos reference carried 10.8 uA for 10 uA, the outputs 80 uA where 67 uA were
       expected, and the quiescent current reached 493.8 uA at ff, 3.6 V, -40 C (445 uA predicted).
     - high
     - The pmos reference is cascoded, the cascode bias stacks take 5 uA, and the sizing solves a table
       of every branch at ff, 3.6 V, -40 C from the gm/ID tables (each mirror output at its own VDS, the
       common-mode loop's balance and the class-AB loop) and holds its sum at 460 uA.
     - ``make supply-current`` (``benches/dc_points.py``) fails ``make check`` when a point of the
       ``dc`` bench reads above 470 uA (highest 460.7 uA at commit 8999c6e);
       ``supply_current_of_the_branch_table_against_the_bench`` (within 1% at tt, 3.3 V, 27 C and ff,
       3.6 V, -40 C); the branch-by-branch comparison stays open as ``miss:sizing:branch_table``.

Review of the idle and power-down switches
------------------------------------------

Independent runs of the schematic at commit 8b376a4 (own decks, an ideal 10 uA reference, 1 pF per
output, senses tied to the outputs) found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 40 8 26 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - **S1** ``en`` low made a crowbar instead of an idle. The output gates went to the rails but
       ``vabn`` stayed at its bias, so the ``ab_n`` devices conducted from the ``idle_p`` switch to the
       ``idle_n`` switch: 1634 uA at tt, 3.3 V, 27 C and 2769 uA at ss, 2.7 V, -40 C, with ``out_p``
       still on and both outputs at 2.40 V for a 1.35 V ``vcm``. After ``en`` rose, the output common
       mode was still 98 mV low 250 ns later.
     - high
     - One ``off`` signal (``en`` low or ``pd`` high) pulls both output gates and both class-AB lines
       to the rails that turn them off, and hold gates sized from the tables tie the outputs to
       ``vcm`` (``doc/sizing.md``, idle and power-down).
     - ``make modes`` (``benches/modes.sp``, ``benches/modes_points.py``) fails ``make check`` when a
       point's idle current is not below its active current or an idle output is more than 25 mV
       from ``vcm``. At commit eb881e8 it reads 166.6 to 171.4 uA idle against 411.0 to 460.7 uA
       active, at most 0.0033 mV of idle error, and a wake of at most 47.5 ns; on the netlist before
       (6db50fe) it failed at all 27 points (up to 2705.7 uA, 1023.26 mV and 484.4 ns).
       ``tests/test_modes_points.py`` holds both runs and a case just past each limit.
   * - **S2** ``pd`` high left nodes to leakage: ``vabp`` floated to 1.81 V and ``ab_p`` carried 18 uA
       at ss, 2.7 V, -40 C with ``en`` low; with ``en`` high ``ab_n`` carried 115 uA a side and the
       outputs floated. With the reference left on, ``kill_n`` dumped it to ``vss``.
     - high
     - ``pd`` sets ``off`` and pulls the reference input, the cascode lines, the dynamic line and
       both fold lines to the rails that turn their devices off; the biquad's bias powers down on the
       same ``pd``, so the benches turn the reference off with it.
     - ``power_down_drives_every_gate_line_to_a_rail`` (10 us of power-down at ss, 2.7 V, -40 C with
       ``en`` either way: every gate line within 10 mV of its rail, 0.2 nA at commit 138b5fb, against
       437 and 348 uA on the netlist of 99aa255); the modes bench's ``pd_idd_ua`` at all 27 points
       (at most 0.033 uA at eb881e8, against the ``pd_current`` stretch row's 1 uA).
   * - **S3** Switches in series with the output devices cost margin: a review run with 5 um source
       switches took the differential margin from 62.95 to 52.46 deg at ff, 2.7 V, -40 C and the
       common-mode margin to 50.16 deg at ff, 2.7 V, 125 C.
     - medium
     - No switch sits in series with a device of the signal path: every idle and power-down switch
       pulls a gate line or holds an output, and the hold gates are off while the amplifier runs.
     - The ``dc_gain``, ``phase_margin`` and ``cm_phase_margin`` rows on the schematic at all 27
       points (``signoff sim signoff/sc_biquad.toml dc loop --schematic`` at commit 138b5fb: least
       82.80 dB, 65.94 deg and 59.98 deg, against 82.80 dB, 65.48 deg and 59.93 deg before), and
       ``the_dc_bench_judges_the_headroom_of_every_device_that_carries_current``, which leaves out
       only the switch cells.

Return from power-down
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 26 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - **S4** After ``pd`` fell, the ``vbp`` and ``vbnc`` bias loop stayed without current at 24 of 27
       points.
     - high
     - A start-up: a reference-fed copy lifts a switch beside ``casc_ref`` until ``vbnc`` rises.
     - ``make modes`` return check;
       ``the_bias_loop_leaves_its_state_of_no_current_whenever_pd_is_low``.
