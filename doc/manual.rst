=========================
murocor reference manual
=========================

murocor asks whether ring-oscillator sensors on a die predict that die's reset and clock-pulse
timing better than the nominal library. It simulates rings of five stage types on IHP SG13G2
with ngspice, builds virtual dies whose transistors carry a global offset G and a random offset
of spread sigma_R, estimates G and sigma_R of each die from its rings by maximum likelihood, and
characterises flip-flops into Liberty that sign-off checks against the kit's own SPICE. The
method is that of "Device-Parameter Estimation with On-chip Variation Sensors Considering Random
Variability", called the paper below.

The flow
========

murocor is run as four commands. ``sensors``, ``fab`` and ``estimate`` each read what the one
before wrote, and ``char`` measures cells on the nominal die. Every command checks its names,
counts and options before the first deck and ends with a one-line error on a bad one.
Every result is written whole, after every deck it needs has run, so a failed or stopped run
leaves the last good result in place.

.. list-table:: Commands
   :header-rows: 1
   :widths: 14 40 46

   * - command
     - reads
     - writes
   * - ``murocor sensors``
     - the kit's models, the shipped Liberty (supplies), murocor/ro_sizes.json,
       murocor/ro_screening.json
     - build/sensors/{key}/: sensitivity.csv, roset.json, timestep.json
   * - ``murocor fab``
     - the sensors run's sensitivity.csv and roset.json
     - build/fab/{campaign}/: campaign.json, die{k}.json, die{k}.csv
   * - ``murocor estimate``
     - the sensors run, fab campaigns, models/{key}.json
     - build/model/{key}/ (training and check), est/ (estimates), build/estimate/bar.json
   * - ``murocor char``
     - the kit's cell netlists, the shipped Liberty, murocor/grid_points.json
     - build/netlist/nom/{cell}.sp, build/char/{lib}/{cell}.json, build/lib/{lib}/{cell}.lib,
       build/lib/{lib}.lib

``murocor correlate`` is accepted and exits with status 2: it is not built, and it stands on
signoff/pending with the rest of what is not built.

The make targets run the commands at the scales the project uses. ``make run`` is the main job
at CI scale and ``make check`` runs it, then the tests and the checks.

.. list-table:: Make targets
   :header-rows: 1
   :widths: 18 60 22

   * - target
     - what it runs
     - in ``make check``
   * - ``run``
     - ``char``, ``sensors``, ``fab`` and ``estimate`` below
     - yes
   * - ``char``
     - ``murocor char --die nominal --cells $(CELLS) --groups $(CHAR_GROUPS)``
     - yes
   * - ``sensors``
     - ``murocor sensors --scale ci --vdd-from-liberty``
     - yes
   * - ``fab``
     - the main campaign (3 dies, seed 11) and the global-only campaign (31 dies) at CI scale
     - yes
   * - ``estimate``
     - ``murocor estimate --check-model``, then mle and inverse on every die of both campaigns
     - yes
   * - ``test``
     - ``make run``, then pytest with one worker a job
     - yes
   * - ``gate``
     - the unseen-point gate (``python -m murocor.char.unseen``)
     - yes
   * - ``bar``
     - the estimate bar (``python -m murocor.estimate.bar``)
     - yes
   * - ``signoff``
     - ``signoff run signoff/murocor.toml``
     - yes
   * - ``pending``
     - prints signoff/pending
     - yes
   * - ``lib``
     - rewrites every cell's Liberty from build/char/ and merges it, without ngspice
     - no
   * - ``model``
     - ``murocor estimate --train --scale ci``: the committed sensor model
     - no
   * - ``paper``
     - the paper's figures and tables (``SCALE=ci`` or ``SCALE=paper``)
     - no
   * - ``sensors-study``
     - the ro4 and ro5 sizing sweep and the screening
     - no
   * - ``ring-check``
     - the check of the ring reading and of the three-level sensitivities
     - no
   * - ``grid-study``
     - the choice of the points added to the shipped grids
     - no
   * - ``own-test``
     - one test, as a planted fault's copy of the project runs it (``TEST=``)
     - no
   * - ``clean``
     - removes build/ and est/
     - no

Make takes ``JOBS`` (ngspice runs and test workers at once, default the core count), ``CELLS``
(default sg13g2_dfrbp_1), ``CHAR_GROUPS``, ``SEED`` (11), ``SCALE`` (``ci``), ``BUILD`` (build)
and ``EST`` (est).

``make check`` ends with one line giving its core-minutes (the user and system CPU time of every
process it started, the venv's creation included) and the seconds of the reference deck, the
nominal ro1 ring at 1.20 V with 21 stages, run alone outside the cache after everything else.
Both go to build/bench/check.json. Neither is a pass mark.

Terms
=====

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - term
     - meaning
   * - parameter
     - one of Vth_n, Vth_p, L_n and L_p, always in this order (``vth_n``, ``vth_p``, ``l_n``,
       ``l_p``); Vth in mV, L in nm
   * - offset
     - a shift of a transistor's parameter from the kit's model; a positive offset makes the
       device weaker (see "Netlists and offsets")
   * - G
     - a die's global offset, one value a parameter shared by every transistor of the die
   * - sigma_G
     - the spread of G over dies: 35 mV on Vth and 1 nm on L (the paper, Sec. IV-A)
   * - sigma_R
     - the spread of the random offset of each transistor about G, one value a parameter;
       nominal 35 mV and 1 nm
   * - trained box
     - G within +-3 sigma_G and sigma_R from 0 to 2 times nominal, where the sensor model is
       fitted and the estimate is searched
   * - RO type
     - a ring-oscillator stage design, ro1 to ro5 (see "Ring sensors")
   * - sensor
     - an RO type at a supply, written ``ro2@1.20`` (V)
   * - dF
     - a ring's frequency change from the nominal ring of its sensor, in %
   * - sensitivity k
     - dF per sigma_G of one parameter, from the rings at -1 and +1 sigma_G; its curvature c
       from the same three points
   * - set
     - the sensors a die is read by: ``estimation`` (the least Vth error through the set's
       least-squares inverse), ``eq4-best`` and ``eq4-worst`` (the least and the greatest
       angle RMSE of the paper's Eq. (4))
   * - estimation set
     - the set ``estimation`` of the sensors run, used by fab, the sensor model and the
       estimators unless ``--set`` says otherwise
   * - die
     - a virtual die, numbered from 1, with its own G
   * - instance
     - one ring of a sensor's RO type on a die, with its own random offsets, used at every
       supply of that type
   * - sample
     - one instance's frequency at one sensor: one ring deck
   * - campaign
     - the dies made by one ``murocor fab`` run, in a folder named after its inputs;
       ``main`` (3 dies of 20 instances, sigma_R nominal) and ``global-only`` (31 dies,
       sigma_R = 0) are the two that ``make run`` makes
   * - chip
     - a die of the sensor model's own draws: a training chip, a held-back chip or the check
       chip
   * - stream
     - the second number of every random draw's seed, which keeps the kinds of draw apart
       (see "Virtual dies")
   * - scale
     - ``ci`` (21 stages, 20 instances a die, 50 samples a chip) or ``paper`` (101 stages, 100
       instances, 500 samples)
   * - stopped instance
     - a ring that does not finish its counted periods in its window; it has no frequency
   * - g, h
     - the sensor model: g is the mean of a sensor's dF and h its sigma, both functions of G
       and sigma_R (the paper, Eqs. (6) to (9))
   * - inverse, mle
     - the estimators of the paper's Eq. (3) and Eq. (13)

Kit and runner
==============

murocor runs on the ihp-sg13g2 kit alone, found under ``$PDK_ROOT`` (/opt/pdk on the project's
machines), at one of the corners tt, ss, ff, sf and fs of its MOS models. A command refuses a
kit without its .spiceinit, ``cornerMOSlv.lib``, the standard-cell SPICE or the Liberty folder,
and names what is missing. Every deck carries ``.lib cornerMOSlv.lib mos_{corner}``.

A corner takes its header, units, thresholds and templates from one shipped library. Only tt has
one today (sg13g2_stdcell_typ_1p20V_25C), so char runs at tt, 1.20 V and 25 C. ``sensors
--vdd-from-liberty`` reads the supplies of all six shipped libraries from their headers.

Decks are jinja2 templates in murocor/decks/ (see "Deck templates"). The runner starts ``--jobs``
workers, each in a run folder of its own under build/run/ with its own copy of the kit's
.spiceinit, and each worker runs one ``ngspice -b`` at a time with one thread
(``.options num_threads=1`` in every deck, ``OMP_NUM_THREADS=1``). ngspice is given
``PDK_ROOT`` and ``PDK=ihp-sg13g2`` whatever the shell holds. Run folders are removed after each
batch, so two commands can share one build folder.

Every ``.measure`` a deck declares must come back as a number. A failed, missing or non-numeric
measure is an error that names the deck, and the deck with its log is kept in build/failed/
until it passes. No failed deck is given a value or cached. A deck still running after 3,600 s
is stopped and counted as failed, as a safety net: no limit of the flow is a time.

Results are cached in build/cache/, keyed by the expanded deck: its text, the bytes of every
file it includes (netlists and model libraries, followed recursively), the .spiceinit, the OSDI
models it loads and ngspice's version. A rerun simulates only what changed or is missing.
Ctrl-C or SIGTERM stops a batch: the decks that finished are cached, the running ones are killed
and dropped, never kept as failed, and the command ends with status 130.

Each batch prints a line on stderr every 5% of its decks (done, failed, from cache, decks a
second). Commands that run ring decks print their deck count and estimated core-hours first.

Netlists and offsets
====================

Every netlist murocor simulates comes from one writer. It copies a kit cell's ``.subckt`` and
rewrites each ``sg13_lv_nmos`` and ``sg13_lv_pmos`` instance with a series gate source for its
Vth offset and an edited ``l`` for its L offset:

.. code-block:: spice

   * NMOS: the device sees its gate lowered by dvth
   V{inst}_vt {gate} {inst}_g DC {dvth}
   X{inst} d {inst}_g s b sg13_lv_nmos ... l={l+dl}
   * PMOS: the device sees its gate raised by dvth
   V{inst}_vt {inst}_g {gate} DC {dvth}
   X{inst} d {inst}_g s b sg13_lv_pmos ... l={l+dl}

A positive offset makes the device weaker, NMOS and PMOS alike: a positive dvth lowers the magnitude of Vgs by
dvth, and a positive dl makes the channel longer. An offset that leaves a channel of 0 nm or
less is refused, and offsets are written with 6 significant digits. With every offset zero the
writer gives the kit's own cell, which a test simulates against the kit's netlist.

The writer has two forms. A cell netlist keeps the kit's cell name and port order and carries
one offset a device type (char, and the die library's sign-off netlist). A flat netlist carries
one offset a transistor (fab's samples and the sensor model's chips). The writer refuses a cell
the kit does not have and a netlist it can't parse.

Ring sensors
============

A sensor is a ring of an odd number of identical stages (21 at CI scale, 101 at paper scale) run
at one supply. ``murocor sensors`` simulates the five RO types at the three supplies it reads
from the shipped Liberty (the lowest, 1.08 V, the typical 1.20 V and the highest at or below the
lv devices' 1.5 V), takes each sensor's sensitivity to the four parameters, and chooses the sets.

.. list-table:: RO types
   :header-rows: 1
   :widths: 8 10 82

   * - type
     - paper
     - stage
   * - ro1
     - RO#1
     - sg13g2_inv_1 as the kit draws it
   * - ro2
     - RO#2
     - an inverter followed by a series NMOS pass device (gate at VDD) whose output a weak
       always-on PMOS restores to VDD
   * - ro3
     - RO#3
     - an inverter followed by a series PMOS pass device (gate at VSS) whose output a weak
       always-on NMOS restores to VSS
   * - ro4
     - RO#4
     - an inverter followed by an NMOS-switched and a PMOS-switched MOS capacitor, sized for
       L_n by the sizing sweep
   * - ro5
     - RO#5
     - as ro4, sized for L_p

ro2 to ro5 are transistor-level stages from murocor/decks/ro_stage.subckt.j2 with the
inverter of sg13g2_inv_1 (740 nm and 1120 nm wide, 130 nm long). The switched loads of ro4 and
ro5 come from murocor/ro_sizes.json, written by the sizing sweep (``make sensors-study``), which
picks the sizes with the greatest share of L in the sensitivity.

Every candidate stage was screened at the trained box's corners: G at +-3 sigma_G in all 16
sign patterns, and each device of stage 0 alone at +4.5 sigma_R at twice the nominal sigma_R,
on Vth and L, at each supply and 21 stages. A candidate that stops, or slows more than 3 times,
at any of these points is left out. The result is murocor/ro_screening.json, and ``murocor
sensors`` simulates only sensors that passed it at the corner it was run at (tt). The literal
reading of the paper's RO#2, an NMOS pass device without the restoring PMOS, stops at these
points and is kept only as the screened-out candidate ro2pass.

Reading a ring
--------------

A ring's period is read at the full-swing node (an inverter's output) of stage 0: 2 periods
are dropped and the next 3 are measured as one span between VDD/2 rising crossings. The
frequency is the inverse of the span over 3. The deck ends at the last counted crossing
(ngspice's ``autostop``).

The time step and the window come from a driven chain of 9 stages of the same type, each loaded
by the next as in the ring. Its delay over stages 2 to 6, for a rising and a falling input edge,
gives the stage delay. The time step is at most a tenth of the stage delay, rounded down to
0.1 ps, and the predicted period is twice the stage count times the stage delay. A deck's
window is a fixed multiple of the nominal ring's time for 7 periods (those dropped and counted,
plus 2): 1.3 times for the sensitivity decks and 4 times for screening and fab's samples. A ring
that has not finished its counted periods by then has stopped: it has no frequency.

The sensitivity of a sensor to one parameter is taken from three rings with that parameter
alone at -1, 0 and +1 sigma_G (9 decks a sensor): k is the central difference of dF in % per
sigma_G, and c its curvature in % per sigma_G squared. One ring of each type at the typical supply is run again at a
2 ps step and its frequency difference written to timestep.json.

The ring check (``make ring-check``, not run by CI) runs every sensor's decks, die 1's samples of
the main campaign and the screening's weak-device points of ro4 and ro5 in the reading above and
in two candidates to replace it: read at every stage (1 period dropped and 1 counted at each
stage's node, averaged), and started from the running state (every node that no source drives,
the ring's own and each stage's internal ones, set by ``.ic`` to its volts in the nominal ring
when stage 0's node falls through VDD/2 for the third time; then 1 period dropped and 3 counted
at stage 0's node). The nominal ring's state comes from one deck a sensor at the production step.
Each deck also runs with a reference of 4 dropped and 12 counted periods, and the reference is
run again with the time step halved until one more halving moves dF by under 10 ppm of
frequency, at most three halvings. The finer step of that pair is the deck's converged step, and
a deck that has not converged after the third halving is an error naming it. Both candidates are
run at the converged step too.

Two conditions keep the error of the window apart from the error of the step. At the converged
step, a candidate must lie within 50 ppm of the reference. At the production step, it must lie no
farther from the converged reference than the reading above plus 10 ppm. Both must hold on every
deck before a candidate replaces the reading above, the every-stage reading first. The check also lists
each deck's production-step error (the reference at the production step against the converged
reference) with what that error alone would move in G through the linear inverse of the
estimation set's gain, and sets the three-level k beside a least-squares fit through four
levels. Its tables are in reports/ring_check.md.

Sets
----

Every subset of ``--set-size`` sensors (4 by default, at least the four parameters) is scored
by the paper's Eq. (4), the RMSE of the pairwise angles between the sensors' sensitivity vectors
(k of the four parameters) from 90 degrees, and by its Vth error gain, the larger 2-norm of the
Vth_n and Vth_p rows of the least-squares inverse of the set's K, in sigma_G per % of dF. The
sets written to roset.json are:

.. list-table:: Sets
   :header-rows: 1
   :widths: 16 84

   * - set
     - chosen as
   * - ``estimation``
     - the least Vth error gain; a set that can't tell every parameter apart has an infinite gain
   * - ``eq4-best``
     - the least Eq. (4) RMSE
   * - ``eq4-worst``
     - the greatest Eq. (4) RMSE

Ties go to the set whose sensor names come first, so the order of the candidates does not
matter. The CI-scale run's estimation set is ro2@1.20, ro2@1.50, ro3@1.08 and ro5@1.08.

Virtual dies
============

``murocor fab`` builds dies 1 to ``--chips``. Die k gets one global offset G, a draw of
N(0, sigma_G) for each parameter, on every transistor. Each instance of each RO type on the die
gets a random offset on each transistor of each stage, a draw of N(0, sigma_R) for its Vth and
its L, and keeps it at every supply of that type. A sample is one ring deck, with every stage
written flat by the netlist writer, so the deck carries G plus the instance's own offsets.
``--global-only`` sets sigma_R to 0: then one deck a sensor a die stands for every instance.

Every draw comes from numpy's ``SeedSequence([seed, stream, die, RO type, instance])``, where
RO type is the number of ``roN``. The draws therefore never depend on ``--jobs`` or on the order
in which decks finish, and ``murocor.fab.offsets()`` gives any instance's offsets again. Random
offsets are not stored.

.. list-table:: Seed streams
   :header-rows: 1
   :widths: 10 90

   * - stream
     - draws
   * - 1
     - G of each die of a campaign
   * - 2
     - the random offsets of each instance of a campaign
   * - 3
     - the sensor model's training chips
   * - 5
     - the sensor model's held-back chips

A campaign simulates the sensors of the sets named by ``--sets`` (the estimation set by default)
from the sensors run at the same stages, the shipped Liberty's supplies, every RO type and the
same set size, or an explicit ``--sensors`` list. Either way every sensor must have passed the
recorded screening, and a roset.json made on other ring designs than today's is refused.

The campaign's folder under build/fab/ is named after its inputs:
``c{chips}-i{instances}-s{seed}-r{sigma_R of Vth}`` with ``-g`` for a global-only campaign, then
the first 6 hex digits of the sha256 of every resolved input (stages, sensors, supplies, corner,
sigma_G, sigma_R, instances, seed, chips, global-only and the sets). ``make run`` names its main
campaign c3-i20-s11-r35-23f494 and its global-only campaign c31-i20-s11-r0-g-3581ec. A folder
that holds a
campaign of other inputs, or no campaign.json, is refused and never overwritten.

The nominal ring of each sensor (G = 0, no random offset) is run first, and each sample's dF is
taken against it. A ring that does not finish its counted periods within 4 times its nominal
time is a stopped instance: its row is kept with status ``stopped`` and no frequency, and the die
file counts it. A sample deck that fails for any other cause stops the command. The deck count
and the estimated core-hours, from the nominal decks' own seconds, are printed before the
samples run, and ``--estimate-only`` stops there.

.. list-table:: Scales
   :header-rows: 1
   :widths: 12 14 22 22 30

   * - scale
     - stages
     - instances of a type a die (fab)
     - samples a chip (model)
     - use
   * - ``ci``
     - 21
     - 20
     - 50
     - ``make run`` and ``make check``
   * - ``paper``
     - 101
     - 100
     - 500
     - the paper's scale, outside CI

``make run`` makes two campaigns at CI scale and seed 11 on the estimation set: the main
campaign (3 dies, 20 instances, sigma_R nominal) and the global-only campaign (31 dies).
``make paper`` adds one die at G = 0 with 50 (CI) or 500 (paper scale) instances of ro1 and ro2
at 1.08 V for the paper's Fig. 1, and campaigns of the Eq. (4) sets.

Sensor model
============

The estimators need, for each sensor of a set, the mean g and the sigma h of its dF as functions
of G and sigma_R (the paper, Eqs. (6) to (9)). G is taken in units of sigma_G and sigma_R in
units of its nominal value.

.. list-table:: Terms of the model
   :header-rows: 1
   :widths: 10 20 70

   * - part
     - terms
     - form
   * - g
     - 35 + 4
     - every monomial of G of order 0 to 3, plus sigma_R squared of each parameter
   * - h
     - 14
     - sigma_R of each parameter, its square, and each pair's product; no term free of sigma_R

The sigma_R x G terms of the paper's model are not fitted (the training chips all lie at
G = 0), and the item stands on signoff/pending.

``murocor estimate --train`` simulates the model's design through fab's writer and runner:

- the cubic, from 70 points in G at sigma_R = 0: the centre, each parameter alone at +-3 sigma_G,
  and a Latin hypercube of the normal (seed 20) clipped to +-3 sigma_G, one deck a sensor each;
- the sigma_R terms, from 14 training chips at G = 0 (each parameter alone at 1 and 2 times its
  nominal sigma_R, and each pair together at 1 time) of 50 samples each at CI scale (500 at
  paper scale), drawn on stream 3;
- two held-back chips on stream 5 (all four parameters at nominal sigma_R, once at G = 0 and
  once at G = (1, -1, 1, -1) sigma_G), only scored.

The cubic is a least-squares fit of dF at the 70 points. The sigma_R^2 terms of g are fitted to
the training chips' sample means less the cubic's value at G = 0, and h to their sample sigmas,
each weighted by its standard error. A design that can't separate its terms (a least singular
value under 1e-9 of the largest) is refused. Training at CI scale is 3,480 ring decks, several
core-hours, so CI never trains: the CI-scale model of the estimation set is committed as
models/{key}.json.

The model's key is its scale and set, then the first 12 hex digits of the sha256 of every input
that shapes it: stages, sensors, supplies, kit and corner, sigma_G and sigma_R, seed and streams,
the design, the ring reading, the window, the bytes of the ring, chain and stage templates, the
stage netlists, ngspice's version, the bytes of the .spiceinit, OSDI models and every file a
ring deck includes, and the text of one ring deck of each type with fixed global offsets (0.7,
-1.3, 0.9 and -0.6 sigma_G) and the per-transistor offsets of a training chip's first instance.
The last covers the code that draws offsets and writes them into a deck, which changes every
training deck but no nominal one. A change to any of them changes the key, and a command that
needs the model then stops with an error naming ``make model``.

``murocor estimate --check-model`` (in ``make run``) holds the committed model against the dies
of the main campaign, the one ``--campaign main`` names at the model's scale, and runs no deck.
Each die is taken at the G and sigma_R that fab drew for it (its ``truth``), and for each sensor
of the set the sample mean of dF over the die's 20 instances is compared with g there. Every such
figure (12 for 3 dies and 4 sensors) must lie within three standard errors, the die's and the
model's together (the training chips' errors carried through the fit, plus the cubic's rms). A
miss fails ``make run`` after build/model/{key}/check.json is written, and the error names each
missed die and sensor with its residual and allowance.

The sample sigmas are printed beside h with the same allowance, given as a share of h, and never
fail the check. At 20 instances that allowance is of the order of h itself (reports/estimate.md
gives it for each die and sensor), so a doubled h would still pass on many of them.

The check refuses a die of another campaign (its ``campaign``, sensors, instances or stages
differ from those of the model and the main campaign), a die without its ``truth``, a die whose
nominal rings ran at other frequencies than the model's, and a die CSV with a stopped instance,
a missing instance or a value that is not a number. fab records no hash of a die CSV, so
check.json records the sha256 of each die file and CSV it judged, and the report of the model
refuses a check whose files have changed since.

Estimators
==========

``murocor estimate --method`` estimates every die of a fab campaign from the dF of one set's
sensors (``--set``, the estimation set by default). Stopped instances are left out and named in
the flags. Every die of a campaign is estimated before the first file is written.

inverse
   The paper's Eq. (3): G = K+ mean(dF), with K the set's k columns from the sensors run's
   sensitivity.csv, by least squares where the set has more sensors than parameters. A K that
   can't tell every parameter apart is refused. It gives no sigma_R.

mle
   The log-likelihood of the paper's Eq. (13), each sensor's dF normal with mean g and sigma h,
   maximised over G and sigma_R with SciPy's L-BFGS-B and an analytic gradient, inside the
   model's trained box (G within +-3 sigma_G, sigma_R from 0 to 2 times nominal). The ring
   reading's resolution, 0.005 % of dF (50 ppm), is added to h in quadrature, so the likelihood
   stays finite at sigma_R = 0, where mle solves the mean model of the paper's Eq. (5).

mle runs six starts: the inverse estimate and G = 0, each with every sigma_R at 0.5, 1 and 1.5
times nominal, at most 2,000 iterations each. The highest likelihood wins and a tie goes to the
smaller parameters, so the order of the starts does not matter. Standard errors come from the
curvature at the optimum.

An mle estimate is ``converged`` when all of these hold:

- SciPy reports success;
- a Newton step along the curved directions would gain at most 1e-6 of log-likelihood;
- the projected gradient along flat directions and at the box's bounds is at most 1e-5 a sample
  (log-likelihood per sigma_G or per nominal sigma_R, times the die's sample count).

The gradient alone can't judge convergence here, because at sigma_R = 0 the resolution floor
makes the curvature steep. The flags of an estimate name a parameter on a bound of the box, a
flat likelihood (a curvature under 1e-9 of the largest, where that direction gets no standard
error), best starts that end apart, and stopped instances left out.

``--campaign`` takes a campaign folder's name under build/fab, or ``main`` or ``global-only``
for the campaign of that shape at seed 11: of those holding every sensor of the set, the one
with the fewest sensors (campaigns of one shape share their draws). The CI-scale main campaign's
mle on the estimation set goes to est/die{k}.json, its inverse to est/die{k}.inverse.json, and
every other campaign, set, method or scale to est/{campaign}/{set}/{method}/die{k}.json, so a
paper-scale run never overwrites the CI-scale main campaign's files. An estimate file holds
no truth. A die whose nominal frequencies differ from the model's is refused, and a reader
refuses an estimate whose fab files have changed or gone since it was made.

Command options
===============

``murocor COMMAND --help`` prints the same options with their defaults. Every option is checked
before the first deck. These four are taken by every command that runs decks:

.. list-table:: every command
   :header-rows: 1
   :widths: 22 18 60

   * - option
     - default
     - meaning
   * - ``--kit NAME``
     - ``ihp-sg13g2``
     - the process kit under ``$PDK_ROOT``; no other is supported
   * - ``--corner NAME``
     - ``tt``
     - the corner of the kit's MOS models (tt, ss, ff, sf, fs)
   * - ``--jobs N``
     - the core count
     - ngspice runs at once, one thread each; 1 or more
   * - ``--build DIR``
     - ``build``
     - the folder of run folders, the cache and results

.. list-table:: murocor sensors
   :header-rows: 1
   :widths: 22 18 60

   * - option
     - default
     - meaning
   * - ``--scale ci|paper``
     - ``paper``
     - 21 or 101 stages
   * - ``--stages N``
     - from ``--scale``
     - stages of every ring, odd and 3 or more; wins over ``--scale``
   * - ``--vdd-from-liberty``
     - off
     - the three supplies of the shipped Liberty (see "Ring sensors"); this or ``--vdd`` is
       required
   * - ``--vdd V,V,...``
     - none
     - the supplies instead, in V
   * - ``--types T,T,...``
     - ro1 to ro5
     - the RO types to simulate
   * - ``--set-size N``
     - ``4``
     - sensors in a set, at least the four parameters
   * - ``--estimate-only``
     - off
     - print the deck count and estimated core-hours, then stop

.. list-table:: murocor fab
   :header-rows: 1
   :widths: 22 18 60

   * - option
     - default
     - meaning
   * - ``--chips N``
     - ``3``
     - dies, numbered from 1
   * - ``--instances N``
     - from ``--scale``
     - ring instances of each RO type on a die (ci 20, paper 100)
   * - ``--seed N``
     - ``11``
     - the campaign's seed
   * - ``--scale ci|paper``
     - ``paper``
     - stages and instances; an explicit ``--stages`` or ``--instances`` wins
   * - ``--stages N``
     - from ``--scale``
     - stages of every ring, odd and 3 or more
   * - ``--sets S,S,...``
     - the estimation set
     - sets of the sensors run whose sensors are simulated (estimation, eq4-best, eq4-worst)
   * - ``--sensors S,S,...``
     - none
     - an explicit sensor list instead of ``--sets`` (for example ro1@1.08,ro2@1.08)
   * - ``--set-size N``
     - ``4``
     - the set size of the sensors run whose sets ``--sets`` names
   * - ``--global-only``
     - off
     - sigma_R = 0: one deck a sensor a die stands for every instance
   * - ``--sigma-g-vth MV``
     - ``35.0``
     - sigma_G of Vth_n and Vth_p, mV
   * - ``--sigma-g-l NM``
     - ``1.0``
     - sigma_G of L_n and L_p, nm
   * - ``--sigma-r-vth MV``
     - 35, or 0 with ``--global-only``
     - sigma_R of Vth_n and Vth_p, mV
   * - ``--sigma-r-l NM``
     - 1, or 0 with ``--global-only``
     - sigma_R of L_n and L_p, nm
   * - ``--estimate-only``
     - off
     - run the nominal decks, print the deck count and estimated core-hours, then stop

.. list-table:: murocor estimate
   :header-rows: 1
   :widths: 22 18 60

   * - option
     - default
     - meaning
   * - ``--train``
     - off
     - simulate the model's design and fit g and h (see "Sensor model")
   * - ``--check-model``
     - off
     - hold the committed model against the main campaign's dies (run ``murocor fab`` for it
       first)
   * - ``--method M,M``
     - none
     - estimate every die of each campaign with mle, inverse or both
   * - ``--campaign C,C``
     - ``main``
     - ``main``, ``global-only`` or a campaign folder's name under build/fab
   * - ``--est DIR``
     - ``est``
     - the folder of estimate files
   * - ``--scale ci|paper``
     - ``paper``
     - stages and samples a chip
   * - ``--set NAME``
     - ``estimation``
     - the set of the sensors run (estimation, eq4-best, eq4-worst)
   * - ``--set-size N``
     - ``4``
     - the set size of the sensors run
   * - ``--seed N``
     - ``11``
     - the seed of the model's training and held-back chips (the campaigns ``main`` and
       ``global-only`` are those at seed 11)
   * - ``--models DIR``
     - ``models``
     - the folder of committed models

Exactly one of ``--train``, ``--check-model`` and ``--method`` is given.

.. list-table:: murocor char
   :header-rows: 1
   :widths: 22 18 60

   * - option
     - default
     - meaning
   * - ``--die nominal``
     - required
     - the die; only ``nominal`` is accepted, as char of a die estimate is not built
   * - ``--cells C,C,...``
     - required
     - kit cell names, each once
   * - ``--vdd V``
     - ``1.2``
     - supply in V, which must be that of the corner's shipped library
   * - ``--temp C``
     - ``25.0``
     - temperature in C, which must be that of the corner's shipped library
   * - ``--groups G,G,...``
     - ``clock,reset,pins,constraints,recovery,pulse``
     - the groups to measure (see "Characterisation"); ``delay`` stands for clock, reset and pins

Characterisation
================

``murocor char`` measures kit cells at one corner, supply and temperature, those of the corner's
shipped library, and writes them into the library murocor_nom_tt_1p20V_25C (``lib`` below).
The cell netlist is written by the netlist writer with every offset zero from the kit's
schematic SPICE. It carries no layout parasitics, so the library describes the cell before
layout. A cell is measured in six groups, all of them by default:

.. list-table:: Groups
   :header-rows: 1
   :widths: 14 50 36

   * - group
     - measures
     - grid
   * - ``clock``
     - the clock-to-Q arcs (cell_rise, cell_fall and transitions)
     - the shipped delay grid plus added loads
   * - ``reset``
     - RESET_B to Q (clear, positive_unate) and to Q_N (preset, negative_unate)
     - the shipped delay grid plus added loads
   * - ``pins``
     - input pin capacitance and the leakage of each of the shipped cell's states
     - none
   * - ``constraints``
     - setup_rising and hold_rising on D, related CLK
     - the shipped constraint grid
   * - ``recovery``
     - recovery_rising and removal_rising on RESET_B, related CLK
     - the shipped constraint grid plus added slews
   * - ``pulse``
     - min_pulse_width on CLK (high and low) and on RESET_B (low)
     - the shipped pulse-width grid plus added slews

``--groups`` names any of them, each once, and ``delay`` stands for clock, reset and pins. Every
group in the cell's JSON carries the sha256 of the netlist it was measured on. A run keeps the
groups already in the JSON that it does not measure again only when they were measured on the
same netlist for the same library, cell, die, kit, corner, supply, temperature, offsets,
estimate, shipped library and thresholds. The others are dropped, and char says on stderr which
groups went and why. A JSON already there that can't be read stops the run before its first deck.

Conventions
-----------

Thresholds and the slew derate come from the shipped library's header: delays between the 50%
points of input and output, transitions between 20% and 80% of the swing, and
``slew_derate_from_library`` 1, so an input slew s is a straight ramp of s / 0.6 from rail to
rail. Every output of the cell carries the table's load (Q and Q_N both). RESET_B to Q and Q_N
take the slowest of the four side states (CLK, D) at each point, and every side state's value is
kept in the JSON (``by_side``).

Pin capacitance is the charge the pin's source delivers over an edge of 0.0966 ns slew and 2 ns
after it, divided by the swing, with CLK low, D low and RESET_B released. Leakage is the supply
current of each of the shipped cell's 12 states, averaged from 1.5 to 2 us after the state is
set, because internal nodes charged through devices in subthreshold settle slowly.

Every char deck runs with ``.options num_threads=1 reltol=1e-4 trtol=1 klu`` and a 50 ps step
(1 ns for the leakage decks).

Constraint definitions
----------------------

A constraint deck holds 3 copies of the cell for each criterion it searches, one a candidate
value, with every output at 1 fF. A fast clock pulse first stores the level opposite to the one
under test.

Setup and hold
   The least skew between the data's and the clock's 50% points (setup: data before the clock;
   hold: the data change after it) at which Q ends at the captured level and has crossed 50% by
   the relaxed clock-to-Q plus 10%. The relaxed clock-to-Q is that of a clock-to-Q deck at the
   point's clock slew with every output at 1 fF.

Recovery
   The least time from RESET_B's 50% point to CLK's at which Q captures the 1 (D held at 1).
   Under the pass-fail criterion Q does not end at 0; under the pushout criterion it ends at 1
   and has crossed 50% by CLK's 50% point plus the relaxed clock-to-Q plus 10%.

Removal
   The least time from CLK's 50% point to RESET_B's at which Q stays cleared. Under the pass-fail
   criterion Q ends at 0; under the pushout criterion it stays within 10% of its rail from the
   start of the clock edge to the end of the deck.

min_pulse_width
   The least width between the pulse's 50% points at which the cell ends as it would after a long
   pulse, judged 4 ns after the pulse's last edge. Each edge keeps the slope of the pin's slew (a
   full ramp of slew / 0.6). A pulse narrower than its full ramp is a triangle of three PWL
   points whose apex stops short of the far rail, at V/2 (1 + width / ramp). A flat top is drawn
   only when it is longer than 1 fs, because ngspice takes a zero-length top as an edge that
   never turns.

The recovery and removal tables hold the greater of the two criteria at each point, and the JSON
keeps both (``criteria``) and which was taken (``taken_from``).

.. list-table:: Pulse-width cases
   :header-rows: 1
   :widths: 14 18 30 20 18

   * - table
     - Liberty
     - set-up
     - a long pulse
     - cases, the worse written
   * - CLK high
     - CLK rise_constraint
     - CLK low, Q holds the opposite of D
     - Q captures D
     - D = 1, D = 0
   * - CLK low
     - CLK fall_constraint
     - CLK high, Q holds the opposite of D
     - the next rising edge captures D
     - D = 1, D = 0
   * - RESET_B low
     - RESET_B fall_constraint
     - Q holds 1, D at 1, CLK at rest
     - Q cleared
     - CLK high, CLK low

Constraint searches
-------------------

Setup, hold, recovery, removal and the pulse widths share one search. Each round runs one deck a
point with 3 candidates for each criterion, which splits the criterion's bracket 4 ways, and a
point is done when every bracket is 0.1 ps wide. The least passing value is written. The
bracket comes from the points already measured:

.. list-table:: Brackets
   :header-rows: 1
   :widths: 30 52 18

   * - point
     - bracket
     - rounds when it holds
   * - first of a table
     - -0.8192 to +0.8192 ns (pulse widths 0 to 0.4096 ns)
     - 7 (6)
   * - one step from the first
     - 0.2048 ns either side of that point's value
     - 6
   * - along the first row or column
     - the straight step from the last two points, half-width 12.8 ps or a quarter of the step
       if more
     - 4 or more
   * - inside a two-axis table
     - the plane through the three measured corners behind it, the same half-width
     - 4 or more

A half-width is rounded up so that the bracket is 0.1 ps times a power of 4, so no round is
spent on a remainder. A point starts once
the points behind it on each axis are measured, and the points under way run together, one deck
each a round. A bracket whose candidates all pass, or all fail, is widened 4 times on that side
and searched again. The pass-fail pattern must rise monotonically with the value, against the
earlier rounds too, or the run stops with an error naming the deck. A point may take 14 rounds
and 5 widenings, and a point that needs more stops the run with an error. Every widening is
counted in the cell JSON's ``search``. Every deck ends 4 ns after its last edge under test.

Note that 0.1 ps is the search's resolution, not its accuracy. The copies of a deck share
ngspice's time steps, so the boundary a copy sees can move by about 1 ps with the other
candidates in its deck.

Recovery and removal of a point are searched together, one deck a round, on the time from CLK's
50% point to RESET_B's (negative when RESET_B leads). Three criteria are bisected in these decks:

.. list-table:: Recovery and removal criteria
   :header-rows: 1
   :widths: 16 44 40

   * - criterion
     - a copy passes when
     - gives
   * - cleared
     - Q ends at 0, from some time up
     - removal's pass-fail, the least time seen to pass; recovery's pass-fail, the greatest time
       seen to fail, negated
   * - rail
     - Q stays within 10% of its rail, from some time up
     - removal's pushout
   * - pushout
     - Q ends at 1 and has crossed 50% in time, from some time down
     - recovery's pushout, searched in the negated time

A copy either captures the 1 or leaves Q cleared, so one boundary gives both pass-fail values.
They come from the two ends of one bracket of at most 0.1 ps, so recovery's and removal's
pass-fail values at a point add up to more than 0 and at most 0.1 ps. A candidate that two
criteria propose is simulated once, so while the rail boundary is the cleared one, a round runs
6 copies. The recovery and removal records both carry the counts of the shared search
(``recovery_removal`` in ``search``).

Grids
-----

The shipped grids are kept whole, and murocor/grid_points.json adds points where linear
interpolation between the shipped points would miss ngspice by more than half the arcs
allowance (5% or 2 ps). The grid study (``make grid-study``, not run by CI) simulates every
table with all midpoints added, judges each interval on the midpoints off the grid in its own
axis, adds the midpoint where the worst miss exceeds half the allowance, and repeats until no
point is added. The study was run once on nominal; its output and the points it chose are in
reports/char.md.

.. list-table:: Grids
   :header-rows: 1
   :widths: 30 35 35

   * - tables
     - shipped template
     - added points
   * - clock and reset arcs
     - TIMING_DELAY_7x7ds1
     - loads 0.0038, 0.0066 and 0.0122 pF
   * - setup and hold
     - CONSTRAINT_4x4
     - none. The grid study does not judge these tables, and between the shipped points they
       miss 5% or 2 ps (setup and hold of D rising fail at D slew 0.2 ns, CLK slew 0.9 ns)
   * - recovery and removal
     - CONSTRAINT_4x4
     - constrained slews 0.14304, 0.20526, 0.26748, 0.39192 and 0.88968 ns; related slews
       0.08082, 0.14304, 0.26748, 0.88968 and 1.8852 ns
   * - min_pulse_width
     - mpw_CONSTRAINT_4x4
     - slews 0.04971, 0.08082, 0.14304, 0.26748 and 0.88968 ns

The axes of every table follow the template's ``variable_1`` and ``variable_2``.

The unseen-point gate
---------------------

``make gate`` reads each recovery, removal and min_pulse_width table back from the written
library and compares it at three fixed points off its grid with a direct run of char's own
search on the kit's SPICE (never the written netlist). The two-axis tables are judged at the
midpoint of their first interval in both axes, at an asymmetric point (the last constrained
interval with the first related one) and at the midpoint of their last interval in both axes;
the one-axis tables at the midpoints of their first, middle and last intervals. A table value
must lie within 5% of the direct value or 2 ps, whichever is larger. The points and errors go to
build/unseen/{lib}.json, and a miss fails ``make check``.

Liberty output
==============

A library takes everything but its cells from the corner's shipped library: the header, units,
operating conditions, thresholds, slew derate and lu_table templates. Its comment, date, revision
and wire-load models are left out, and its own comment names the kit, corner and die and which
groups the library holds. Each cell is written from its JSON in build/char/{lib}/:

- the cell's area, footprint and ``dont_use`` or ``dont_touch`` from the shipped cell;
- ``cell_leakage_power``, the mean of the states, and a ``leakage_power`` group for each state
  with its ``when``;
- each pin with the shipped pin's attributes, but ``capacitance``, ``rise_capacitance`` and
  ``fall_capacitance`` measured (the first the mean of the other two);
- each timing group with related_pin, timing_sense and timing_type from the measurement and
  ``when``, ``sdf_cond`` and ``sdf_edges`` from the shipped arc, then cell_rise,
  rise_transition, cell_fall and fall_transition on the template the shipped arc names;
- setup_rising, hold_rising, recovery_rising, removal_rising and min_pulse_width groups with
  rise_constraint and fall_constraint on the shipped templates, with the added points where the
  group has them;
- the shipped ``ff``, ``latch`` and ``statetable`` groups.

A library holds only the groups its JSON holds (a library of the reset group alone has no
clock-to-Q arc and no pin capacitance), and a JSON whose groups carry two netlists is refused.
Each cell's library goes to build/lib/{lib}/{cell}.lib and the merged library to
build/lib/{lib}.lib. The merge refuses cells that disagree on the library, die, kit, corner,
supply, temperature, estimate, offsets or shipped library. A library that can't be written from
its JSON is removed, so sign-off never reads Liberty that no longer matches it. ``make lib``
rewrites every library from the JSON files without ngspice.

Deck templates
==============

Every deck is rendered from a jinja2 template in murocor/decks/. Its first line is the deck's
title, which names murocor and what the deck measures. Every deck carries the kit's models line,
``.temp``, supplies VDD and VSS, and ``.options num_threads=1 reltol=1e-4 trtol=1``; char's decks
add ``klu`` and ring decks ``autostop``. Times below are those of a deck's own transient.

.. list-table:: Templates
   :header-rows: 1
   :widths: 20 44 36

   * - template
     - measures
     - window and limits
   * - ring.sp.j2
     - ``span0`` (and ``spanK`` read at every stage): the time of the counted periods between
       VDD/2 rising crossings of a stage's full-swing node, after the dropped ones
     - step at most a tenth of the stage delay; stop at the window times the nominal ring's time
       for its periods; a missing span is a stopped ring
   * - chain.sp.j2
     - ``d_a``, ``d_b``: the delay from stage 2 to stage 6 of a 9-stage driven chain after a
       rising and a falling input edge
     - 5 ps step, 21 ns
   * - ro_stage.subckt.j2
     - (a stage, not a deck) the transistor-level stage of ro2 to ro5 and the screened
       candidates
     - no transient
   * - clk_to_q.sp.j2
     - clock-to-Q delay (50% to 50%) and the output's 20-80% transition, one copy a load
     - every output at the copy's load
   * - reset_to_q.sp.j2
     - RESET_B to Q and Q_N (clear and preset), one copy a side state and load
     - every output at the copy's load
   * - constraint.sp.j2
     - a constraint's pass or fail at 3 candidate values a criterion, one copy each (up to 9
       in a recovery and removal deck, each copy with the measures of all three criteria)
     - every output at 1 fF; ends 4 ns after the last edge under test
   * - pin_cap.sp.j2
     - the charge a pin's source delivers over a rise and a fall, one copy a pin
     - 0.0966 ns edges; charge integrated over the edge and 2 ns after it
   * - leakage.sp.j2
     - each state's supply current, averaged, and its outputs' levels, one copy a state on its
       own supply
     - averaged from 1.5 to 2 us

Files
=====

Every file under build/ and est/ is written by murocor and can be made again. Results are written
to a temporary file and renamed, and a folder of results is replaced whole. JSON files that
record a run carry ``generated_by``, the command that wrote them, and ``commit``, the short hash
of the sources it ran at (with ``+changes`` when tracked files differed).

.. list-table:: Folders
   :header-rows: 1
   :widths: 40 60

   * - folder
     - holds
   * - build/run/
     - one run folder a worker while a batch runs, removed after it
   * - build/cache/
     - each deck's measures, keyed by the expanded deck
   * - build/failed/
     - each failed deck and its log, until it passes
   * - build/sensors/{key}/
     - one sensors run; the key is ``s{stages}-{supplies}-{corner}-{types}-n{set size}``,
       for example ``s21-1p08_1p20_1p50-tt-ro1_ro2_ro3_ro4_ro5-n4``
   * - build/fab/{campaign}/
     - one fab campaign (see "Virtual dies" for its name)
   * - build/model/{key}/
     - a sensor model's training (model.json, fit.json, samples.csv) and its check (check.json)
   * - est/
     - estimate files (see "Estimators")
   * - build/estimate/
     - bar.json, the estimate bar's figures
   * - build/netlist/nom/
     - the cell netlists char measured, one file a cell
   * - build/char/{lib}/
     - one JSON a cell
   * - build/lib/
     - the libraries, one a cell in build/lib/{lib}/ and the merged build/lib/{lib}.lib
   * - build/unseen/
     - the unseen-point gate's points and errors, {lib}.json
   * - build/bench/
     - check.json, ``make check``'s core-minutes and the reference deck's seconds
   * - models/
     - the committed sensor models, {key}.json

The tables below give every column or top-level key of the files the flow reads back.
``{p}`` stands for each parameter (vth_n, vth_p, l_n, l_p) and ``{level}`` for -1 and +1.

.. list-table:: build/sensors/{key}/sensitivity.csv
   :header-rows: 1
   :widths: 24 76

   * - column
     - meaning
   * - ``sensor``
     - the sensor, for example ro2@1.20
   * - ``type``
     - its RO type
   * - ``paper``
     - the paper's name of the type (RO#1 to RO#5)
   * - ``vdd``
     - supply, V
   * - ``f0_MHz``
     - the nominal ring's frequency
   * - ``stage_delay_ps``
     - the stage delay from the driven chain
   * - ``step_ps``
     - the ring decks' time step
   * - ``k_{p}``
     - sensitivity, % of frequency per sigma_G
   * - ``c_{p}``
     - curvature, % per sigma_G squared
   * - ``dF_{p}_{level}``
     - dF at -1 and +1 sigma_G of the parameter alone, %
   * - ``screening``
     - ``ok``, or why the sensor was left out (then its other columns are empty)

.. list-table:: build/sensors/{key}/roset.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning
   * - ``generated_by``
     - the command
   * - ``key``
     - the run's folder name
   * - ``stages``
     - stages of every ring
   * - ``supplies``
     - the supplies, V
   * - ``corner``
     - the kit corner
   * - ``types``
     - the RO types simulated
   * - ``set_size``
     - sensors in a set
   * - ``designs``
     - a hash of each type's stage netlist; fab refuses a roset.json of other designs
   * - ``params``
     - the parameters, in order
   * - ``units``
     - the units of the sensitivities
   * - ``sigma_G``
     - sigma_G of each parameter, mV or nm
   * - ``sigma_R``
     - the nominal sigma_R of each parameter, mV or nm
   * - ``trained_box``
     - the bounds of G and sigma_R, mV or nm
   * - ``sets``
     - ``estimation``, ``eq4-best`` and ``eq4-worst``, each with its sensors, Eq. (4) RMSE,
       condition number, Vth gain and pairwise angles
   * - ``gain_units``
     - the unit of the Vth gain
   * - ``sets_scored``
     - how many sets were scored
   * - ``left_out``
     - the sensors the screening left out, with its reasons
   * - ``vectors``
     - each sensor's k of the four parameters
   * - ``nominal_MHz``
     - each sensor's nominal frequency
   * - ``reading``
     - how ring decks were read (dropped and counted periods, nodes)
   * - ``levels_sigma_G``
     - the levels of the sensitivity decks
   * - ``decks``
     - decks run, chains included
   * - ``core_seconds``
     - their ngspice CPU time
   * - ``commit``
     - the sources' commit

.. list-table:: build/sensors/{key}/timestep.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning (one record a type, at the typical supply)
   * - ``type``
     - the RO type
   * - ``vdd``
     - supply, V
   * - ``step_ps``
     - the production time step
   * - ``f_MHz``
     - the nominal frequency at that step
   * - ``f_2ps_MHz``
     - the same ring at a 2 ps step
   * - ``diff_pct``
     - the difference, %

.. list-table:: build/fab/{campaign}/campaign.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning
   * - ``generated_by``
     - the command
   * - ``campaign``
     - the folder's name
   * - ``inputs``
     - every resolved input (stages, sensors, supplies, corner, sigma_g, sigma_r, instances,
       seed, chips, global_only, sets)
   * - ``hash``
     - the hash the name ends in
   * - ``nominal_MHz``
     - each sensor's nominal frequency
   * - ``decks``
     - decks run
   * - ``core_seconds``
     - their ngspice CPU time
   * - ``commit``
     - the sources' commit

.. list-table:: build/fab/{campaign}/die{k}.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning
   * - ``campaign``
     - the campaign's name
   * - ``die``
     - the die's number
   * - ``seed``
     - the campaign's seed
   * - ``streams``
     - the streams of G and of the instances
   * - ``truth``
     - the die's G and sigma_R (keys dvth_n_mV, dvth_p_mV, dl_n_nm, dl_p_nm)
   * - ``stages``
     - stages of every ring
   * - ``sets``
     - the sets simulated, with their sensors
   * - ``sensors``
     - the sensors simulated
   * - ``instances``
     - instances of each RO type
   * - ``global_only``
     - true for a global-only campaign
   * - ``decks_per_sensor``
     - 1 for a global-only campaign, else the instance count
   * - ``nominal_MHz``
     - each sensor's nominal frequency
   * - ``stopped``
     - the stopped instances of each sensor
   * - ``stopped_count``
     - their number
   * - ``csv``
     - the samples' file
   * - ``commit``
     - the sources' commit

.. list-table:: build/fab/{campaign}/die{k}.csv
   :header-rows: 1
   :widths: 24 76

   * - column
     - meaning
   * - ``sensor``
     - the sensor
   * - ``instance``
     - the instance, from 1
   * - ``freq_MHz``
     - its frequency, empty for a stopped instance
   * - ``dF_pct``
     - its dF against the sensor's nominal ring, %, empty for a stopped instance
   * - ``status``
     - ``ok`` or ``stopped``

.. list-table:: models/{key}.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning (build/model/{key}/model.json holds the same)
   * - ``format``
     - ``murocor-sensor-model-1``
   * - ``key``
     - the model's key (see "Sensor model")
   * - ``inputs``
     - every input the key is a hash of
   * - ``units``
     - G in sigma_G, sigma_R in nominal sigma_R, coefficients in % of dF
   * - ``terms``
     - the names of the terms of g's cubic, g's sigma_R part and h
   * - ``sensors``
     - each sensor's ``g_cubic``, ``g_sigma``, ``h``, their covariances and the cubic's rms
   * - ``nominal_MHz``
     - each sensor's nominal frequency at training
   * - ``trained_box``
     - the bounds of G and sigma_R, mV or nm
   * - ``training``
     - decks, core-seconds and the commit of the training run
   * - ``generated_by``
     - the command

.. list-table:: build/model/{key}/check.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning
   * - ``generated_by``
     - the command
   * - ``key``
     - the model's key
   * - ``model``
     - the committed model's file
   * - ``campaign``
     - the main campaign whose dies were judged
   * - ``scale``
     - ``ci`` or ``paper``
   * - ``dies``
     - each die's number, G in sigma_G and sigma_R in nominal sigma_R (its truth), each
       sensor's sample count, mean, sigma and their standard errors, and ``fab``, the die file
       and CSV with their sha256
   * - ``means``
     - each die and sensor's sample mean, g, residual, standard error, allowance (three standard
       errors), its share of the allowance and the verdict
   * - ``sigmas``
     - each die and sensor's sample sigma, h, residual, standard error, allowance and the
       allowance as a share of h; no verdict
   * - ``within``
     - figures within their allowance
   * - ``figures``
     - figures judged, the sample means (12 for 3 dies and 4 sensors)
   * - ``worst``
     - the figure with the largest share of its allowance
   * - ``commit``
     - the sources' commit

.. list-table:: est/die{k}.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning (an mle estimate; G and sigma_R in mV and nm, keys dvth_n_mV, dvth_p_mV,
       dl_n_nm, dl_p_nm)
   * - ``format``
     - ``murocor-estimate-1``
   * - ``die``
     - the die's number
   * - ``method``
     - ``mle`` or ``inverse``
   * - ``set``
     - the set's name
   * - ``sensors``
     - the set's sensors
   * - ``campaign``
     - the campaign's folder name
   * - ``scale``
     - ``ci`` or ``paper``
   * - ``samples``
     - each sensor's samples used
   * - ``stopped_left_out``
     - stopped instances left out
   * - ``G``
     - the estimated G
   * - ``sigma_R``
     - the estimated sigma_R
   * - ``G_sigma_G``
     - G in sigma_G
   * - ``sigma_R_nominal``
     - sigma_R in nominal sigma_R
   * - ``standard_error``
     - the standard errors of G and sigma_R, null along a flat direction
   * - ``log_likelihood``
     - the log-likelihood at the optimum
   * - ``converged``
     - true or false (see "Estimators")
   * - ``gradient_norm``
     - the gradient's norm at the optimum
   * - ``newton_gain``
     - the log-likelihood a Newton step would still gain
   * - ``flat_gradient``
     - the projected gradient along flat directions and at bounds
   * - ``gradient_limit``
     - its limit, 1e-5 times the sample count
   * - ``flags``
     - bound, flat, starts apart, stopped instances left out
   * - ``scipy``
     - SciPy's result of the best start
   * - ``starts``
     - each start and where it ended
   * - ``model``
     - the sensor model's key and file
   * - ``resolution_pct``
     - the reading's resolution added to h, %
   * - ``fab``
     - the die's json and csv with their sha256
   * - ``generated_by``
     - the command
   * - ``commit``
     - the sources' commit

.. list-table:: est/die{k}.inverse.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning (an inverse estimate)
   * - ``format``
     - ``murocor-estimate-1``
   * - ``die``
     - the die's number
   * - ``method``
     - ``inverse``
   * - ``set``
     - the set's name
   * - ``sensors``
     - the set's sensors
   * - ``campaign``
     - the campaign's folder name
   * - ``scale``
     - ``ci`` or ``paper``
   * - ``samples``
     - each sensor's samples used
   * - ``stopped_left_out``
     - stopped instances left out
   * - ``G``
     - the estimated G
   * - ``G_sigma_G``
     - G in sigma_G
   * - ``log_likelihood``
     - null
   * - ``converged``
     - true
   * - ``flags``
     - stopped instances left out
   * - ``sensitivity``
     - the sensitivity.csv used, with its sha256
   * - ``fab``
     - the die's json and csv with their sha256
   * - ``generated_by``
     - the command
   * - ``commit``
     - the sources' commit

.. list-table:: build/char/{lib}/{cell}.json
   :header-rows: 1
   :widths: 24 76

   * - key
     - meaning
   * - ``generated_by``
     - the command
   * - ``cell``
     - the kit cell
   * - ``lib``
     - the library's name
   * - ``die``
     - ``nominal``
   * - ``kit``
     - the kit
   * - ``corner``
     - the corner
   * - ``vdd``
     - supply, V
   * - ``temp``
     - temperature, C
   * - ``offsets``
     - the offsets the netlist was written with
   * - ``estimate``
     - the estimate behind the die, null for nominal
   * - ``estimate_sha256``
     - its sha256, null for nominal
   * - ``netlist``
     - the cell netlist measured
   * - ``netlist_sha256``
     - its sha256
   * - ``shipped_liberty``
     - the shipped library the corner takes
   * - ``thresholds``
     - delay and slew thresholds, % of the swing
   * - ``arcs``
     - the clock and reset arcs with their tables, ns and pF
   * - ``constraints``
     - setup, hold, recovery, removal and min_pulse_width with their tables, both criteria and
       the search's counts (recovery and removal each carry the counts of their one shared
       search)
   * - ``capacitance``
     - each input pin's rise and fall capacitance, pF
   * - ``leakage``
     - each state's leakage, pW, with its ``when``
   * - ``groups``
     - the groups the JSON holds
   * - ``measured``
     - the netlist sha256 each group was measured on
   * - ``run``
     - decks, cache hits, seconds, jobs and commit of the run
   * - ``grid``
     - the slews and loads of the delay tables, shipped and added

Checks and limits
=================

The project's own checks are listed here with their limits. Each limit is given once, in this
table; the sections above describe how the figure is made.

.. list-table:: Own checks
   :header-rows: 1
   :widths: 22 38 18 22

   * - check
     - figure and limit
     - run by
     - on a miss
   * - unseen-point gate
     - each recovery, removal and min_pulse_width table read back at its three points off the
       grid, against a direct run: within 5% or 2 ps, whichever is larger
     - ``make gate``, in ``make check``
     - ``make check`` fails naming the point
   * - estimate bar
     - mle's mean absolute error of G on Vth_n and on Vth_p over the global-only campaign's 31
       dies: under 3.5 mV each, every die converged; marginal within two standard errors
     - ``make bar``, in ``make check``
     - the row ``plan:gate:estimate-bar`` must stand on signoff/pending, else ``make check``
       fails; a bar met while the row stands fails too
   * - sensor model's check
     - each set sensor's sample mean on each die of the main campaign (12 figures): within three
       standard errors of g at the die's true G and sigma_R; the sample sigmas are printed beside
       h and not judged
     - ``make estimate``, in ``make run``
     - ``make run`` fails naming the figures
   * - model design
     - least singular value of a fit's design at least 1e-9 of its largest
     - ``murocor estimate --train``
     - the training stops naming the two terms it can't separate
   * - screening
     - every corner of the trained box: the ring runs and slows at most 3 times
     - ``make sensors-study``
     - the candidate is left out of the sensors
   * - ring reading
     - on every deck, a candidate reading (every stage, or the running start) within 50 ppm of
       4 dropped and 12 counted periods, both at the converged step, and at the production step
       no farther from the converged reference than the reading in use plus 10 ppm
     - ``make ring-check``, outside CI
     - the reading is not adopted (reports/ring_check.md)
   * - converged step
     - one more halving of the reference's step moves dF by under 10 ppm, within three halvings
     - ``make ring-check``, outside CI
     - the check fails naming the decks
   * - three-level sensitivity
     - k from -1, 0 and +1 sigma_G against a least-squares fit through -1, -0.5, 0, +0.5 and +1:
       within 2% or 0.01 % per sigma_G, whichever is larger, and the same three sets chosen
     - ``make ring-check``, outside CI
     - three levels are not adopted
   * - grid
     - linear interpolation between grid points against ngspice at the midpoints: within half
       of 5% or 2 ps
     - ``make grid-study``, outside CI
     - the midpoint is added to murocor/grid_points.json
   * - mle convergence
     - Newton gain at most 1e-6; projected gradient at most 1e-5 a sample
     - every mle estimate
     - ``converged`` false; the bar fails on it
   * - constraint search
     - a bracket of 0.1 ps within 14 rounds; a pass-fail pattern rising with the value
     - every constraint point
     - char stops naming the deck
   * - ring window
     - the counted periods within 1.3 times (sensitivities) or 4 times (samples) the nominal
       ring's time
     - every ring deck
     - sensors and the model's runs stop; fab counts a stopped instance
   * - deck time-out
     - 3,600 s a deck, a safety net only
     - every deck
     - the deck fails
   * - reference timing
     - the reference deck's seconds, read back after ``make check``
     - ``make check``
     - a missing or unreadable timing fails ``make check``

Tests compare each kind of figure that sign-off does not simulate again with a hand calculation
or a second simulation: deck texts in tests/cases/ and decks written out by the tests.

Sign-off (``make signoff``, ``signoff run signoff/murocor.toml``) simulates the written
Liberty again on the kit's own SPICE. Its checks are liberty, arcs, reference and faults, with
the limits of the locked signoff/murocor.limits.toml. Only its last line SIGNOFF PASS signs the
library off. The planted faults in tests/faults/ each make one deliberate change to a copy of the
project, and sign-off's faults check requires each to be caught by the check signoff/murocor.toml
names for it.

Package layout
==============

The package is layered: a module imports only modules below it in this table, and no two
modules import each other.

.. list-table:: Modules, from the top
   :header-rows: 1
   :widths: 34 66

   * - module
     - contains
   * - murocor/__main__.py
     - ``python -m murocor``
   * - cli.py
     - the ``murocor`` command and its subcommands
   * - report_paper.py
     - reports/paper.md, the paper's figures and tables
   * - report_estimate.py
     - reports/estimate.md, the sensor model and the estimates
   * - report_fab.py
     - reports/fab.md, the campaigns
   * - ring_check.py
     - the ring check (``make ring-check``)
   * - estimate/
     - run.py (the command), train.py and model.py (the sensor model and its decks),
       inverse.py and mle.py (the estimators), record.py (estimate files), bar.py (the estimate
       bar)
   * - report_sensors.py
     - reports/sensors.md, the sensors and the studies behind them
   * - grid.py, liberty.py
     - the grid study; writing Liberty
   * - fab.py, corebench.py
     - virtual dies and the seed streams; ``make check``'s core-minutes and the reference deck
   * - char/
     - run.py (the command), profile.py (what the shipped library says of a cell), delay.py,
       pins.py, constraint.py (the one constraint search), lookup.py (reading a table back),
       unseen.py (the unseen-point gate)
   * - sensors.py
     - ring types, ring and chain decks, the sensors run, the screening and the sizing sweep
   * - cmdline.py
     - what the commands share: option types, the build folder, one-line errors
   * - spice.py
     - the runner, rendering of the deck templates, measures and the cache
   * - kit.py
     - the kit's paths, ngspice's environment and the shipped Liberty
   * - netlist.py
     - the netlist writer
   * - roset.py, files.py
     - scoring sets; writing results whole and the sources' commit

murocor/decks/ holds the deck templates, and murocor/ro_sizes.json, ro_screening.json and
grid_points.json the committed results of the sizing sweep, the screening and the grid study.

tests/ holds the pytest suite, with tests/cases/ for inputs the project writes itself and
tests/faults/ for the planted faults.
