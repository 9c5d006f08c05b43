# murocor

murocor answers one question for a design group: can ring-oscillator sensors on a die predict
that die's reset and clock-pulse timing better than the nominal library? It is a Python kit
(NumPy, SciPy, pandas, matplotlib, liberty-parser, jinja2, pytest) that drives ngspice in batch
mode on IHP SG13G2, estimates each die's global Vth and L offsets and their random spread by
maximum likelihood, writes per-die Liberty for flip-flops and latches, and checks it against SPICE
with Yosys and OpenSTA. The method follows "Device-Parameter Estimation with On-chip Variation
Sensors Considering Random Variability".

The reference manual, doc/manual.rst, describes the flow, every command and option, the files,
the deck templates, the Liberty written and the checks with their limits.

## Set-up: two commands

On a fresh machine of this project's kind (ngspice, Yosys, OpenSTA, `signoff` and the IHP SG13G2
kit in `$PDK_ROOT`, default /opt/pdk), from the project's root:

    make run      # the main job at CI scale: char of the nominal library's first cell, the
                  # sensors at 21 stages, the two fab campaigns, the committed sensor
                  # model's check on the main campaign's dies, and mle and inverse on every
                  # die of both campaigns
    make check    # make run, the tests, the unseen-point gate, the estimate bar,
                  # `signoff run signoff/murocor.toml`, and the pending list

Both first make a venv in .venv with Python 3.11 and install the project into it from PyPI
(`pip install -e ".[test]"`); nothing else is installed by hand. `make` stops with an error naming
any of ngspice, yosys, sta or signoff that is missing. `make check` fails on a failed test, a miss
of the sensor model's check or of the unseen-point gate, a miss of the estimate bar that does
not stand on signoff/pending (or a bar met while its row still stands), or a SIGNOFF FAIL. It ends
with one line giving its core-minutes and the seconds of a reference deck. reports/bench.md gives
the clean-clone runs of `.ci/run` with their steps; the pair at commit ac23564 took 34.8 minutes
and 172.6 core-minutes on 8 cores and 79.1 minutes and 148.8 core-minutes on 2 cores (the
reference deck at 2.98 and 3.84 s), while the same decks at commit 1deac75, on the fastest day yet
measured, took 15.3 minutes and 69.8 core-minutes on 8 cores and 35.4 minutes on 2.

`JOBS=N` sets the ngspice runs and test workers at once (`make run JOBS=2`); it defaults to the
core count. Each step prints a progress line every 5% of its decks, and a rerun simulates only
what changed: results are cached in build/cache/ and a stopped run keeps every deck that finished.

## The commands

    murocor sensors --stages 101 --vdd-from-liberty  [--scale ci|paper --set-size 4 --jobs N]
    murocor fab --chips 3 --instances 100 --seed 11  [--scale ci|paper --sets estimation --global-only]
    murocor estimate --train | --check-model         [--scale ci|paper --set estimation --seed 11]
    murocor estimate --method mle,inverse            [--campaign main,global-only --set estimation --est est]
    murocor char --die nominal --cells sg13g2_dfrbp_1 [--groups delay,recovery --jobs N]
    murocor correlate ...                            not built yet (exits 2)

`murocor COMMAND --help` gives every option with its default, and every name, count and option
is checked before the first deck (reports/bad_input.md lists the inputs tried and what each gets).
`make model`, `make paper`, `make sensors-study`, `make ring-check` and `make grid-study` run the
studies outside CI, whose results are committed or reported; the manual's "The flow" lists every
target.

## Sign-off

`signoff` (on the machine's PATH) is a tool this project needs: it judges the written Liberty
against fresh ngspice runs of the kit's own SPICE. Its last line decides, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item stands on signoff/pending
with its reason; `make check` prints that list. signoff/murocor.limits.toml and
signoff/murocor-die.limits.toml are locked copies of the specification's limits
(`signoff lock` compares them).

signoff/pending is the one list of unmet figures and of every cell, arc, command, study, gate and
fault of the design not built yet; it is empty only when all is built.

## Documents

- doc/manual.rst: the reference manual
- doc/design_review.rst: every finding of the design reviews, with what was built and the test or
  run that covers it
- reports/: short reports of the runs (bench, char, sensors, ring check, fab, estimate, paper, bad
  input), each naming the run that made it
