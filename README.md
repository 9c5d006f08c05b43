# murocor

murocor answers one question for a design group: can ring-oscillator sensors on a die predict
that die's reset and clock-pulse timing better than the nominal library? It is a Python kit
(NumPy, SciPy, pandas, matplotlib, liberty-parser, jinja2, pytest) that drives ngspice in batch
mode on IHP SG13G2, estimates each die's global Vth and L offsets and their random spread by
maximum likelihood, writes per-die Liberty for flip-flops and latches, and checks it against SPICE
with Yosys and OpenSTA. The method follows "Device-Parameter Estimation with On-chip Variation
Sensors Considering Random Variability".

## Set-up: two commands

On a fresh machine of this project's kind (ngspice, Yosys, OpenSTA, `signoff` and the IHP SG13G2
kit in `$PDK_ROOT`, default /opt/pdk), from the project's root:

    make run      # the main job at CI scale (today: char of the nominal library's first cell,
                  # the sensors at 21 stages, the two fab campaigns, the check chip of the
                  # committed sensor model, and mle and inverse on every die of both campaigns)
    make check    # the tests, the unseen-point gate, the estimate bar,
                  # `signoff run signoff/murocor.toml`, and the pending list

Both first make a venv in .venv with Python 3.11 and install the project into it from PyPI
(`pip install -e ".[test]"`); nothing else is installed by hand. No Debian package is needed beyond
the tools the machine carries; `make` stops with an error naming any of ngspice, yosys, sta or
signoff that is missing. `make check` fails on a failed test, a miss of the sensor model's check chip or of the unseen-point gate, a miss of the estimate bar that does not stand on signoff/pending (or a bar met while its row still stands), or a SIGNOFF FAIL. With cold caches
`.ci/run` (that is, `make check`) took 43.5 and 40.2 minutes and 218.0 and 228.1 core-minutes on
an 8-core machine in the clean-clone runs at commits 4c29fb7 and fb57ee5, the first with the
estimators, on days when the unchanged decks ran 30% to 50% slower than in the runs before, which
took 23.7 to 31 minutes and 124.3 to 167.3 core-minutes; reports/bench.md names the runs with
their steps. On 2 cores the run at fb57ee5 projects to about 117 minutes. Each step prints a progress line every 5% of its decks (char's
constraint search one a round), and a rerun simulates only what changed.

`make check` runs `make test`, `make gate`, `make bar`, `make signoff` and the pending list one after the other, also under
`make -j`, because sign-off copies build/ for each planted fault and nothing may write there
meanwhile. `make test` runs `make run` first (under a minute when its decks are cached) and then
pytest with one pytest-xdist worker a job. The tests read the main job's outputs in build/ (char's
cell record, the sensors run and the model check's record) and write only into pytest's temporary folders, which are each
worker's own. A test that reads an output `make run` has not written, or one made from other
sources (another cell netlist, commit, char groups or sensors run key), fails with an error naming
`make run`.

`make check` ends with one line: its core-minutes (the user plus system CPU time of every process
it started and waited for, the venv's creation included) and the seconds of the reference deck, the
nominal ro1 ring at 1.20 V with 21 stages, simulated alone on one job outside the cache after
everything else. Both are kept in build/bench/check.json. Neither is a pass mark, but a reference
timing that is missing or can't be read fails `make check`.

`JOBS=N` sets the number of ngspice runs at once (`make run JOBS=2`) and of test workers; it
defaults to the core count, as each command's `--jobs` does. Zero or a negative count is refused. Other targets:
`make lib` rewrites every cell's Liberty from build/char/{lib}/{cell}.json and merges them into
build/lib/{lib}.lib (seconds, no ngspice); `make gate` runs the unseen-point gate on the written
library (recovery, removal and min_pulse_width read back at three points off each table's grid
against direct runs on the kit's SPICE, within 5% or 2 ps; build/unseen/); `make grid-study`
chooses the points added to the shipped grids again (hours, not run by CI); `make clean` removes
build/.

## The commands

    murocor sensors --stages 101 --vdd-from-liberty  [--scale ci|paper --set-size 4 --jobs N]
    murocor fab --chips 3 --instances 100 --seed 11  [--scale ci|paper --sets estimation --global-only]
    murocor estimate --train | --check-model         [--scale ci|paper --set estimation --seed 11]
    murocor estimate --method mle,inverse            [--campaign main,global-only --set estimation --est est]
    murocor char --die nominal --cells sg13g2_dfrbp_1 [--groups delay,recovery --jobs N]
    murocor correlate ...                            not built yet (exits 2)

`murocor COMMAND --help` gives every option with its default. Every name, count and option is
checked before the first deck, and a bad one ends the command with a one-line error
(reports/bad_input.md lists the inputs tried and what each now gets). Ctrl-C stops a run: the
decks that finished are cached, the running ones are dropped (never kept as failed), and a rerun
simulates only the rest.

`sensors` builds rings of ro1 (sg13g2_inv_1) to ro5 at the three supplies it reads from the
shipped Liberty, takes each one's frequency sensitivity to Vth_n, Vth_p, L_n and L_p (% per
sigma_G) as the central difference of dF at -1 and +1 sigma_G of that parameter alone, with the
curvature from the same three points (9 decks a sensor), and prints the set of `--set-size` sensors (at least four, one a parameter) with the
least angle RMSE of the paper's Eq. (4), the worst by the same measure, and the estimation set,
the one whose least-squares inverse turns an error in dF into the least error of Vth. Its outputs, sensitivity.csv, roset.json and
timestep.json, go to build/sensors/{key}/, where the key holds every input that shapes them
(stages, supplies, corner, types, set size), for example `s21-1p08_1p20_1p50-tt-ro1_ro2_ro3_ro4_ro5-n4`.
They are written together once every deck has run, so a failed run leaves the last good folder
as it was. `sensors` uses only sensors that passed the recorded screening
(murocor/ro_screening.json), which was run at the tt corner; another corner is refused until it
is screened there. The studies behind the designs are `make sensors-study` (the ro4/ro5 sizing
sweep, then the screening; not run by CI, results committed), and `python -m
murocor.report_sensors` writes reports/sensors.md from them.

A ring's frequency is the mean of 3 periods after 2 are dropped, read as one span at the
full-swing node of stage 0, and each ring deck ends at its last counted crossing (ngspice's
`autostop`). `make ring-check` (`python -m murocor.ring_check`, not run by CI) runs every
sensor's decks, die 1's samples of the main campaign and the screening's weak-device points of
ro4 and ro5 three ways: as murocor reads them, read at every stage (one period dropped and one
counted at each stage's node), and against 4 dropped and 12 counted periods. It also sets the
three-level k beside a least-squares fit through four levels. reports/ring_check.md holds its
tables; the every-stage reading was not adopted.

`fab` builds virtual dies 1 to `--chips`. Each die gets one global offset G on every transistor,
drawn with sigma_G (35 mV on Vth, 1 nm on L unless `--sigma-g-vth` or `--sigma-g-l` says
otherwise), and each ring instance a random offset on each transistor, with sigma_R
(`--sigma-r-vth`, `--sigma-r-l`), used at every supply of its RO type. Each sample is one ring
deck. The draws come from numpy's SeedSequence([seed, stream, die, RO type, instance]), stream 1
for G and 2 for instances, so they never depend on `--jobs` or on the order in which decks
finish, and `murocor.fab.offsets()` regenerates any instance's offsets. `--sets` names the sets
of the sensors run whose sensors are simulated (default: the estimation set), `--sensors` gives
an explicit list instead (either way every sensor must have passed the screening, and a
roset.json made on other ring designs than today's is refused), and `--global-only` sets sigma_R to 0, so one deck a sensor a die is
given to every instance. Results go to build/fab/{campaign}/ (campaign.json, die{k}.json and
die{k}.csv with sensor, instance, freq_MHz, dF_pct and status), where the campaign's name carries
its flags and a hash of every resolved input, for example `c3-i20-s11-r35-3f9a2c`. A folder of
other inputs is refused, never overwritten. A ring that does not finish its counted periods
within 4 times its nominal time is a stopped instance: its row is kept with no frequency, and
the die file counts it. The deck count and estimated core-hours are printed before the samples
run; `--estimate-only` stops there. `make run` runs the main campaign (3 dies, 20 instances,
seed 11) and the 31-die global-only campaign at CI scale. `python -m murocor.report_fab` writes
reports/fab.md from build/fab/.

`make paper` recomputes the paper's figures outside CI (`SCALE=ci` by default, `SCALE=paper`
overnight): today Fig. 1, one die at G = 0 with 50 (500) instances of ro1 and ro2 at 1.08 V,
written to reports/paper.md by `python -m murocor.report_paper`, and the fab campaigns, sensor
models and estimates of the Eq. (4) best and worst sets, which join the estimation set's in Tables
III to V of reports/paper.md. At CI scale the tables hold the estimation set alone.

`estimate --train` (`make model` at CI scale) fits each sensor's models on simulated chips: g,
the mean of its dF, a cubic in G (35 terms) plus sigma_R^2 terms, and h, its sigma, second order
in sigma_R with no term free of it (14 terms), after the paper's Eqs. (6) to (9). The cubic comes
from 70 points in G at sigma_R = 0 (the centre, each parameter alone at +-3 sigma_G and a Latin
hypercube of the dies' normal spread), the sigma terms from 14 training chips at G = 0 (each
parameter alone at 1 and 2 times its nominal sigma_R, each pair together at 1 time) of
`samples` instances each (50 at CI scale, 500 at paper scale), on seed stream 3, and two held-back
chips on stream 5 are only scored. Every deck comes from fab's writer and runner, so a rerun is
served by the cache. Results go to build/model/{key}/ (model.json, fit.json with each chip's
residuals and the standard error of each sample mean and sigma, samples.csv), and the CI-scale
model of the estimation set also to models/{key}.json, which is committed. The key is the scale
and set followed by a hash of every input that shapes the model: stages, sensors, supplies,
corner, sigmas, seed, the design, the ring reading, and the bytes of the deck templates, the
stage netlists, ngspice's version and the model files a ring deck includes. Training at CI scale
is 3,480 ring decks, several core-hours, so CI never trains. `estimate --check-model` (`make
estimate`, part of `make run`) reads models/{key}.json, refuses a missing one or one of another
key, scale or set with an error naming `make model`, simulates one chip on draws of its own
(stream 5, never used in training; 200 decks) and fails when a sensor's sample mean or sigma is
more than three standard errors (the chip's and the model's together) from the model. `python -m
murocor.report_estimate` writes reports/estimate.md from both runs.

`estimate --method` estimates every die of a fab campaign from the dF of one set's sensors
(`--set`, default the estimation set). `inverse` is the paper's Eq. (3): G = K+ mean(dF), with K
the set's slopes from the sensors run's sensitivity.csv (least squares where the set has more
sensors than parameters), and it gives no sigma_R. `mle` maximises the log-likelihood of Eq. (13)
over G and sigma_R with SciPy's L-BFGS-B, each sensor's dF normal with mean g and sigma h from the
sensor model, inside the model's trained box (G within +-3 sigma_G, sigma_R from 0 to 2 times
nominal). The reading's resolution, 0.005 % of dF (the ring check's 50 ppm), is added to h in
quadrature, so the likelihood stays finite at sigma_R = 0, where it reduces to Eq. (5). Six starts
are run (the inverse estimate and G = 0, each with every sigma_R at 0.5, 1 and 1.5 times nominal),
the highest likelihood wins, and ties go to the smaller parameters, so the order of the starts does
not matter. An estimate is `converged` only when SciPy reports success, a Newton step along the
curved directions would gain at most 1e-6 of log-likelihood, and the projected gradient along flat
directions and at the box's bounds is at most 1e-5 a sample (log-likelihood per sigma_G or per
nominal sigma_R, times the die's sample count). The gradient alone can't judge it at sigma_R = 0,
where the resolution makes the curvature steep. Its flags name a
parameter on a bound of the box, a flat likelihood (a curvature under 1e-9 of the largest, where no
standard error is given), starts of the best likelihood that end apart, and stopped instances left
out; the standard errors come from the curvature at the optimum.

`--campaign` takes a campaign folder's name under build/fab, or `main` (3 dies, 20 instances,
sigma_R nominal) or `global-only` (31 dies, sigma_R = 0) for the campaign of that shape at seed 11
that `make run` makes: of those holding every sensor of the set, the one with the fewest sensors
(campaigns of one shape share their draws). The CI-scale main campaign's mle on the estimation set
goes to est/die{k}.json and its inverse to est/die{k}.inverse.json, and every other campaign, set
or scale to est/{campaign}/{set}/{method}/die{k}.json (`--est` moves the folder), so a paper-scale
run never overwrites the files char reads. Each file holds the die, the
method, set and campaign, G (mV, nm), sigma_R and its standard errors (mle), the log-likelihood,
`converged`, the flags, and both fab files of the die with their sha256. The truth is not copied
in. A reader refuses an estimate whose fab files have changed or gone since. `--method` and
`--campaign` take comma-separated lists, and `make estimate` (part of `make run`) runs both methods
on both campaigns in one process, because every process parses the six shipped Liberty files
whole to read their supplies.

`make bar` (part of `make check`) is the estimate bar: mle's mean absolute error of G on Vth_n and
on Vth_p over the global-only campaign's 31 dies, each under 3.5 mV, printed with its standard
error over the dies and marked marginal within two standard errors of 3.5 mV. A miss, or a die
that did not converge, must stand on signoff/pending as `plan:gate:estimate-bar` with its figures;
the bar fails `make check` when it misses without that row or is met while the row stands. The
figures go to build/estimate/bar.json.

`char` measures a cell in six groups, all of them by default: `clock` (the clock-to-Q arcs),
`reset` (RESET_B to Q and Q_N, the clear and preset arcs) and `pins` (pin capacitance and leakage)
on the shipped delay grid with the load points murocor/grid_points.json adds; `constraints`
(setup and hold on D) on the shipped constraint grid; `recovery` (recovery and removal on RESET_B)
and `pulse` (min_pulse_width on CLK and RESET_B) on the shipped grids with the points
murocor/grid_points.json adds. reports/char.md gives each definition. `--groups` names any of
them, each once, and `delay` stands for clock, reset and pins. Every group in the cell's
JSON carries the sha256 of the netlist it was measured on. A run keeps the groups of the JSON
already there that it does not measure again only when they were measured on the same netlist for
the same library, cell, die, kit, corner and supply. The others are dropped, and char says on
stderr which groups went and why. A JSON already there that can't be read stops the run before its
first deck. The Liberty holds only the groups its JSON holds (a library of the reset group alone
has no clock-to-Q arc and no pin capacitance), and a JSON whose groups carry two netlists is
refused. The library keeps its name and says in its header and its `comment` which groups it holds
and which were left out. char writes the cell netlist through the one netlist writer
(build/netlist/nom/{cell}.sp), the measured points
(build/char/murocor_nom_tt_1p20V_25C/{cell}.json), one library a cell
(build/lib/murocor_nom_tt_1p20V_25C/{cell}.lib) and the merged library
(build/lib/murocor_nom_tt_1p20V_25C.lib). A library that can't be written from its JSON is removed,
so sign-off never reads Liberty that no longer matches it. Decks run on `--jobs` workers, one run
folder each (build/run/, removed after each batch); results are cached in build/cache/ keyed by the
expanded deck, so a rerun simulates only what changed or is missing, and two commands can share one
build folder. A deck whose measure fails is kept in build/failed/ until it passes.

## Sign-off

`signoff` (on the machine's PATH) is a tool this project needs: it judges the written Liberty
against fresh ngspice runs of the kit's own SPICE. Its last line decides, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item stands on signoff/pending
with its reason; `make check` prints that list. signoff/murocor.limits.toml and
signoff/murocor-die.limits.toml are locked copies of the specification's limits
(`signoff lock` compares them).

signoff/pending is the one list of unmet figures and of every cell, arc, command, study, gate and
fault of the plan not built yet; it is empty only when all is built.

## Layout

- murocor/kit.py: PDK_ROOT, PDK=ihp-sg13g2 for ngspice, the kit's .spiceinit, models, shipped Liberty
- murocor/netlist.py: the one netlist writer (series gate source for Vth, edited l for L)
- murocor/spice.py: deck templates (murocor/decks/*.sp.j2), workers, measure parsing, cache
- murocor/char/: measuring a cell (profile.py, what the shipped library says of it; delay.py,
  constraint.py with the one constraint search, pins.py; run.py, the command; unseen.py, the
  unseen-point gate, `make gate`); murocor/liberty.py, writing Liberty; murocor/grid.py, the
  study of the table grids (`make grid-study`, not run by CI)
- murocor/sensors.py, murocor/roset.py, murocor/report_sensors.py: rings, sets, their report;
  murocor/ring_check.py: the check of the ring reading and of three levels (`make ring-check`)
- murocor/fab.py, murocor/report_fab.py, murocor/report_paper.py: virtual dies, their report, the
  paper's figures
- murocor/estimate/: the sensor models (model.py, and train.py with their decks), the estimators
  (inverse.py, mle.py), estimate files (record.py), the estimate bar (bar.py) and the command
  (run.py); murocor/report_estimate.py, their report
- murocor/cmdline.py, murocor/files.py: what the commands share, and writing results whole;
  murocor/corebench.py: `make check`'s core-minutes and the reference deck's seconds
- tests/: pytest; tests/cases/ holds inputs the project writes itself, tests/faults/ planted bugs
- reports/: short reports (bench, char grid study, sensors, ring check, fab, paper, bad input); doc/design_review.rst:
  every design review finding with its fix and the test or run that covers it
