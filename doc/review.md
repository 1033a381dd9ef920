# sylrosc: the project's review table

One line for each finding of the design review of the plan (sylrosc design review of the plan,
findings R1 to R12), and for each case of the second review of the plan (cases 1 to 3): what guards
it in this project, and whether that guard exists yet. "Exists" means the file or row is in the
repository and runs in CI; it does not mean the row is met (met or unmet is the sign-off run's).

| # | finding (short) | guarded by | exists? |
|---|---|---|---|
| R1 | Co counted twice (load's Cin added to Co measured with the load attached) | pytest `tests/test_char.py`: two loaded stages with no double count; `sylrosc/char.py` takes Co with the load and only checks Co(load) - Co(no load) = Cin | yes |
| R2 | Ro from 1/Re(Y) diverges at the Schmitt folds; Newton lands on either branch | `benches/char_stage.sp`: output pinned through ~1 GH inductors with a DC null loop on the input (one single-valued sweep); `make predict` prints the grid-halving change; pytest: negative conductance recovered | yes |
| R3 | successive approximation ends one step low | trim logic's seventh step (k and k+1, keep the nearer); RTL bench case; boot.code_error | no: the logic is a later issue (pending) |
| R4 | ring starts with 3 or 5 edges | ring port `run` with an NMOS clamp, released by the LDO's `rdy`; `benches/startup.sp` from seeded random .ic and a re-enable, codes 0 and 63, every corner | bench yes; startup_mismatch (10 samples) pending |
| R5 | startup row passes on an average while one period is 3% off | `benches/startup.sp` takes the worst single period of the first 8 at or after 20 us, after each enable | bench yes; the planted slow-settling fault pending |
| R6 | fs wafer never run; level shifter's worst case misnamed | locked corners fs_cold and sf_cold; every frequency measured on CLK | yes |
| R7 | best code past 0 or 63 on a skewed die | trim_headroom row (trim.headroom_codes >= 4, every corner); OTA pair and mirror sized for offset sigma <= 2 mV (`cells/sylrosc_ldo.spice` comments) | headroom row yes; frequency_mismatch (20 samples) pending |
| R8 | torn count across clock domains | RTL bench with random CLK/REFCLK phase and a synchroniser model | no: the logic is a later issue (pending) |
| R9 | drift +12 to +17% with a PMOS-dominated stage | NMOS-dominated stage (`cells/sylrosc_stage.spice`); hold.drift_pct at every corner; `make predict` prints predicted drift | yes |
| R10 | trim step up to 2.5% with equal segments | ladder taps at equal steps of predicted ln f (`sylrosc/ladder.py` from `make predict`); trim.step_pct (own row trim_step <= 2%) at every corner | yes |
| R11 | CI over 120 minutes on 2 cores | rail from its settled value, ring from a single-edge .ic, search from the predicted code, 10 cycles; README table of bench run times; `.ci/run` prints them | yes |
| R12 | LDO phase margin ~46-53 deg at least load | Miller Cc with nulling Rz (`cells/sylrosc_ldo.spice`); ldo_phase_margin at codes 0 and 63; fault `tests/faults/no_miller_cap.patch` | yes |

## Second review of the plan (cases found by reading; each checked here by the shortest run)

| case | finding (short) | what was run | outcome | guarded by |
|---|---|---|---|---|
| 1 | averaging G along the static transfer curve predicts a frequency several times too low | square-law (level-1) inverter ring and the real stage at tt, 0/27/70 C, 0.75-1.10 V, every estimate against the ring's transient (`python3 -m sylrosc.char`) | held, and worse for the Schmitt stage: mean G < 0, a negative frequency; square-law ring 0.107 of the transient. The suggested phase average gave 2.4-2.6x (square-law 1.49). Fixed by the quasi-static ring model on the characterisation's current table (`qs`): 1.16-1.21x at tt, 1.000 on the square-law ring; its measured error is the ladder range's margin | pytest `tests/test_char.py` (square-law ring of known frequency: every method, `qs` within 5%); `make predict` |
| 2 | trim logic hangs or keeps a wrong code if EN is low during a count | nothing: the logic is not built | not built yet | rule and case in `signoff/pending` (`logic_en_abort`): EN into sylrosc_trim, EN low aborts at once, restart from the MSB after 20 us of EN high; RTL bench cases at START and inside a window |
| 3 | the ring clamp may release at 0.6 V before the ring can hold one edge | whole-macro transients at every corner, codes 0 and 63, and two seeded random ring states at sf_cold code 0 (rdy helper's decks, 2026-12-25) | held for the plan's first timer (released at a 0.83 V rail of 1.03 V at ff_hot, and after 20 us at ss_cold). Fixed: rdy waits for the loop to close (fb against VREF), then a 1.4-2.7 us timer; one edge at rdy everywhere. The plan's "rail settled then 13 stage delays" is still missed by 0.56-0.66% of rail at sf_cold code 63 and ff_hot (listed in `docs/notes.md`) | own row startup_one_edge (startup.first_ratio >= 0.6: the first CLK period after each rdy rise against the settled one; three edges would give ~0.33), every corner, codes 0 and 63, one seed each; the startup row; startup_mismatch (10 samples) pending |
