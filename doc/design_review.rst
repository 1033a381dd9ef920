sylrosc design review
=====================

The plan was reviewed before any circuit existed (findings R1 to R12, and cases 1 to 3 of a second
reading), after the first landing (R13 to R20), once more after the plan was restated (R21 to
R26), after every row was met (R27 to R46) and after the macro's ordinary life was built (R47 to
R68). Each finding came with a failing case. The table gives the fix, or the reason for none, and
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

Review of the built macro
-------------------------

Held once every row of the specification was met on the drawn ring and level shifter. The
reviewers ran the whole CI, the README's command, held-out stages, VDD ramps, EN and TRIM edges,
supply steps and a supply-rejection AC, six mutants of the trim logic, broken flow constraints and
the planted logic fault in the boot run, and read every cell, script and document. Every row was
met. The findings are failures in the macro's ordinary life that no row saw (R27 to R40), and
faults in the plan restated after them (R41 to R46).

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R27
     - fs, 70 C, 1.98 V: 5.1 uA with EN low and 10.2 uA running. Every VDD-domain PMOS at L 0.35
       that is off with VDD across it leaks up to 467 nA.
     - high
     - Every such PMOS is at least 1 um long (2 um where it is off with EN low), or sits in a
       stack. The power-on reset's and the LDO's remaining leakage is most of what is left.
     - ``idle_current`` (EN low, 70 C, 1.98 V, every corner, at most 100 nA) and
       ``hold_current`` (largest running current over the hold grid, every corner, at most 5 uA)
   * - R28
     - VDD ramped with EN tied high: ready is set at VDD 0.54 V and CLK runs 1.8 to 3.3 times
       fast.
     - high
     - A power-on reset (``sylrosc_por``) holds every latch, clamp and gate that EN resets until
       VDD is valid (rising threshold 1.32-1.53 V over corners and mismatch, with hysteresis).
     - ``poweron`` bench at tt, ff_hot and fs_cold: ``poweron_early_edges``,
       ``poweron_min_period``, ``poweron_error``; ``make poweron-ramps`` (10 us and 100 us ramps,
       brown-out), recorded in ``doc/notes.md``
   * - R29
     - EN falling 1.5 ns after a CLK rise leaves a 2.35 ns high phase.
     - high
     - A latch transparent while the shifted clock is low gates CLK, as a clock-gating cell
       does. Its ``gate`` output keeps the LDO on until it has closed.
     - ``ls_gate_phase`` and ``ls_gate_end`` in ``signoff/sylrosc_ls.toml`` (EN falling at
       eight phases)
   * - R30
     - The rail follows VDD at about 0 dB from 300 kHz to 1 MHz. A 50 mV step moves CLK by 8.5%.
     - high
     - Not fixed yet: the supply rejection is the next piece of work, with the LDO drawn.
     - ``signoff/pending`` (``supply_rejection``)
   * - R31
     - fs_cold, 1.98 V: each EN rise lifts n1x to 2.40 V and pg to 2.07 V.
     - medium
     - Short switches in series with long always-on devices, slowed enables, and capacitance on
       the nodes that EN's edge couples onto.
     - ``startup_overshoot`` (at most 100 mV above VDD, every corner, codes 0 and 63)
   * - R32
     - CLK constrained on a port that does not exist passes every flow row.
     - high
     - The report counts the clocks on ports, unclocked register pins and unconstrained
       endpoints. Any count of clocks but two, or a slack of 1e30 or more, fails the bench.
     - ``flow_violations``; the flow bench's own checks
   * - R33
     - The flow's slacks come from the wire-load model. 537 drivers are unannotated.
     - medium
     - The SPEF is written and read back. More unannotated drivers than ports fail the bench.
     - ``flow_setup_slack``, ``flow_hold_slack``
   * - R34
     - The planted logic fault ends one code off and still passes the boot row.
     - medium
     - ``boot.search_error`` compares the final code with the codes that the logic's own search
       may keep, from the model's counts.
     - ``boot_search``; the fault fails it at fs_cold on a copy (``doc/notes.md``)
   * - R35
     - CLK constrained at 150 ns, while code 63 at ff_hot runs at 130 ns.
     - low
     - 125 ns.
     - ``flow_setup_slack``
   * - R36
     - The model's loop time constant uses the typical corner's load at every corner.
     - low
     - The corner's own fitted load.
     - ``model_agreement``, ``boot_trim``
   * - R37
     - A copy of the logic without the acknowledge wait passes every check.
     - medium
     - The bench stops CLK inside a window with EN high, then restarts it or drops EN.
     - ``logic_bench``; planted fault ``tests/faults/trim_no_ack_wait.patch``
   * - R38
     - ``make run`` simulates the ring's schematic (code 16 at tt against the sign-off's 34).
     - medium
     - The README's commands and every Python bench take the drawn blocks as extracted, and
       print each block's netlist.
     - pytest ``tests/test_netlist.py``
   * - R39
     - With the older Icarus first on PATH the boot bench fails with only "ngspice exited 1".
     - low
     - The benches and CI check the Icarus version against the one that d_cosim runs, and name
       it in the error.
     - ``.ci/run``; pytest ``tests/test_rtl.py`` (a fake version 12)
   * - R40
     - The prediction's error has no fixed sign across stages (-3.6 to +3.1% on held-out stages).
     - low
     - None needed while the ladder's margin holds the measured error on both sides. A new stage
       is checked against its own ring before its ladder is derived.
     - ``prediction``
   * - R41
     - Even with a perfect power-on reset, the first period after ready is 0.852 of the settled
       one at fs_cold, code 0.
     - high
     - READY follows rdy by about 2.7 us, so CLK starts once the ring, released from its parked
       state, has settled. The ready timer is longer too.
     - ``startup_min_period`` (at least 0.95, every corner, codes 0 and 63),
       ``poweron_min_period``
   * - R42
     - The trim logic keeps 18 flops on CLK after DONE, about 1.9 uA in no budget.
     - high
     - An integrated clock-gating cell stops CLK inside the logic once DONE.
     - ``flow_idle_current`` (at most 0.2 uA, from the flow's power report)
   * - R43
     - CI on a 2-core machine: 224 core-minutes and more with the new benches pass the
       120-minute stop.
     - medium
     - Five measured cycles, one run less a trim search, the level shifter's gate copies in a
       bench of their own and a loop transient sized by the code: 169.6 core-minutes in the CI of
       f729b18 (29 minutes on 8 cores). Device bypass, trtol 2 and 3, a 2 ns step and Gear were
       measured and rejected (``doc/notes.md``).
     - README run-time table, from the last CI run
   * - R44
     - A stage whose current is set by IBIAS runs slower on a higher rail, which reverses the
       code order.
     - high
     - For the bias-compensated stage, when it is built: f must rise with the code at every
       corner.
     - The compensated stage's own rows, when it is built
   * - R45
     - VDD dips below the power-on threshold during the search, and the logic keeps a wrong
       code.
     - high
     - READY is a pin of the macro, and the logic takes READY low as EN low.
     - ``logic_bench`` (READY falling inside a window)
   * - R46
     - -20 dB of supply rejection leaves 2.2% of a 50 mV step at sf_cold, code 0, not 1.5%.
     - low
     - The row stays at -20 dB and its consequence is stated. -24 dB would hold 1.5%.
     - ``signoff/pending`` (``supply_rejection``), with R30

Review of the macro's ordinary life
-----------------------------------

Findings R47 to R61 came from a review of the macro with its power-on reset, READY and CLK gate
(commit 84c1d01), R62 to R67 from a review of the plan restated after it, and R68 from a mismatch
draw that no CI run uses. R56 to R61 and the CLK32 parts of R63 belong to the trim logic's repairs
and the divided output, which come later: they are listed as open.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R47
     - VDD back up from a 10 us dip to 1.0 V with 1 us edges (tt, code 63): the rail goes from
       1.07 to 1.69 V and CLK's periods fall to 0.43 of the settled one for about 7 us while
       READY stays high.
     - high
     - A capacitor from the pass gate to VDD (0.81 pF) makes the gate follow VDD's edges, and the
       loop is cascode-compensated (Cc into the input pair's cascode) so that the gate is no longer
       tied to the rail. A window on fb takes READY low while fb is more than about 14 mV from
       VREF, and CLK stops through the phase-aligned gate until the rail is back in it. A slow copy
       of fb as the window's reference was tried and taken out (notes). At sf_cold the window
       trips on the new loop's slow start and the start-up fails there: open (pending).
     - ``events_min_period`` (at least 0.9), ``events_ready_low_edges`` (0), tt and fs_cold,
       code 63; ``make events-all`` for the rest of the set
   * - R48
     - A step of VDD from 1.8 to 1.62 V and back, inside the supply range, moves CLK's period by
       +30% and -21%.
     - high
     - As R47, with the rejection of R30. A 100 mV step in 1 us moves no period by more than 1%
       at tt and fs_cold, code 63.
     - ``events_step`` (at most 5% around a 100 mV step in 1 us)
   * - R49
     - pok low closes the CLK gate at once, whatever CLK's phase: a 7.2 ns high phase at
       fs_cold, VDD to 1.3 V for 50 us.
     - high
     - pok reaches the gate only through the latch that is transparent while CLK is low, as EN
       does. READY falls with pok and closes the gate the same way.
     - ``events_min_phase`` (at least 0.45 of the settled period)
   * - R50
     - A brown-out is caught 15-27 us late: the reset's detector node discharges at 10.5 nA.
     - high
     - A fast path in the reset: a short copy of its stack diode stops conducting when VDD falls
       faster than the detector follows, and a latch pulls pok low for about 1.5 us. pok falls
       0.4-1.8 us after VDD crosses 1.2 V at every corner, 0 and 70 C.
     - ``por_brownout_0c``, ``por_brownout_70c`` (at most 2 us, every corner),
       ``events_ready_delay`` (at most 2 us, tt and fs_cold)
   * - R51
     - At the fs process and 125 C READY never rises, and with READY low the clamp XMCL fights
       the shifter's pull-down (15 uA).
     - medium
     - The ready chain's sinks are 40 nA, and its pull-ups two in series, against the PMOS
       leakage at fs, 125 C: READY 15.7 us after EN there. XMCL holds x only while rdyv, the
       ready latch's VDD-domain copy, is low.
     - ``extremes_hot`` (fs_cold's process, 125 C) and ``extremes_cold`` (ss_cold's, -40 C),
       at most 20 us; ``make extremes`` for every corner
   * - R52
     - The level shifter's crowbar through its slow node x keeps the 3 uA stretch row missed
       (3.12 uA).
     - low
     - x drives one inverter and the cross-coupled pair; a second inverter drives the latch,
       the keeper and the output NOR. The shifter draws 0.775 uA at tt (0.83 before), not the
       0.68 uA aimed at.
     - ``supply_current_3ua`` (stretch), the datasheet's current table
   * - R53
     - The rail-domain inverter's PMOS leaks 0.21 uA at fs_cold, 70 C, 1.98 V.
     - medium
     - XMIP at L 1 um: 6.4 nA there.
     - ``hold_current``, the level shifter's configuration
   * - R54
     - The ladder's 2 Mohm string draws 0.45 uA at tt, 15% of the macro.
     - low
     - Open. A 4 Mohm string took the loop's margin from 59.1 to 47.6 deg at ss_cold, code 0,
       and was not taken (notes).
     - ``supply_current``, ``ldo_phase_margin``
   * - R55
     - rdy dips to -0.16 to -0.30 V at every enable, and the node-stress row counts only nodes
       above VDD.
     - medium
     - 150 fF on rdy (-24 mV at worst). The LDO's switched nodes were held or slowed:
       cascode sources to vss while EN is low, enb and eni through always-on L 20 devices,
       capacitance on the tail and comparator nodes. The start-up row counts excursions beyond
       either rail, on the LDO's and the reset's nets and on the nets between the blocks (rdy,
       rdyv, pok, gate).
     - ``startup_overshoot`` (at most 100 mV beyond either rail)
   * - R56
     - REFCLK 1% off doubles the final error to 1.84%.
     - medium
     - Open: the logic's repairs come later.
     - ``signoff/pending``
   * - R57
     - CLK stopped for 500 us inside the first window ends the search at +19.7%.
     - high
     - The REFCLK domain counts its periods while it waits for the acknowledge. Past the fifth
       the window is void and the step is repeated.
     - ``logic_bench`` (CLK stopped for 500 us inside windows 1, 3 and 7)
   * - R58
     - A dead oscillator leaves BUSY high for good, with no error output.
     - high
     - Open: FAIL and its timeout come with the logic's repairs.
     - ``signoff/pending``
   * - R59
     - The logic's bench compiles a synchroniser model, so a one-flop synchroniser passes.
     - medium
     - Open: comes with the logic's repairs.
     - ``signoff/pending``
   * - R60
     - The count never saturates in the bench, so a counter that wraps passes.
     - medium
     - Open: comes with the logic's repairs.
     - ``signoff/pending``
   * - R61
     - The logic's idle figure comes from a session holding three Liberty corners, and its hot
       leakage is in no budget.
     - medium
     - Open: comes with the logic's repairs. The typical figure is now 0.157 uA with REFCLK
       gated after DONE as well.
     - ``signoff/pending``
   * - R62
     - With a window on fb READY falls at every trial code, the logic restarts from code 32
       each time, and DONE never rises.
     - high
     - READY low, or an acknowledge later than five REFCLK periods, voids the window in
       progress: the CLK domain's count and handshake are cleared, TRIM is held, and the step is
       repeated once READY is back. After DONE READY is ignored. The model's READY follows a
       +-12 mV window on fb against a slow copy, and the boot run wires it to the logic.
     - ``logic_bench`` (READY low at each TRIM change, after DONE, never high);
       ``boot_ready_voids`` (at least one voided step); ``boot_trim``, ``boot_search``
   * - R63
     - EN falling during a CLK32 high phase resets TRIM at once; EN falling while READY is low
       never releases the macro.
     - medium
     - TRIM is kept while EN is low and loaded with 32 only when a search starts. The release of
       the macro's EN by level belongs with CLK32, later: open.
     - ``logic_bench`` (EN low inside windows 1, 4 and 7); the CLK32 part in ``signoff/pending``
   * - R64
     - At -20 dB a 100 mV step moves fb by 7.75 mV at sf_cold, code 0, while a period of 0.95
       needs only 9.3 mV: a window referenced to VREF cannot sit in that band.
     - high
     - The events' shortest period is 0.9 of settled, so the window sits between 8 and about
       20 mV on fb, referenced to a slow copy of fb so that the OTA's offset drops out. A window against a slow copy of fb (10.3-17.0 mV over eight mismatch samples at tt)
       still missed the 5-sigma band, and a copy taken on an unsettled rail held READY low for
       good, so the window is against VREF. Its offset at 5 sigma is open.
     - ``events_min_period``, ``events_step``
   * - R65
     - The current sums leave the window, the brown-out path and the logic's hot leakage in no
       budget.
     - medium
     - The datasheet's current table lists every always-on item at tt and at fs_cold, 70 C,
       1.98 V. The window draws 71-81 nA and the reset's fast path about 8 nA. The macro draws
       3.13 uA at tt, so the stretch row is still missed (open).
     - ``supply_current_3ua`` (stretch), ``hold_current``, the datasheet's current table
   * - R66
     - The supply-event work changes the level shifter, which has been drawn since the second
       issue.
     - medium
     - The level shifter was redrawn (369 um2), clean in DRC and matched in LVS; its
       configuration was rerun with the duty and strength rows and their mismatch samples at
       fs_cold on 0.75 V.
     - ``signoff/sylrosc_ls.toml``
   * - R67
     - CI: about 181.6 core-minutes with the new benches.
     - medium
     - The level-shifter characterisation of the model and boot benches now takes its static
       table from the plain stage's (the two agreed to 1e-12 A): 185.6 to 92.2 s and 193.3 to
       106.1 s at tt. The events run on from the start-ups at tt and fs_cold. Settled runs size
       their first stop from a nearby run. Still open: the new LDO doubled every macro
       transient, and the CI of ed0034f took 271.4 core-minutes (pending).
     - README run-time table, from the last CI run
   * - R68
     - ss_cold, sample seed 70010, code 55: the operating point leaves the ready chain
       unlatched, and the trim run ends with no CLK edge.
     - high
     - Every settled start sets the ready chain's latches by ``.ic`` and prints READY's state at
       its start, and fails where READY is not high. The draw of the finding itself was not
       rerun.
     - the trim, hold, model and start-up reference runs (``sylrosc/macro.py``); pytest
   * - R69
     - Documents: READY claimed a settled period, the window code steps; start-up and EN-low
       figures came from older cells.
     - medium
     - Narrowed to what the cells do; stale figures withdrawn; sf start-up and tied-high power-on
       written as failing.
     - ``signoff/pending``
