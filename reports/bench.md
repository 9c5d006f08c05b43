# Bench: decks, seconds a deck and core-minutes, by step

Each figure names the run that made it. A run "at commit X" was made on the working tree that was
then committed as X; a clean-clone run says so. Seconds are ngspice's wall seconds per deck, each deck on
one thread (`.options num_threads=1`), so their sum is core-seconds.

## char, murocor_nom, sg13g2_dfrbp_1 (issue 2)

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

## make check (issue 2)

`signoff run signoff/murocor.toml` at commit 6d57905, on the same machine after that run: 10 min 4 s wall, of which
584 s are its faults check (the XP7 fault's build reruns char for the cell in a copy of the project;
in that run it used about one core) and 19 s its arcs check. pytest: 41 tests in 47 s. Since setup
and hold were added, the XP7 fault's build reruns only the delay groups (`make char
CHAR_GROUPS=delay`): setup and hold would add about an hour on one core, and the fault concerns
RESET_B to Q.

## sensors (issue 3)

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

## The whole of `.ci/run` (issues 2 and 3)

`bash .ci/run` on a clean clone of main (commit 9639284) with the specification's lock beside it,
an empty HOME and cold caches, on an 8-core machine while a niced 101-stage sensors
run used what the CI left: about 24 minutes wall (venv and pip install; char with setup and hold;
sensors at 21 stages, 47.9 core-minutes; pytest, 61 tests in 94 s; `signoff run`, whose faults
check took 453 s). Its last sign-off line: SIGNOFF PASS murocor. The core-minutes of the whole
run were not totalled.

## The whole of `.ci/run` at commit ca1dcf5 (issue 8)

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

## The whole of `.ci/run` at commit a7885ed (issue 9)

The same recipe at commit a7885ed, on the same machine, with nothing else running: 2805 s wall,
exit 0, last sign-off line SIGNOFF PASS murocor.

| step | decks | figure |
|---|---|---|
| char, sg13g2_dfrbp_1, delay and setup/hold groups | 276 | 5318.9 core-seconds (88.6 core-minutes) |
| sensors at 21 stages | 275 | 91.2 core-minutes |
| pytest | | 292 tests in 371 s wall |
| `signoff run signoff/murocor.toml` | | arcs 35 of 35 in 24 s; faults 2 of 2 in 877 s |

pytest grew by 139 tests and 156 s since ca1dcf5. Of that, the two hand-written decks this issue
added at 1 ps steps take most. In `pytest --durations=15` on a checkout of a7885ed (with only the
sizes-file message of the next commit added) and its cache warm, the hold deck (D rising and
falling, six copies of the cell) took 81 s and the setup deck of D falling 34 s, each on one
core, and the leakage and capacitance decks took 7 and 5 s. The core-minutes of the whole run
were not totalled.
