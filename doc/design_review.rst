sylrosc design review
=====================

The plan was reviewed before any circuit existed (findings R1 to R12, and cases 1 to 3 of a second
reading), after the first landing (R13 to R20) and once more after the plan was restated (R21 to
R26). Each finding came with a failing case. The table gives the fix, or the reason for none, and
the test or run that covers it. A row named in the last column is in ``signoff/sylrosc.toml``
unless another configuration is named, and runs in CI. Items still open stand in
``signoff/pending``.

Severity: *high* fails a binding row or the macro's function, *medium* takes away most of a
margin or hides a fault from every row, *low* costs time or reporting only.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Every corner: predicted frequency ~40% low, because the load's input capacitance is counted
       twice.
     - high
     - Co is taken with the load attached. Cin only checks Co(load) minus Co(no load).
     - pytest ``tests/test_char.py`` (two loaded stages, known RC with a gate load)
   * - R2
     - Ro from 1/Re(Y) diverges at the Schmitt folds, and Newton lands on either branch.
     - high
     - Output pinned through 1 GH with a DC null loop on the input. Points that needed stepping
       are rejected. ``make predict`` prints the grid-halving change.
     - pytest (negative-conductance RC recovered), ``make predict``
   * - R3
     - Boot ends one step below 4.00 MHz, outside 1.5%.
     - high
     - A seventh step keeps the nearer of k and k+1.
     - ``rtl`` (``logic_bench``): cases where k+1 is nearer at codes 5, 31, 32 and 57; ``boot``
       (``boot_trim``) at every corner; fault ``tests/faults/trim_no_nearer_step.patch``
   * - R4
     - The ring starts with 3 or 5 edges and keeps them.
     - high
     - Ring port ``run`` clamps n1 until the LDO's ``rdy``.
     - ``startup`` and ``startup_one_edge`` at every corner, codes 0 and 63, seeded random
       ring state; ``startup_mismatch`` at sf_cold, code 63
   * - R5
     - A 3% period error at 20 us passes when periods are averaged.
     - medium
     - The worst single period of the first 8 after 20 us is taken.
     - ``startup``; planted slow-settling case ``make slow-settling`` (result in
       ``doc/notes.md``)
   * - R6
     - The fs wafer at 1.98 V and 0 C was never run.
     - high
     - Locked corners fs_cold and sf_cold. Every frequency is measured on CLK.
     - Every row at fs_cold and sf_cold
   * - R7
     - A skewed die needs a code past 0 or 63.
     - high
     - OTA sized for an offset sigma of 2 mV or less. The best code must lie 4 codes inside the
       range.
     - ``trim_headroom``; ``frequency_mismatch`` and ``headroom_mismatch`` at ss_cold and ff_hot
   * - R8
     - A torn count across clock domains gives a wrong code.
     - high
     - Window synchronised into the CLK domain, toggle handshake, saturating counter.
     - ``rtl`` (``logic_bench``): random CLK and REFCLK phase, a synchroniser model that adds a
       cycle at random
   * - R9
     - Drift +12 to +17% with a PMOS-dominated stage.
     - high
     - NMOS-dominated stage, rise share about 0.36.
     - ``drift`` at every corner; ``make predict`` prints the predicted drift
   * - R10
     - Trim steps of 1.7-2.5% with equal ladder segments.
     - medium
     - Taps at equal steps of predicted ln f.
     - ``trim_step`` at every corner; ``make predict`` prints the largest step
   * - R11
     - CI over 120 minutes on two cores.
     - low
     - Settled rail, single-edge start, search from the predicted code, 10 cycles.
     - ``.ci/run`` prints each bench's core-minutes; README run-time table
   * - R12
     - Phase margin 46-53 degrees at the least load.
     - high
     - Miller Cc with a nulling Rz above 1/gm of the pass device.
     - ``ldo_phase_margin`` at codes 0 and 63; fault ``tests/faults/no_miller_cap.patch``
   * - R13
     - ss at 27 C: 2 fF of wire on each ring node puts the best code at 63 (no headroom).
     - high
     - Ring and level shifter drawn and extracted. The ladder is derived from the extracted
       stage with the ring's wire, and its range follows the prediction's one-sided error.
       Undrawn blocks carry estimated wire loads.
     - ``trim_headroom`` and ``trim_step`` on the extracted ring; ``frequency_mismatch`` and
       ``headroom_mismatch`` (ss_cold and ff_hot, 5 samples). The first ladder left 3.58 codes in
       one ss_cold sample; the ladder moved up by the macro's own error: 5.35 codes at least
   * - R14
     - ff_hot code 0: the OTA's output mirror leaves saturation, systematic offset 5-9.5 mV.
     - medium
     - The mirror is square (8/8, weak inversion, Vdsat about 0.09 V), so XM4 stays saturated at
       ff_hot. Rz went to 300 kohm for the mirror's pole.
     - ``loop_offset`` (loop bench, within 2 mV at fb), every corner, codes 0 and 63
   * - R15
     - fs_cold on a 0.75 V rail: the level shifter's pull-down only 1.24 times its load.
     - high
     - A static-gate pfet header (0.42/8) limits each cross-coupled load. The pull-down is 5.3
       times the load at fs_cold on 0.75 V, and at least 4.85 times in 20 mismatch samples.
     - ``signoff/sylrosc_ls.toml``: ``ls_duty`` and ``ls_strength`` at every corner, 20
       mismatch samples of each at fs_cold
   * - R16
     - sf_cold code 63: a 212 ns CLK pulse 6.5 us before rdy.
     - medium
     - CLK is gated by a VDD-domain copy of the latched ready.
     - ``clk_before_ready`` (at most 0), every corner, codes 0 and 63
   * - R17
     - sf_cold code 63: the rail at -90 mV for 4 us after EN.
     - medium
     - After EN rises the rail is held at vss, and the Miller node pulled down, until a replica of
       the pass device carries about 0.4 uA. A tail boost speeds the rise until the loop closes.
     - ``startup_rail_min`` (at least -30 mV), every corner, codes 0 and 63
   * - R18
     - The quasi-static prediction is 16-21% fast, above the model row's 15%.
     - high
     - Capacitances as functions of the state: one stage carved from the extracted ring with its
       wiring, its capacitance matrix on a 17 x 17 grid, 13 nodes integrated. +1.0 to +3.6% of
       the ring at every corner; the model takes its f(rail) from it.
     - ``prediction`` (``char`` bench, within 10%) and ``model_agreement``, every corner
   * - R19
     - The paper's formula, as written, gives a negative frequency on this stage.
     - medium
     - The quasi-static model predicts, and f is stated with the effective Ro it implies.
     - ``make predict`` prints each estimate; the datasheet's section on changes from the
       published design
   * - R20
     - The loop bench's load leaves out the level shifter's rail current.
     - low
     - The loop bench takes the rail current of ring and level shifter together.
     - ``loop`` prints load_ua and load_pf
   * - R21
     - A slew boost alone still leaves the rail near -105 mV.
     - medium
     - See R17.
     - ``startup_rail_min``
   * - R22
     - A ladder-length fault is never caught, because the model follows it.
     - low
     - Faults aimed at rows they really fail. The circuit fault types the stage's NMOS stack at
       L 1.2 for 2.2 um in schematic and drawing: the model's f(rail) moves with it, and even
       code 0 runs above 4.06 MHz at tt. The logic fault drops the seventh step.
     - Faults ``tests/faults/stage_short_nmos.patch`` (``frequency_tt``) and
       ``tests/faults/trim_no_nearer_step.patch`` (``logic_bench``)
   * - R23
     - Mismatch samples at tt can never fail.
     - medium
     - Each samples row names the corner where its margin is least.
     - ``frequency_mismatch`` (ss_cold, ff_hot), ``startup_mismatch`` (sf_cold, code 63), the
       level shifter's samples at fs_cold
   * - R24
     - Mismatch and crossings run on a ladder that later moves.
     - medium
     - Layout, extraction, characterisation and ladder come first. ``make crossings`` is rerun
       whenever the ladder changes.
     - ``make crossings``, recorded in ``doc/notes.md``
   * - R25
     - 240 core-minutes do not fit 30 minutes on 8 cores.
     - low
     - Not met. On the extracted core a whole CI run took 600 core-minutes and 85 minutes of wall
       clock (CI of 35d2704): one transient costs several times the schematic one's. The KLU
       solver cut 10-19% with the same figures, and start codes nearer the best code cut the
       searches: 425-442 core-minutes and 62-63 minutes (``.ci/run`` of 4a4a504 and 5ceaa54 on
       clean clones). The model, boot, prediction, logic and flow benches and two more faults add
       about 85 core-minutes. The run of b758064 took 123 minutes while a release run of the
       same commit shared the machine. The sample counts are below the first review's.
     - README run-time table; ``.ci/run`` prints each bench's core-minutes
   * - R26
     - A 3-sigma offset in the loop-closed detector keeps rdy low for good.
     - high
     - The detector's 3:1 pair trips at fb = VREF - 48 mV against an offset sigma of 2.6 mV (40
       mismatch samples at four corners), 18 sigma.
     - Runs at sf_cold and ss_cold, code 63, with a 4-sigma offset planted in a copy: rdy at
       5.83 and 6.58 us (``doc/notes.md``); ``startup_mismatch``
   * - Case 1
     - Averaging G along the static curve predicts a frequency far too low.
     - high
     - Held, and worse (a negative frequency). The quasi-static ring model predicts.
     - pytest (square-law ring of known frequency); ``make predict``
   * - Case 2
     - EN low during a count hangs the logic or keeps a wrong code.
     - high
     - EN into the logic aborts at once; the search restarts after 20 us of EN high.
     - ``rtl`` (``logic_bench``): EN low at the start and inside windows 1, 4 and 7, RST_N low
       inside a window, EN low after DONE
   * - Case 3
     - The clamp lets go before the ring can hold one edge.
     - high
     - rdy waits for the loop to close, then a timer.
     - ``startup_one_edge`` at every corner, codes 0 and 63
