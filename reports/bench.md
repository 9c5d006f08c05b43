# Bench: decks, seconds a deck and core-minutes, by step

Each figure names the run that made it. A run "at commit X" was made on the working tree that was
then committed as X; a clean-clone run says so. Seconds are ngspice's wall seconds per deck, each deck on
one thread (`.options num_threads=1`), so their sum is core-seconds.

## A slow day: commit ac23564 on 8 and on 2 cores (2026-12-22)

Commit ac23564 changed documents alone, so its decks are those of 1deac75. A clean clone ran `bash
.ci/run` on the 8-core machine with an empty HOME, CI=true and nothing else running, from 05:58 to
06:33 UTC, and a second clean clone ran `taskset -c 0,1 bash .ci/run` right after, from 06:37 to
07:56 UTC. Both exited 0 with 833 tests passed and 1 listed miss, the unseen-point gate's 15 points
within, the estimate bar met (0.19 and 0.17 mV) and `SIGNOFF PASS murocor` (arcs 40 of 40, faults
5 of 5).

| step | target, core-minutes | decks | 8 cores: core-minutes | 2 cores: core-minutes |
|---|---|---|---|---|
| char, sg13g2_dfrbp_1, every group | 36 | 1058 | 55.5 | 39.7 |
| sensors, 21 stages | 15 | 155 | 32.9 | 24.5 |
| fab, main campaign c3-i20-s11-r35-23f494 | 29 with the next | 244 (9 from the cache) | 44.4 | 40.5 |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | | 124 (13 from the cache) | 20.7 | 17.9 |
| pytest | 11 with install | 833 tests and 1 listed miss | 184 s wall on 8 workers | 378 s wall on 2 workers |
| sign-off's faults check, one core | under 300 s | | 296 s wall | 291 s wall |
| `make check` in all | 110 (150 bound) | | 172.6, 34.8 minutes wall | 148.8, 79.1 minutes wall |

The reference deck took 2.98 s after the 8-core run and 3.84 s after the 2-core one. On 8 cores
the steps took 2.1 to 3.1 times their core-minutes at 1deac75 (the table below) while the
reference deck alone took 1.72 times as long, so scaling by the reference deck, which gave about
141 core-minutes for a day like ff4ab0e's, does not hold: with the reference deck at 2.98 s,
faster than ff4ab0e's 3.50 s, `make check` took 172.6 core-minutes on 8 cores, over the bound of
150, and on 2 cores `.ci/run` took 79 minutes, over the budget's 60.

## Budget round 2: the model's check on fab's dies and one recovery and removal search (commit 1deac75)

Two clean clones ran `bash .ci/run` back to back on the 8-core machine with nothing else running,
each with an empty HOME and cold caches: commit e02327f (before this round) from 22:22 to 22:39,
then commit 1deac75 (after it) from 22:40 to 22:55 UTC on 2026-12-21. Both exited 0 with `SIGNOFF
PASS murocor` (arcs 40 of 40, faults 5 of 5 in 144 s each) and the estimate bar met. The reference
deck took 1.74 and 1.73 s, so the day was the fastest yet measured on this machine (3.50 s at
ff4ab0e).

| step | target, core-minutes | before (e02327f): decks | core-minutes | after (1deac75): decks | core-minutes |
|---|---|---|---|---|---|
| char, sg13g2_dfrbp_1, every group | 36 | 1402 | 22.4 | 1058 | 19.0 |
| sensors, 21 stages | 15 | 155 | 10.2 | 155 | 10.7 |
| fab, main campaign c3-i20-s11-r35-23f494 | 29 with the next | 253 | 17.6 | 253 | 18.1 |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | | 137 | 10.0 | 137 | 9.8 |
| estimate: the model's check | 2 | 204 (the check chip) | 14.9 | 0 (fab's dies) | 0 |
| pytest | 11 with install | 774 tests | 62 s wall on 8 workers | 833 tests and 1 listed miss | 76 s wall on 8 workers |
| sign-off's faults check, one core | under 300 s | | 144 s wall | | 144 s wall |
| `make check` in all | 110 (150 bound) | | 87.1, 17.5 minutes wall | | 69.8, 15.3 minutes wall |

The difference of 17.3 core-minutes is mostly the check chip (14.9) and char's one recovery and
removal search (344 decks fewer, 3.4 core-minutes less for the whole cell). The ring decks are the
same in both and took within 5% of each other (0.8 core-minutes more after), and the tests ran 59
more cases. Scaled by the reference deck to ff4ab0e's day (3.50 s), the after
state would be about 141 core-minutes, under the bound of 150 and over the 110 of the user's 60
minutes on 2 cores.

A third clean clone of commit 1deac75 ran `taskset -c 0,1 bash .ci/run` right after, from 22:56
to 23:31 UTC, with an empty HOME: exit status 0, 833 tests passed and 1 listed miss in 159 s on 2
workers, `SIGNOFF PASS murocor` (faults 5 of 5 in 130 s), `make check: 66.6 core-minutes;
reference deck ring.ro1.1p20.s21.nom: 1.76 s alone`, 35.4 minutes of wall time. Char took 18.9
core-minutes, sensors 10.6, fab 17.3 and 9.3. Short test runs of another branch shared cores 4 to
7 of the machine during it, never cores 0 and 1. At ff4ab0e the same command took 1 h 48 min 44 s
and 206.6 core-minutes with the reference deck at 3.50 s.

The ring check of this round (`python -m murocor.ring_check --jobs 8` at commit 00e7900, outside
CI, reports/ring_check.md) adopted neither candidate reading, so the sensors and fab steps keep
their decks. Its 2795 decks took 623 core-minutes with the cache's recorded seconds, 444 of them
for the reference at the production step and at up to three halvings of it.

## The reference manual and the sensor model trained again (commit 4bea62a)

`bash .ci/run` on a clean clone of commit 4bea62a beside the specification's lock, with an empty
HOME and cold caches, on the 8-core machine with nothing else running: exit status 0, 773 tests
passed in 115 s, the check chip 8 of 8 within, the estimate bar met (0.19 and 0.17 mV), last
sign-off line `SIGNOFF PASS murocor` (arcs 40 of 40, faults 5 of 5 in 214 s). It ended with `make
check: 137.7 core-minutes (user+sys of every process it started); reference deck
ring.ro1.1p20.s21.nom: 2.30 s alone`, after 1523 s (25.4 minutes) of wall time.

| step | target, core-minutes | decks | core-minutes |
|---|---|---|---|
| char, sg13g2_dfrbp_1, every group | 36 | 1402 | 36.7 |
| sensors, 21 stages | 15 | 155 | 16.9 |
| fab, main campaign c3-i20-s11-r35-23f494 | 29 with the next | 253 | 32.1 |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | | 137 | 14.3 |
| estimate: the check chip, then mle and inverse on both campaigns | 2 | 204 | 20.3 for the check chip |
| pytest, 773 tests | 11 with install | | 115 s wall on 8 workers |
| sign-off's faults check, one core | under 300 s | | 214 s wall |

The decks are those of the runs below with new comment lines only (the deck headers), so every
step ran cold. The reference deck took 2.30 s against 3.38 and 5.08 s in the runs at fb57ee5 and
4c29fb7, and every step took 59% to 68% of its figure at 4c29fb7: this was a fast day on this machine,
not a faster flow. The fab rows count the cache's recorded seconds for the few decks the two
campaigns share.

The ring and chain templates are part of the sensor model's key, so their new headers made the
committed model stale. `make model` (`murocor estimate --train --scale ci`) trained it again on the
working tree above 5b84fe3 with the new templates, beside short test runs of 2 workers: 3480 ring
decks, 381.6 core-minutes, 48 minutes of wall time. The model it wrote, ci-estimation-fb8f5053296b,
has the coefficients, nominal frequencies and trained box of ci-estimation-f666ae647e15 that it
replaced, value for value.

## The budget at CI scale with the estimators (commit 4c29fb7)

`bash .ci/run` on a clean clone of commit 4c29fb7 beside the specification's lock, with an empty
HOME and cold caches, on the 8-core machine with nothing else running: exit status 0, 743 tests
passed in 157 s, the check chip 8 of 8 within, the estimate bar met (0.19 and 0.17 mV), last
sign-off line `SIGNOFF PASS murocor` (arcs 40 of 40, faults 5 of 5 in 331 s). It ended with `make
check: 218.0 core-minutes (user+sys of every process it started); reference deck
ring.ro1.1p20.s21.nom: 5.08 s alone`, after 2611 s (43.5 minutes) of wall time.

| step | target, core-minutes | decks | core-minutes |
|---|---|---|---|
| char, sg13g2_dfrbp_1, every group | 36 | 1402 | 53.9 |
| sensors, 21 stages | 15 | 155 | 27.8 |
| fab, main campaign c3-i20-s11-r35-23f494 | 29 with the next | 244 | 48.5 |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | | 124 | 24.0 |
| estimate: the check chip, then mle and inverse on both campaigns | 2 | 204 | 34.3 for the check chip |
| pytest, 743 tests | 11 with install | | 157 s wall on 8 workers |
| sign-off's faults check, one core | under 300 s | | 331 s wall |

The reference deck took 5.08 s against 3.50 s in the run at ff4ab0e (167.3 core-minutes) and
2.18 to 4.00 s in the runs before it, and the unchanged char decks took 53.9 core-minutes against
40.5 there, so this was the slowest day yet measured. Scaled by the reference deck to ff4ab0e's
day the run comes to 150.2 core-minutes, at the CI sample's bound of 150. On 2 cores it projects
to about 112 minutes (212.5 core-minutes outside sign-off's faults check halved, plus that check's
5.5 minutes on one core), inside the workplace's 120-minute stop but not with the room the bound
is meant to leave. The faults check went past its 300 s for the first time (185 to 246 s in the
runs before). The two new faults run their own tests through `make own-test`, and those two took
16 s together when `signoff run --only faults` was run on them alone on a working tree between
commits 2c9af55 and fb57ee5, so they account for a small part of the rise.

The next clean-clone run, of commit fb57ee5 (the Liberty header read, the vectorised gradient,
`make bar` without its own `make run`, this section's first table and the README), ran the same
way: exit status 0, 750 tests passed in 158 s, the bar met with the same figures, `SIGNOFF PASS
murocor` (faults 5 of 5 in 288 s), `make check: 228.1 core-minutes`, reference deck 3.38 s, 2411 s
(40.2 minutes) of wall time. The unchanged decks took longer again: char 60.1 core-minutes, sensors
30.1, fab 49.5 and 24.8, the check chip 38.6. The reference deck, timed alone at the end, was not
slow this time, so on this machine the day's slowness shows under a full load of 8 ngspice runs
and not in one deck alone; scaling by the reference deck does not hold for these two runs. On 2
cores the run projects to about 117 minutes (223.3 core-minutes outside the faults check halved,
plus its 4.8 minutes), close to the workplace's 120-minute stop.

Right after it, a clean-clone run of ff4ab0e, the last commit before the estimators, ran the same
way for a same-day comparison: exit status 0, `SIGNOFF PASS murocor` (faults 3 of 3 in 272 s), `make
check: 191.2 core-minutes`, reference deck 3.50 s, 2124 s (35.4 minutes) of wall time. Its decks,
which the estimators did not change, took less than the same decks in the run at fb57ee5 just before:
char 47.6 against 60.1 core-minutes, sensors 21.9 against 30.1, fab 42.2 and 19.7 against 49.5
and 24.8, the check chip 32.5 against 38.6, 39.2 core-minutes in all. The whole runs differ by
36.9 (228.1 against 191.2), so the difference lies in those decks' run-to-run spread, and these
two runs show no cost of the estimators' own that stands out of it.

What the estimators add, measured on the same machine with nothing else running, each the median of
three whole-process runs on the warm build of the working tree above 4c29fb7:

| command | CPU seconds |
|---|---|
| `murocor estimate --method mle,inverse --campaign main,global-only --scale ci` (34 dies of mle, 6 starts each, and 34 of inverse) | 24.9 |
| `python -m murocor.estimate.bar` | 1.3 |

`make run` runs the estimators once and `make check` runs `make run` twice (for the tests and the
unseen-point gate), and the own tests of the estimators and their reports add about 100 tests.
Against that, every process that needs the supplies of the shipped Liberty (sensors, both fab
campaigns, each estimate command, every pytest worker and many tests) parsed six Liberty files
whole. They are now read from each file's library header with its braces checked: timed side by
side in one run, three runs each, 0.39 against 14.39 CPU seconds a process (a ratio of 0.027).

## The budget at CI scale with the model check (commit 59ba2be)

`bash .ci/run` on a clean clone of commit 59ba2be beside the specification's lock, with an empty
HOME and cold caches, on the same 8-core machine with nothing else running: exit status 0, last
sign-off line `SIGNOFF PASS murocor` (arcs 40 of 40, faults 3 of 3 in 185 s), 639 tests passed in
111 s. It ended with `make check: 152.2 core-minutes (user+sys of every process it started);
reference deck ring.ro1.1p20.s21.nom: 2.18 s alone`, after 1656 s (27.6 minutes) of wall time.

| step | target, core-minutes | decks | core-minutes |
|---|---|---|---|
| char, sg13g2_dfrbp_1, every group | 20 for this cell | 1402 | 43.0 |
| sensors, 21 stages | 10 | 155 | 16.3 |
| fab, main campaign c3-i20-s11-r35-23f494 | | 244 | 29.5 |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | | 124 | 16.7 |
| estimate: the check chip against the committed model | 12 | 204 | 29.1 (8.6 s a deck) |
| pytest, 639 tests | 6 with install | | 111 s wall on 8 workers |
| sign-off's faults check, one core | under 300 s | | 185 s wall |

The check chip is new in this run and accounts for most of the rise from 109.2 to 118.2
core-minutes in the clean-clone runs at 798ddd2 and 476d6fd. Its decks took 8.6 s each here
against 7.0 s in the run below, and char's 1402 decks, unchanged since the constraint searches,
took 43.0 core-minutes against 33.5 and 39.6 in those runs. The same decks vary by up to 25%
between runs on this machine. On 2 cores the run projects to about 78 minutes (the 149.1 core-minutes outside sign-off's faults check halved, plus
that check's 3.1 minutes on one core), over the 60 the budget allows and inside the workplace's
120-minute stop.

The next clean-clone run, of commit 7b8b65f (the same decks; this section's first table, the
README and the pending list added), ran the same way with nothing else on the machine: exit
status 0, `SIGNOFF PASS murocor` (faults 3 of 3 in 220 s), 639 tests passed in 93 s, `make check:
124.3 core-minutes`, reference deck 3.10 s, 1423 s (23.7 minutes) of wall time. Char took 34.4
core-minutes, sensors 13.1, fab 24.5 and 11.7, and the check chip 22.8 (6.7 s a deck). On 2 cores
that projects to about 64 minutes. The two runs thus put the whole at 124.3 to 152.2 core-minutes
and 64 to 78 minutes on 2 cores, and the budget stays on signoff/pending with these figures.

## The sensor models

`make model` trains the g and h models of the estimation set at CI scale outside CI; `make run`
simulates the check chip against the committed model on every landing. Both figures come from
runs on the working tree above commit 4b6c72a, the one that became commit 59ba2be, on the decks
as committed: `murocor estimate --train --scale ci --jobs 8` with cold decks, while short test runs
shared the machine (load 8 to 9 on 8 cores), then `murocor estimate --check-model --scale
ci --jobs 8` with nothing else running. Seconds are ngspice's, summed over the decks from the
cache's records.

| run | decks | seconds a deck | core-minutes |
|---|---|---|---|
| `make model`: cubic points, one deck a sensor at sigma_R = 0 | 280 | 5.98 | 27.9 |
| `make model`: 14 training chips (stream 3), 50 samples of 4 sensors | 2800 | 7.43 | 346.6 |
| `make model`: 2 held-back chips (stream 5) | 400 | 7.47 | 49.8 |
| `make model`, all | 3480 | 7.32 | 424.7 (7.1 core-hours, 53 minutes of wall time on 8 jobs) |
| `make estimate` (in `make run`): the check chip, 50 samples of 4 sensors | 200 | 7.02 | 23.4 |
| `make estimate`: the 4 nominal rings it checks against the model | 4 | 6.0 | 0.4 (cached in that run) |

The check took 23.8 core-minutes here and 29.1 in the clean-clone run above, against its target of
12 and the 20 that the routes in hand were expected to reach. Its 200 decks are what the check asks for (50 samples of each of the 4
sensors), and a sample deck writes every stage flat with its own offsets, which costs 17 to 24%
more than a deck of global offsets (7.0 to 7.4 s against 6.0 s above). The ring deck itself was
not made faster for the model: its reading (2 periods dropped, 3 counted) is the one kept after
`make ring-check`, where the shorter every-stage reading missed its 50 ppm limit (see "Ring decks:
the reading and three levels, checked"). The step stands with the rest of the budget on
signoff/pending, in the row `plan:budget:make-check`.

## The budget at CI scale with three levels and KLU (commits d670c06 and e14d3de)

`make check` aims at 110 core-minutes in all, so that a 2-core machine ends it within 60 minutes,
and sign-off's fault builds run on one core on every machine. The table sets each step of the
clean-clone run at commit d670c06 (before) beside the one at commit e14d3de (after). Both are
`bash .ci/run` on a clean clone of main beside the specification's lock, with an empty HOME and
cold caches, on an 8-core machine (Intel Xeon at 2.00 GHz). The figures of d670c06 are those its
steps printed; for the run at e14d3de the machine was shared during its first ten minutes, while
char ran, with a test run of another checkout (load 3 to 10 on 8 cores).

| step | target, core-minutes | decks before | seconds a deck before | core-minutes before | decks after | seconds a deck after | core-minutes after |
|---|---|---|---|---|---|---|---|
| char, sg13g2_dfrbp_1, every group | 35 with the whole CI sample | 276 | 17.7 | 81.3 | 276 | 14.2 | 65.5 |
| sensors, 21 stages | 10 | 275 | 9.4 | 43.2 | 155 | 7.7 | 19.8 |
| fab, main campaign c3-i20-s11-r35-23f494 | | 244 | 8.3 | 33.8 | 244 | 6.3 | 25.8 |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | | 124 | 9.1 | 18.9 | 124 | 6.5 | 13.4 |
| fab, both | 25 | 368 | | 52.7 | 368 | | 39.2 |
| pytest | 6 with install | 385 tests | | 385 s wall, serial | 481 tests | | 120 s wall on 8 workers |
| sign-off's faults check, one core | under 300 s | | | 632 s wall | | | 214.5 s wall |

Steps before and after ran the same decks but where the commits between them changed them.
Sensors take each k
from three levels (-1, 0 and +1 sigma_G of one parameter) instead of five, 9 ring decks a sensor
instead of 17, adopted after `make ring-check` (below). The RESET_B-to-Q decks solve with KLU
(below). The XP7 fault's build measures the 7 RESET_B decks of the patched cell
(`make char CHAR_GROUPS=reset`) instead of its 16 delay decks. fab ran the same 368 decks, and its
seconds a deck fell from 8.3 and 9.1 to 6.3 and 6.5 with no change to its decks but the window's
end (7 periods instead of 6, which `autostop` never reaches on a ring that runs). The same decks
vary that much from run to run on this machine: the fab decks at commit 9aa294b took 10
core-seconds on average, and the next clean-clone run, at commit 585ee0d with nothing else
running, took 30.8 and 14.3 core-minutes for the two campaigns (7.6 and 6.9 s a deck), 18.5 for
sensors, 48.5 for char, and 121.7 core-minutes for the whole of `make check` (reference deck 2.09 s
alone, sign-off's faults check 206 s, exit 0, SIGNOFF PASS murocor).

The whole run at e14d3de took 1398 s wall (23 min 18 s) and ended with `make check: 117.9
core-minutes (user+sys of every process it started); reference deck ring.ro1.1p20.s21.nom: 2.87 s
alone`. Its exit status was 0, its last sign-off line `SIGNOFF PASS murocor`, with arcs 35 of 35
and faults 2 of 2 (XP7 caught by arcs on RESET_B to Q fall, 367.7 ps in the table against 303.3 ps
from ngspice). The run at d670c06 came to 225 core-minutes (the shell's user and system time) in
50 minutes of wall time in another clean-clone run of that commit; its reference deck was not
timed.

On 2 cores the run projects to about 61 minutes: the 114.3 core-minutes outside sign-off's faults
check halved, plus that check's 3.6 minutes on one core. A machine whose reference deck takes
longer than 2.87 s scales both by the ratio.

Targets missed, and why:

- The whole run, 117.9 against 110 core-minutes. It is still over while sensors and fab are.
- Sensors, 19.8 against 10. The every-stage ring reading, which a probe put at 0.58 to 0.67 of a
  ring deck's time, was not adopted: it missed the 50 ppm limit on one deck of 332 (below).
- fab, 39.2 against 25, for the same reason: its 368 decks are ring decks read the earlier way.

These figures stand on signoff/pending in the row `plan:budget:make-check`.

## The budget at CI scale after the constraint searches (commit 798ddd2)

`bash .ci/run` on a clean clone of commit 798ddd2 beside the specification's lock, with an empty
HOME and cold caches, on the same 8-core machine with nothing else running, exit status 0, last
sign-off line `SIGNOFF PASS murocor` (arcs 40 of 40, faults 3 of 3). It ended with `make check:
109.2 core-minutes (user+sys of every process it started); reference deck
ring.ro1.1p20.s21.nom: 3.79 s alone`, after 1310 s (21.8 minutes) of wall time.

| step | target, core-minutes | decks | core-minutes |
|---|---|---|---|
| char, sg13g2_dfrbp_1, every group (recovery, removal and min_pulse_width now among them) | 20 for this cell | 1402 | 33.5 |
| sensors, 21 stages | 10 | 155 | 14.3 |
| fab, main campaign c3-i20-s11-r35-23f494 | | 244 | 28.4 |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | | 124 | 15.4 |
| unseen-point gate (15 points) | | 128 | 2.8 |
| pytest, 576 tests | 6 with install | | 90 s wall on 8 workers |
| sign-off's faults check, one core | under 300 s | | 244 s wall |

The whole came to 109.2 core-minutes against 110, down from 117.9 at commit e14d3de although
char now measures three more groups, because the setup and hold search fell from about 58
core-minutes to 8.6. On 2 cores it projects to about 57 minutes: the 105.1 core-minutes outside
sign-off's faults check halved, plus that check's 4.1 minutes on one core.

The next clean-clone run, of commit 476d6fd (the same decks; a table lookup moved between modules,
tests and reports added), ran the same way with nothing else on the machine and came to 118.2
core-minutes in 22.6 minutes of wall time (reference deck 3.36 s, exit status 0, `SIGNOFF PASS
murocor`, 584 tests passed in 109 s, faults check 191 s): char 39.6 core-minutes (2376.5
core-seconds for the same 1402 decks), sensors 18.5, fab 27.3 and 14.5, the gate 2.7. The same
decks thus vary by about 10% between runs, more than the margin of the first run, and that run
projects to about 61 minutes on 2 cores. Char (33.5 to 39.6 against 20), sensors (14.3 to 18.5
against 10) and fab (41.8 to 43.8 against 25) are each over their own targets, and estimate, the
die library, the latch and correlate are not built and not in these figures. The budget therefore
stays on signoff/pending.

## Constraint searches and KLU in every char deck

Setup, hold, recovery, removal and min_pulse_width share one search (reports/char.md,
"Constraint searches"): 3 copies of the cell a deck, each round a 4-way split of a bracket taken
from the measured neighbours, to 0.1 ps. Before it, setup and hold alone took 256 decks of 15
copies from a bracket of -3 to +3 ns (64 points, 4 rounds), 58 CPU-minutes in the run at commit
9639284 and most of the 81.3 core-minutes that char took in the clean-clone run at commit d670c06
(276 decks in all, 17.7 s a deck).

Run: the whole cell, every group, cold, in two scratch build folders side by side on the decks as
committed at f8e3fba, 3 jobs each (`murocor char --die nominal --cells sg13g2_dfrbp_1 --jobs 3`),
one with `klu` on the `.options` line of every char deck as committed and one from a copy of the
sources with it taken out. Seconds are ngspice's, summed over the decks.

| group | points | decks | widenings | seconds a deck, KLU | core-minutes, KLU | core-minutes, without |
|---|---|---|---|---|---|---|
| clock-to-Q (and the 9 relaxed decks of the constraints) | | 16 | | 1.95 | 0.5 | 0.6 |
| RESET_B to Q and Q_N | | 7 | | 28.6 | 3.3 | 4.3 |
| pin capacitance and leakage | | 2 | | 9.8 | 0.3 | 0.3 |
| setup and hold, 4 x 4, 4 tables | 64 | 377 | 26 | 1.37 | 8.6 | 8.9 |
| recovery and removal, 9 x 9, both criteria | 162 | 689 | 16 | 1.42 | 16.3 | 17.1 |
| min_pulse_width, 9 slews, 6 cases | 54 | 311 | 24 | 1.29 | 6.7 | 6.8 |
| **the cell** | | **1402** | **66** | 1.53 | **35.8** | **38.1** |

Of the 2750 figures the cell's JSON holds (tables, side states, criteria, cases, capacitance,
leakage), 2728 came out the same with and without KLU, every constraint among them; the other 22
differ by 1e-7 ns at most (and leakage by 0.0001 pW). KLU is therefore kept in every char deck: it
took 0.94 of the cell's ngspice time, and 0.78 on the RESET_B decks of 40 copies.

The setup and hold search now takes 377 decks and 8.6 core-minutes instead of 256 decks and about
58, with the same definition. A point takes 7 rounds as the first of its table (6 for a pulse
width), 6 as one step from it, and 4 or 5 elsewhere, unless its bracket misses: 66 widenings in
all, 26 on the four setup and hold tables (64 points), 16 on recovery and removal (162 points) and
24 on the six pulse-width tables (54 points).

All of sg13g2_dfrbp_1's groups took 35.8 core-minutes against their target of 20 (the CI
sample's three cell libraries have 35 in the budget, set from this cell). Two things set it.
The recovery and removal tables need 9 x 9 points, not 4 x 4, for interpolation between points
to meet 5% or 2 ps (reports/char.md, "Added constraint grid points"), and the pulse widths 9
slews, not 4; on the shipped grids the constraint groups took 16.5 core-minutes (994 core-seconds
with their relaxed clock-to-Q decks, in a scratch run of those groups alone on the working tree
that became commit de1c1ee, before its first brackets were narrowed from +-3 ns to +-0.82 ns, 8
jobs). And each deck costs a fixed part before it simulates: with `.options acct`, one 3-copy
setup deck (D rising, both slews 0.0186 ns, of that working tree) took 1.71 s,
of which ngspice spent 0.83 s loading, expanding and parsing the netlist (every kit MOSFET is a
subcircuit that includes sg13g2_moslv_parm.lib and evaluates its parameters) and 1.07 s in the
analysis (0.97 s of it evaluating the devices, 300 time points). The same deck with one copy
took 0.56 s and with 7 copies 2.66 s (the least of three runs each). A bracket of 25.6 ps thus
costs 8 one-copy decks (4.5 s), 4 three-copy decks (5.0 s) or 3 seven-copy decks (8.0 s); the
3 copies, a 4-way split, were kept for the shorter chain of rounds at about 10% more ngspice
time than one copy. The figure stands on signoff/pending with the budget row.

## Ring decks: the reading and three levels, checked

`make ring-check` (`python -m murocor.ring_check --jobs 8`, not run by CI) writes
reports/ring_check.md; its run at commit d4c796d is the one quoted here. It ran 1041 decks: every
sensor's 17 decks at 21 stages, die 1's 20 random-offset samples of each estimation-set sensor
(main campaign) and the screening's weak-device points of ro4 and ro5 at 1.08 V, each read three
ways, and 4 more at half the time step for the one miss. Their ngspice time came to 41.6 core-minutes
as murocor reads them (2 periods dropped and 3 counted at stage 0's node), 25.1 read at every
stage (one dropped and one counted at each stage's node), and 188.7 with the reference (4 dropped
and 12 counted at stage 0's node).

| reading | largest dF change against the reference, ppm | at | decks beyond 50 ppm |
|---|---|---|---|
| murocor's (2 dropped, 3 counted at stage 0) | 32.8 | ro3@1.08, die 1 instance 4 | 0 of 332 |
| every stage (1 dropped, 1 counted at each) | 68.4 | ro2@1.20, Vth_p at -1 sigma_G | 1 of 332 |

The every-stage reading was therefore not adopted. On the one deck it missed, both readings were
run again with their nominal ring at half the time step (6.5 ps instead of 13 ps): there they lie
3.5 ppm apart. Halving the step moved that deck's dF by 87.6 ppm in the every-stage reading and by
152.5 ppm in the reference, so the reference moves more with the step there; the limit is set
against the reference, though, and it was not met.

Three levels against the four-level fit, from the decks as murocor reads them: every k of the 15
sensors lies within 2% (relative) or 0.01% per sigma_G of the fit (the largest difference 0.043%
per sigma_G, ro2@1.08's Vth_n, 0.32% of its k), and the estimation set and both Eq. (4) sets come
out the same. Three levels were adopted.

## RESET_B-to-Q decks with KLU

The 40-copy RESET_B deck at 0.174 ns slew, as char writes it, timed whole as a process with and
without `klu` on its `.options` line, three pairs alternated on the machine at load 5 to 6: cpu
seconds with KLU 23.9 / 28.6 / 35.1 (min / median / max), without it 35.9 / 36.6 / 40.3, a ratio
of 0.65 / 0.80 / 0.87. Every one of its 160 measures printed the same digits. `make char
CHAR_GROUPS=reset JOBS=7` at commit c02f9bc without KLU and again with it (commit aeb4994) wrote
the same 1400 values of the reset group (every table entry and side state of both arcs), in 349.1
and 257.2 core-seconds of ngspice for the 7 decks.

## char, murocor_nom, sg13g2_dfrbp_1 at commit 6d57905

Run: `rm -rf build && make run JOBS=8` at commit 6d57905, on an 8-core machine (ngspice-45,
ihp-sg13g2 in /opt/pdk), cold cache. Grid: the shipped 7 slews x (the shipped 7 loads + 3 added,
murocor/grid_points.json).

| decks | what one deck holds | seconds a deck | core-seconds |
|---|---|---|---|
| 7 clock-to-Q (one a CLK slew) | 10 copies of the cell, one a load, Q and Q_N both loaded | 7.8 to 10.1 | 61.5 |
| 7 RESET_B to Q / Q_N (one a RESET_B slew) | 40 copies: 4 side states (CLK, D) x 10 loads | 35.3 to 43.4 | 267.9 |
| 1 pin capacitance | 3 copies, one a pin | 0.85 | 0.85 |
| 1 leakage | 12 copies, one a state, each on its own supply, 2 us | 20.9 | 20.9 |
| **16** | | | **351.1 (5.9 core-minutes)** |

Wall time of `make run` (venv already made in the same command: first `pip install` included):
1 min 6 s; of the char step itself: 53 s on 8 workers. A rerun with the cache warm: 16 of 16 decks
from the cache in under 1 s.

Setup and hold on D (`make char JOBS=8` at commit 9639284, the 16 decks above from the cache, the
machine shared with two other runs):

| decks | what one deck holds | seconds a deck | CPU |
|---|---|---|---|
| 4 clock-to-Q (one a CLK slew of the constraint grid) | 1 copy, outputs at 1 fF: the relaxed delays | a few | |
| 256 setup/hold (64 points x 4 rounds) | 15 copies, one a skew | 12 to 16 with the machine shared | 58 CPU-minutes (user time of the command), 15 min 36 s wall |

## make check at commit 6d57905

`signoff run signoff/murocor.toml` at commit 6d57905, on the same machine after that run: 10 min 4 s wall, of which
584 s are its faults check (the XP7 fault's build reruns char for the cell in a copy of the project;
in that run it used about one core) and 19 s its arcs check. pytest: 41 tests in 47 s. Since setup
and hold were added, the XP7 fault's build reran only the delay groups (`make char
CHAR_GROUPS=delay`): setup and hold would add about an hour on one core, and the fault concerns
RESET_B to Q. Since commit d8f14e5 it measures the reset group alone.

## sensors at commit cc17804

Seconds a deck are ngspice's, from build/cache's record of each deck; core-minutes count every
deck of the step, whether this run simulated it or the cache served it. Same machine, at commit
cc17804.

| step | command | decks | seconds a deck | core-minutes |
|---|---|---|---|---|
| sensors at CI scale (in `make run` and `make check`) | `make sensors JOBS=8` | 275 (15 chains, 15 x 17 ring decks, 5 checks at 2 ps) | rings 4.4 to 53 (mean by type 5.5 for ro1 to 13.4 for ro5); chains 1 to 16.5 | 49.6 (a run with 98 decks to simulate took 3 min 23 s wall on 8 workers) |
| screening (not in CI; committed as murocor/ro_screening.json) | `python -m murocor.sensors --screen --jobs 8` | 531 | 10.6 to 79 (mean by type 13 for ro1 to 50 for ro5) | 272.5 |
| ro4/ro5 sizing sweep (not in CI; murocor/ro_sizes.json) | `python -m murocor.sensors --sweep --jobs 8` | 160 | about 19 to 29 for a nominal ring | 55.8 |

A ring deck's cost grows with the square of its stages (more devices, a longer period at the same
step); the 101-stage run is estimated at 12.98 core-hours by `--estimate-only`, which read low by
1.5x on the CI-scale run.

## The whole of `.ci/run` at commit 9639284

`bash .ci/run` on a clean clone of main (commit 9639284) with the specification's lock beside it,
an empty HOME and cold caches, on an 8-core machine while a niced 101-stage sensors
run used what the CI left: about 24 minutes wall (venv and pip install; char with setup and hold;
sensors at 21 stages, 47.9 core-minutes; pytest, 61 tests in 94 s; `signoff run`, whose faults
check took 453 s). Its last sign-off line: SIGNOFF PASS murocor. The core-minutes of the whole
run were not totalled.

## The whole of `.ci/run` at commit ca1dcf5

`bash .ci/run` on a clean clone of main at commit ca1dcf5, beside the specification's lock, with
an empty HOME and cold caches, on an 8-core machine (Intel Xeon at 2.00 GHz, one thread a core),
with nothing else running but short offline checks: 2591 s wall, exit 0, last sign-off line
SIGNOFF PASS murocor. Its steps, as they printed them:

| step | decks | figure |
|---|---|---|
| char, sg13g2_dfrbp_1, delay and setup/hold groups | 276 | 5357.5 core-seconds (89.3 core-minutes) |
| sensors at 21 stages | 275 | 91.4 core-minutes |
| pytest | | 153 tests in 215 s wall |
| `signoff run signoff/murocor.toml` | | arcs 35 of 35 in 23 s; faults 2 of 2 in 809 s |

The core-minutes of the whole run were not totalled. The decks are the same as in the runs above
(reports/sensors.md gives the same sensitivities to the last digit), but this machine runs each
deck about 1.5 to 2 times slower: the 21-stage ro1 ring at 1.2 V alone on the idle machine took
7.7 to 8.5 s (three runs of `ngspice -b` on the deck murocor writes), against a mean of 5.5 s
for ro1's decks above, and the mean ring deck of ro5 took 27.4 s against 13.4 s. An earlier run
of the same tests at commit facc3d4 stopped at pytest: its Ctrl-C test sent SIGINT to a child
that had inherited SIGINT ignored from the backgrounded CI shell; the test now restores the
default in the child.

## The whole of `.ci/run` at commit a7885ed

The same recipe at commit a7885ed, on the same machine, with nothing else running: 2805 s wall,
exit 0, last sign-off line SIGNOFF PASS murocor.

| step | decks | figure |
|---|---|---|
| char, sg13g2_dfrbp_1, delay and setup/hold groups | 276 | 5318.9 core-seconds (88.6 core-minutes) |
| sensors at 21 stages | 275 | 91.2 core-minutes |
| pytest | | 292 tests in 371 s wall |
| `signoff run signoff/murocor.toml` | | arcs 35 of 35 in 24 s; faults 2 of 2 in 877 s |

pytest grew by 139 tests and 156 s since ca1dcf5. Of that, the two hand-written decks at 1 ps
steps added in 8835b69 and a7885ed take most. In `pytest --durations=15` on a checkout of
a7885ed (with only the sizes-file message of the next commit added) and its cache warm, the hold deck (D rising and
falling, six copies of the cell) took 81 s and the setup deck of D falling 34 s, each on one
core, and the leakage and capacitance decks took 7 and 5 s. The core-minutes of the whole run
were not totalled.

## The shorter ring window, sensors and fab (commit 9aa294b)

Ring decks used to drop 2 periods, count 5 and run to 1.3 times the nominal ring's time. They now
drop 2 and count 3, read the 3 periods as one span between two rising crossings (a TRIG/TARG
measure, so the printed digits of two crossing times do not limit it), and end at the last
counted crossing (ngspice's `.options autostop`, which batch mode honours). The same deck timed
side by side, `ngspice -b` on the nominal ro2 ring at 1.20 V, 21 stages, as murocor writes it at
commit 1b211eb and at commit 9aa294b, alternated five times after a warm-up on an otherwise idle
machine: median 14.94 s before and 8.15 s after, a ratio of 1.95 (1.68 to 2.12).

Before it was adopted, the shorter window was checked on every sensor's 17 decks:
`murocor sensors --scale ci --vdd-from-liberty` with the new decks (the run of commit 9aa294b
below) against the run at commit 8835b69, compared by `python -m murocor.report_sensors --compare BEFORE AFTER` (ppm of frequency;
a dF change of 0.001% is 10 ppm).

| sensor | f0 before MHz | f0 after MHz | f0 change ppm | largest dF change ppm | at | within 50 ppm |
|---|---|---|---|---|---|---|
| ro1@1.08 | 715.0293 | 715.0338 | +6.3 | 12.4 | dF_l_n_-0.5 | yes |
| ro1@1.20 | 901.941 | 901.9431 | +2.3 | 8.5 | dF_l_p_-1 | yes |
| ro1@1.50 | 1339.696 | 1339.6954 | -0.4 | 9.4 | dF_vth_p_-1 | yes |
| ro2@1.08 | 132.769 | 132.7693 | +2.3 | 17.6 | dF_l_n_-1 | yes |
| ro2@1.20 | 182.5231 | 182.5219 | -6.6 | 22.6 | dF_l_p_-0.5 | yes |
| ro2@1.50 | 348.1334 | 348.1362 | +8.0 | 21.3 | dF_vth_n_-1 | yes |
| ro3@1.08 | 152.6275 | 152.6264 | -7.2 | 21.6 | dF_l_p_-1 | yes |
| ro3@1.20 | 194.5934 | 194.5934 | +0.0 | 12.5 | dF_vth_p_+1 | yes |
| ro3@1.50 | 312.6415 | 312.6417 | +0.6 | 24.4 | dF_l_p_-1 | yes |
| ro4@1.08 | 385.251 | 385.2493 | -4.4 | 6.8 | dF_l_p_-0.5 | yes |
| ro4@1.20 | 471.9751 | 471.9763 | +2.5 | 8.6 | dF_l_p_-1 | yes |
| ro4@1.50 | 660.9481 | 660.9524 | +6.5 | 9.8 | dF_l_p_+1 | yes |
| ro5@1.08 | 326.2949 | 326.2942 | -2.1 | 6.5 | dF_vth_p_-1 | yes |
| ro5@1.20 | 396.8336 | 396.8334 | -0.5 | 5.5 | dF_vth_n_+1 | yes |
| ro5@1.50 | 550.0689 | 550.0701 | +2.2 | 7.9 | dF_l_n_-1 | yes |

Largest dF change over every sensor: 24.4 ppm.

The window an earlier probe proposed, 1 period dropped and 2 counted, was tried first and not
adopted: read from two crossing times it moved dF by up to 69.4 ppm (ro3@1.08), and 3 of the 15
sensors went past 50 ppm. The table of other windows that stood here came from a script that was
not kept. `make ring-check` replaces it (see "Ring decks: the reading and three levels,
checked").

Sensors at CI scale with the new decks (`murocor sensors --scale ci --vdd-from-liberty --jobs 8`
on the tree committed as 9aa294b, part of the time beside two test runs of about 4 ngspice jobs
each): 260 ring decks simulated in 482 s wall, 57.9 core-minutes; with the 15 chains from the
cache, 59.0 core-minutes for the step's 275 decks. The same step took 83.0 core-minutes at commit
8835b69 and 91.2 in the clean-clone run at a7885ed.

fab at CI scale, the two campaigns of `make run`, at commit 9aa294b on the same machine with
nothing else running, each with its decks not yet in the cache:

| campaign | command | decks simulated | wall | core-minutes |
|---|---|---|---|---|
| main, c3-i20-s11-r35-23f494 | `murocor fab --scale ci --chips 3 --seed 11 --jobs 8` | 240 samples, 4 nominal rings | 339 s | 41.3 |
| global-only, c31-i20-s11-r0-g-3581ec | `murocor fab --scale ci --chips 31 --seed 11 --global-only --jobs 8` | 124 (nominal rings from the cache) | 196 s | 22.9 |
| **both** | | **368** | **535 s** | **64.2** |

Each printed its estimate before its samples ran: 0.65 and 0.34 core-hours, from the seconds of
its own nominal rings. A sample deck took 10 core-seconds on average (the estimation set's ro2,
ro3 and ro5 rings, 4 to 6 devices a stage, 21 stages, about 6 periods of 420 time points).

The budget's shares are not met: sensors took 44.4 core-minutes against 20 in the clean-clone run
at db07a26 below (59.0 in the run above, with other runs beside it), and fab 63.6 against 25 there
(64.2 above). Each step runs only the decks its outputs need (15 sensors of 17 decks with 5 step
checks, and 368 samples), and the one shorter window that would have met more of the share moved
figures past the 50 ppm limit above. Even with that window, sensors were estimated beforehand to
need at least 24 core-minutes, and fab with the Fig. 1 die at least 54.5. The Fig. 1 die now runs
in `make paper` (12.6 core-minutes at CI scale). With 8 decks at once a deck runs about 1.24
times slower than alone: the ro2@1.20 samples took 8.8 to 11.8 s (mean 10.1 s), against 8.15 s for
the nominal deck alone. The figures stand on signoff/pending in the row `plan:budget:make-check`.

## The whole of `.ci/run` at commit db07a26

The same recipe at commit db07a26 (a clean clone beside the specification's lock, an empty HOME,
cold caches, nothing else running): 2861 s wall, exit 0, last sign-off line SIGNOFF PASS murocor.

| step | decks simulated | figure |
|---|---|---|
| char, sg13g2_dfrbp_1, delay and setup/hold groups | 276 | 4948.5 core-seconds (82.5 core-minutes) |
| sensors at 21 stages | 275 | 44.4 core-minutes |
| fab, main campaign c3-i20-s11-r35-23f494 | 244 (240 samples, 4 nominal rings) | 43.0 core-minutes |
| fab, global-only campaign c31-i20-s11-r0-g-3581ec | 124 | 20.6 core-minutes |
| pytest | | 383 tests in 388 s wall |
| `signoff run signoff/murocor.toml` | | arcs 35 of 35 in 20 s; faults 2 of 2 in 822 s |

The ngspice decks of char, sensors and fab alone came to 190.5 core-minutes; pytest and sign-off
were not counted in core-minutes. Against the same run at a7885ed (2805 s), sensors took 46.8
core-minutes less and fab, new in this run, 63.6 more.

