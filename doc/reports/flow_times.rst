Flow times
==========

Cost of one power transient
---------------------------

The power bench's budget allows 30 s of CPU for one run of about 600 periods,
or 50 ms a period (design review R1, R2 and R14). The first figure is one
transient of ``cascode_main`` with the deck ``benches/cost/power_cost.sp``: a
class-AB bias of 0.30 mA an emitter (common-emitter bases at 0.84 V from an
ideal bias tee, common-base bases at 1.7 V, VCC 2.5 V through ideal chokes),
50 ohm a side through an ideal DC block with an ideal parallel tank tuned to
28 GHz less 23.7 fF of collector capacitance, a differential 28 GHz sine of
0 dBm available from 100 ohm, 100 periods with a maximum step of a fortieth
of a period, typical models at 27 C, and one thread.

The runs were made at commit 3803590 with
``benches/cost/run_cost.sh NETLIST OUTDIR``, once on the schematic
``netlist/cascode_main.spice`` and once on ``build/extracted/cascode_main.spice``
from ``signoff extract signoff/cascode.toml cascode_main``. The extracted
netlist holds 44 devices, 227 coupling capacitors and no wire resistance,
because Magic extracts none on nets that touch an npn13G2. The CPU time is
ngspice's total analysis time, the median of repeated runs on an 8-core
2.0 GHz Xeon under a load average of 1 to 2, which moved single runs by up to
40 %.

.. list-table::
   :header-rows: 1

   * - netlist
     - runs
     - CPU s (median, range)
     - time points
     - ms a period
     - us a point
   * - schematic
     - 9
     - 2.81 (2.63 to 4.13)
     - 4008
     - 28.1
     - 701
   * - extracted
     - 8
     - 3.50 (3.11 to 4.37)
     - 4008
     - 35.0
     - 873

Every run accepted all 4008 points, so the step limit of a fortieth of a
period set the step. On the extracted netlist the matrix fill-in rises from
192 to 780 non-zeroes and the factor time about doubles. At 35 ms a period a
600-period run of one cascode costs about 21 s, 70 % of the budget. The
``doherty_pa`` block adds the auxiliary cascode, the bias network and the
passive models, so its cost per period must be measured again on its own
netlist before the budget of 99 power runs can be confirmed; if it grows with
the device count it lands near 40 s a run, past the budget.

The deck also prints the fundamental output power over the last 20 periods as
a sanity figure: 12.14 dBm on the schematic and 10.16 dBm on the extracted
netlist, at 0 dBm available with an unmatched input. The schematic figure
agreed with a numpy FFT of the same waveform. It is not a Psat or gain result.

Cost of the benches on the cascode
----------------------------------

The power bench (``doc/benches.rst``) and the sp deck were run on
``cascode_main`` at commit 9341558. The power bench's CPU
time is its own ``bench_cpu_s``, the sum of ngspice's total analysis time
over its transients. The sp figure is ngspice's total analysis time of
``benches/cascode_sp.sp``, 161 frequency points and one operating point. The
extracted netlist is signoff's, from ``signoff run signoff/cascode.toml``.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - transients
     - CPU s
     - budget s
   * - power bench, schematic
     - tt
     - 10
     - 17.1
     - 30
   * - power bench, extracted
     - ss_hot
     - 11
     - 24.3
     - 30
   * - sp deck, schematic
     - tt
     - 1
     - 0.064
     - 10
   * - sp deck, extracted
     - tt
     - 1
     - 0.087
     - 10

Both fit the budget on the cascode, the power bench with 19 % to spare on the
extracted cell. This was the bare cell, before its stabilisation.

With the stabilisation network in the cell (commit 9e78b3d), the extracted
netlist holds four more MIMs and two more resistors, the input match rings
longer, and the bench waits 36 periods before its first window. In
``signoff run signoff/cascode.toml`` at that commit, run with its three
corners in parallel on the 8-core machine, the power bench took 69.5, 88.5
and 84.5 s of CPU at tt, ss_hot and ff_cold, in 9 transients each. One run
alone at ff_cold took 75.3 s. That is 2.3 to 2.9 times the 30 s budget, and
the Doherty stage will cost more: the bench needs fewer passes (a better
first thermal preset for each level) or shorter windows before the PA's 99
runs can fit.

At commit 976a290 (8.3 fF of neutralisation, the common-base bases fed through
100 ohm) the same run took 88.6, 114.7 and 82.3 s of CPU at tt, ss_hot and
ff_cold. The power bench settles a level in two or three transients of
40 to 80 periods, so a run spends about 700 periods. On the extracted cell at
tt and ff_cold the run does not finish, because the unstabilised cascode does
not settle under drive (``signoff/pending``). The whole ``doherty_pa`` block
holds about twice the HBTs and the passive models, so its cost per period has
to be measured on its own netlist before its 99 runs are budgeted.

Build and sign-off steps
------------------------

Measured on a clean clone at commit 7fb7f95 on the same 8-core machine, with
``/usr/bin/time``, one step after another. ``make test`` includes the GDS and
netlist builds and pytest. signoff uses several cores, so its CPU time exceeds
its wall time, and a 2-core machine will take longer.

.. list-table::
   :header-rows: 1

   * - step
     - wall s
     - CPU s (user + sys)
   * - ``make gds``
     - 3.6
     - 3.6
   * - ``make netlists``
     - 0.2
     - 0.2
   * - ``make test``
     - 4.8
     - 5.7
   * - ``signoff run signoff/primitives.toml``
     - 12.7
     - 31.8
   * - ``signoff run signoff/cascode.toml``
     - 12.6
     - 29.2
   * - ``signoff run signoff/driver.toml``
     - 1.3
     - 2.2
   * - ``signoff run signoff/doherty_pa.toml``
     - 2.7
     - 4.2

The whole of ``.ci/run`` on a clean clone with an empty HOME, including the
creation of the virtual environment from PyPI, took 86 s of wall time and
122 s of CPU. No bench runs yet, so these figures hold DRC, LVS and extraction
only.

With the benches on the stabilised cascode, ``.ci/run`` on a clean clone at
commit 1c1b354, held to two cores with ``taskset -c 0,1`` and an empty HOME,
took 4 min 21 s of wall time and 6 min 42 s of CPU, against the 60 minute
limit.

With the bias networks in the cells, the 14-emitter main, KLU in the power
bench's transients, the loop bench and the 30-sample collector rows at
ff_cold, ``.ci/run`` on a clean clone at commit 368d91a, held to two cores
with ``taskset -c 0,1`` and an empty HOME, took 21 min 53 s of wall time and
42 min of CPU (2493 s user, 43 s system), against the 60 minute limit. That
clone had no copy of ``shared/`` beside it, so signoff's lock check reported
not applicable there; ``signoff lock`` in the working tree passed. The
cascode configuration is most of it: ``signoff run signoff/cascode.toml`` took
7 min 54 s and 58 min of CPU on the 8-core machine at commit b625c03, of which
the 33 power runs (three corners and 30 samples at ff_cold) are the largest
part at 61 to 76 s of ngspice analysis time each (``bench_cpu_s``, which
follows elapsed time). The power bench's cost is the subject of its own issue.

Cost of the power bench, one transient a level
-----------------------------------------------

The power bench at commit 5acf8a9 (one transient of 60 periods a level with
the thermal rule, ``doc/benches.rst``) was run once at each corner on the
schematic and on signoff's extraction of ``cascode_main``, one run after
another on one core of the 8-core machine while ``.ci/run`` held two others,
with the corner's models in a header like signoff's. The CPU is the bench's
``bench_cpu_s``, the user and system time of its ngspice processes, and
includes the sp run that tunes the bench and every retry.

.. list-table::
   :header-rows: 1

   * - netlist
     - corner
     - CPU s
     - ngspice runs
     - retries
     - target s
   * - schematic
     - tt
     - 19.0
     - 8
     - 1
     - 15
   * - schematic
     - ss_hot
     - 21.7
     - 9
     - 2
     - 15
   * - schematic
     - ff_cold
     - 30.2
     - 9
     - 2
     - 15
   * - extracted
     - tt
     - 24.6
     - 9
     - 2
     - 15
   * - extracted
     - ss_hot
     - 35.7
     - 11
     - 3
     - 15
   * - extracted
     - ff_cold
     - 38.9
     - 10
     - 3
     - 15

The extracted run misses the 15 s target at every corner, by 1.6 to 2.6
times. A level of 50 periods cost 2.4 to 3.1 s of ngspice analysis on the
extracted cell (841 equations under KLU, 2008 time points) at commit e136fd5,
the tuning sp run 0.65 s and each short transient about 0.6 s, so a run of
four or five levels of 60 periods without a retry costs about 16 to 20 s.
Every retry adds a whole level. The warm-up of 40 periods that the input
match needs at ff_cold over mismatch (``doc/benches.rst``) costs a fifth more
than the 30 periods that the issue's measurement used, on a cell that has
since grown to 14 emitters a side with its bias networks.
The retries come from the thermal presets. Each device's rise feeds back on
its dissipation by up to k = 0.59, so its steady rise lies up to 2.4 times
further from the preset than rth times its dissipation shows, and the
dissipation bends up as the stage compresses, so a straight line through the
last two levels falls short at the level past compression. Three schemes of
prediction were run at tt on the extracted cell with the 30-period warm-up
before this one: the last
two levels' rises on a line in dBm with no feedback (30.3 s, 3 retries), the
feedback taken from the short transient and the level's first transient
(21.1 s, 2 retries, and 2.4 K off on the schematic at one level), and a
parabola through the last three levels (23.7 s at tt, 34.9 s at ss_hot and
36.2 s at ff_cold, 2 to 3 retries).

For comparison, the bench before this change (commit a28f47f: KLU, three
passes a level and secant presets) took 41.2 s of ngspice analysis at tt on
the extracted cell, and 51.1 s of CPU for the whole ``signoff sim`` command
under ``/usr/bin/time``, alone on one core. Its figures and the new bench's
agree within 0.04 dB and 0.04 PAE points (psat 15.372 against 15.372 dBm,
pae_peak 29.29 against 29.29 %, pae_bo6 14.54 against 14.50 %).

With the bench of one transient a level, ``.ci/run`` on a clean clone at
commit 5acf8a9, held to two cores with ``taskset -c 0,1`` and an empty HOME
while other work used the machine's other cores, took 18 min 42 s of wall
time and 33 min of CPU (1911 s user, 48 s system), against the 60 minute
limit. pytest took 3 min 19 s of it, of which the fast and slow power runs on
the schematic are about 2 min.

Cost of the power bench in one ngspice session
-----------------------------------------------

The power bench at commit c20faef (``doc/benches.rst``: each level's
transient stopped at the first checkpoint that passes, later levels in one
shared session, windows of 6 periods and a thermal window of 10) was run
three times at each corner on signoff's extraction of ``cascode_main`` and on
its schematic, each run alone on one core of the 8-core AMD EPYC machine
while other bench runs held other cores, from the decks that
``signoff sim signoff/cascode.toml power --corner C --samples 0`` (with
``--schematic`` for the schematic) wrote. The CPU is ``bench_cpu_s``, the
user and system time of the bench's ngspice processes, which includes the
tuning sweep and every retry. The three runs of a corner gave the same
figures and the same Newton iteration count to the last digit.

.. list-table::
   :header-rows: 1

   * - netlist
     - corner
     - CPU s (median, range of 3)
     - Newton iterations
     - us an iteration
     - retries
     - target s
   * - extracted
     - tt
     - 6.73 (6.33 to 7.11)
     - 19868
     - 339
     - 0
     - 15
   * - extracted
     - ss_hot
     - 8.73 (8.30 to 9.54)
     - 23388
     - 373
     - 0
     - 15
   * - extracted
     - ff_cold
     - 9.38 (9.22 to 9.87)
     - 29616
     - 317
     - 0
     - 15
   * - schematic
     - tt
     - 5.43 (5.08 to 6.04)
     - 18812
     - 289
     - 0
     - 15
   * - schematic
     - ss_hot
     - 5.15 (4.78 to 6.29)
     - 18344
     - 281
     - 0
     - 15
   * - schematic
     - ff_cold
     - 6.09 (5.94 to 6.15)
     - 25316
     - 241
     - 0
     - 15

Every run meets the 15 s target on this machine, the worst (extracted,
ff_cold) with 34 % to spare. The iteration count is the figure to carry to
another machine: the same plan, run in an earlier session on the 8-core
2.0 GHz Xeon of the tables above (whose run folders were not kept), gave the
same counts at 700 to 800 us an iteration, 15.8, 17.8 and 20.8 s at tt,
ss_hot and ff_cold, which misses the target there by up to 39 %. The CI
machine's speed decides which of the two holds for ``.ci/run``.

The slow reference of the same commit (408 periods of warm-up a level) took
61.8, 75.2 and 97.9 s at tt, ss_hot and ff_cold on the extracted cell,
226316 to 360007 iterations, 7.9 to 12.2 times the fast mode.

What was run on the way, each at the three corners on the extracted cell
(earlier sessions, on the Xeon, one run a setting unless said):

* One ngspice process a transient, each loading the kit's models and the
  netlist (0.2 to 0.5 s of CPU a transient), against one shared session whose
  circuit is reset between transients (about 0.05 s): the same figures to
  the last digit, about 0.3 s saved a transient.
* Windows of 10 periods (thermal window 10) against windows of 6 (thermal
  window 10): 23587, 28707 and 34859 iterations against 19868, 23388 and
  29616, 15 to 19 % fewer, with the figures of the cross-check in
  ``doc/benches.rst``. Windows of 6 with a thermal window of 6 left thermal
  errors up to 0.49 K against the 0.5 K rule, too close to it, and the
  thermal window went back to 10.
* A tail of 10 periods, and a warm-up of at least 8 periods: two retries at
  ff_cold, which cost more than they saved.
* ngspice's abstol, vntol, reltol (2e-3) and chgtol: iteration counts moved by
  2 % or less, and reltol is the kit's.
* A fixed emphasis of 1.8 times the drive in place of the one from the group
  delay, a transient that does not save its first periods (tstart), and a
  prediction of the next level's rises from the last levels in place of the
  tail were run and not kept; their figures are not recorded here.

Where the time goes, from ngspice's ``rusage all`` and a profile of one run
at tt on the extracted cell in an earlier session: about 60 % in ngspice's own transient code (device load 2.05
of 3.29 s of analysis, KLU's factor 0.7 s) and about 17 % in the HBT model's
compiled code, so the remaining cost is the periods and the Newton iterations
themselves.

With the session bench, ``.ci/run`` on a clean clone at commit d70b391 (held
to two cores with ``taskset -c 0,1`` and an empty HOME) took 6 min 40 s of
wall time and 10 min 32 s of CPU, and failed: the cascode's ``collector_dc``
row read the operating point's current under drive, because ``delete all``
in the session dropped the saves of the device vectors (fixed at commit
d49357b).

Doherty stage on its schematic
------------------------------

``.ci/run`` on a clean clone at commit 04c0a0e, held to two cores with
``taskset -c 0,1`` and an empty HOME, took 23 min 41 s of wall time and 43 min
53 s of CPU (2508 s user, 125 s system), against the 60 minute limit. Of that,
``signoff run signoff/doherty_pa.toml`` spent 412 s in its rows (sp and
aux-on sp runs at three corners and 30 samples, 33 power runs) and 635 s in
its two faults (each the 30 power runs of its row under the patch), 17 min
27 s in all against the 32 minute budget on two cores. pytest took 1 min 56 s
of it. On this machine one Doherty power run on the schematic cost 12.2,
38.4 and 62.5 s of CPU at tt, ss_hot and ff_cold, and 15.7 s on average over
the 30 samples at tt, against the plan's 30 s a Doherty run
(``doc/studies/doherty.rst``, Cost); ff_cold misses it by a factor of two,
because its 4 dBm level needs three retries. The extracted block is not built
yet, so none of these figures holds its wire capacitance.
