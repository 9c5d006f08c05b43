===================
Design review cases
===================

The four cases of issue 6 ("Cases from a second review of the plan"), each held against the plan
("murocor: architecture"). All four hold for the plan as written. Only case 3 could be shown on
what is built so far (by a sign-off run, below); the parts the other three concern are not built,
so nothing was simulated for them. A part that is not built yet carries its rule here and a row on the pending list, under the
key given.

1. Die libraries named by die number only
=========================================

The case: two estimates of die 2 (from another campaign, or from ``inverse`` instead of ``mle``)
write the same library name, the same per-cell char file and the same netlist folder. Where it
bites: the architecture, section 4. char, and sections "Netlists" and "Sign-off and gates". A merge
can then mix cells of two different dies, and sign-off still passes, because each cell is checked
against its own overwritten netlist. The rule: char and netlist folders are keyed by campaign,
method and estimate hash, and each cell file stores that hash. The merge refuses cells whose hashes
or offsets differ, and only the main campaign's ``mle`` estimate may fill the die 2 sign-off paths.
In place today: the char file records ``estimate_sha256``, and the merge refuses cells whose
estimate hash or offsets differ.

Status: not built yet for the folder keying (``plan:char:die-keying``).

2. Reset checks of the synchroniser with no transistor failing point
====================================================================

The case: in the two-stage synchroniser, the second flop's D is 0 when reset is released, and the
registers behind it are released by that flop's clock-to-Q. Bisecting the reset port's timing
therefore finds no failing point for those RESET_B pins. Where it bites: the architecture, section
5. correlate (transistor level and timed paths). The timed-path gate needs a real value for every
constraint. The rule: every checked RESET_B pin gets its own transistor bench. It breaks the pin's
D and reset connections, holds D at 1, and sweeps the reset edge against that pin's clock with the
path's slews and loads.

Status: not built yet (``plan:correlate:recovery-bench``).

3. No setup, hold or D-to-Q arcs
================================

The case: the char groups have no setup or hold on D, and no D-to-Q delay for the transparent
latch. Since no table is copied from the shipped library, OpenSTA then sees no check at D and no
path through the open latch, and the own gates still pass. Where it bites: the architecture,
section 4. char, Groups. The rule: setup and hold on D are characterised for every cell (on the
falling GATE edge for the latch), as are the latch's D-to-Q delay and transition. The unseen-point
and timed-path gates include them.

Shown: ``signoff run signoff/murocor.toml`` on murocor_nom (2026-12-19, before the fix) noted
"arcs that the library leaves out: sg13g2_dfrbp_1 (setup of D, hold of D)"; sign-off only notes
this for Liberty from a characteriser, so nothing failed on it.

Fixed in part: murocor char now measures setup_rising and hold_rising on D of sg13g2_dfrbp_1
(rise and fall constraint, the kit's 4x4 constraint grid, bisected to 0.1 ps with 15 skews a
deck; the least skew at which Q ends at the captured level within the relaxed clock-to-Q plus
10%). In the sign-off run of 2026-12-19 its arcs check passed 35 of 35 items, those on setup and
hold among them, and the constraints lay 4.6% from the kit's at the median. One setup point is
checked against a separate deck on the kit's own cell
(tests/test_char.py::test_a_setup_point_against_a_hand_written_deck: 3 ps more setup passes,
3 ps less does not).

Status: fixed for sg13g2_dfrbp_1; still open for the other cells, the latch's D-to-Q arc and the
gates (``plan:char:setup-hold``, ``plan:char:latch-d-to-q``).

4. Campaign names without sensor set or stage count
===================================================

The case: Table III needs two 31-die global-only campaigns, one for the best set and one for the
worst. A CI-scale run can follow a paper-scale one. Both pairs get the same campaign name, so the
second run overwrites the first's die files and estimates. Where it bites: the architecture,
sections "Words" (campaign), 2. fab and "The paper, recomputed". The rule: a campaign name carries
a short hash of all resolved inputs (stages, set, supplies, corner, sigmas, instances, seed). fab
stores those inputs and refuses a folder whose stored inputs differ.

Status: not built yet (``plan:fab:campaign-hash``).
