Benches
=======

The benches are plain ngspice decks and circuits in ``benches/``, run by
signoff at every corner and mismatch sample on the extracted netlists. An
S-parameter deck writes its sweep into its run folder, and
``python -m kusrfcells.rf.measure BENCH`` prints the figures from it as
``name = value`` lines. The power bench is a signoff command bench,
``python -m kusrfcells.rf.power_bench PLAN``, which writes and runs its own
ngspice decks from the corner's header and the cell's netlist.

Every ngspice run uses one thread and a fixed seed, and every loop in a bench
is bounded by a count of periods, passes or levels, never by time.

Bias of the cascode benches
---------------------------

The cascode cells carry their own bias networks, so a bench only supplies
what the PA's surroundings will: VCC, a reference current into ``IREF`` and
inductive feeds from ``VBB`` to the bases. The reference current is an ideal
source from VCC (``iref_ce``: 0.5 mA for ``cascode_main``, 0.3 mA for
``cascode_aux``), so its power counts in VCC's DC power, and the feeds are
ideal 2 nH chokes. ``VCB`` is an inner net, printed as ``vcb_v`` from the
label that the layout draws on it.

The auxiliary's class-C network cannot hold its array at the current it draws
under drive, so ``benches/cascode_aux_on_sp.sp`` holds the bases from an ideal
bench reference instead (``iref_on`` into a diode-connected npn13G2 with the
array's ballast), with ``VBB`` left open and ``VCB`` still from the cell's own
regulator. ``benches/cascode_aux_sp.sp`` takes the auxiliary at its own
quiescent point.

S-parameter bench
-----------------

``benches/cascode_sp.sp`` (and the two auxiliary decks) has four 50 ohm ports at the cell's pins (port 1
``IN_P``, 2 ``OUT_P``, 3 ``IN_N``, 4 ``OUT_N``) behind 1 F blocks and 1 uH
feeds, and sweeps 1 to 80 GHz in 1 GHz steps, 26 to 30 GHz in 50 MHz steps and
81 to 200 GHz in 1 GHz steps.
scikit-rf converts the four-port to mixed mode (its ``se2gmm`` pairs adjacent
ports, so the inputs and the outputs are put side by side first).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``gain_db``
     - abs S21dd at 28 GHz, 100 ohm differential ports
   * - ``s11_db``
     - greatest abs S11dd from 26.5 to 29.5 GHz
   * - ``k_min``, ``delta_max``
     - least Rollett K and greatest abs delta of the differential two-port, 1 to 80 GHz
   * - ``k_cm_min``, ``delta_cm_max``
     - least Rollett K and greatest abs delta of the common-mode two-port, 1 to 80 GHz
   * - ``k_wide_fail_points``
     - number of points above 80 GHz, up to the top of the sweep, where the differential or the common-mode two-port has K <= 1 or abs delta >= 1 while U >= 1 or is not passive
   * - ``k_wide_min``
     - least K of either two-port above 80 GHz, printed for information
   * - ``wide_top_ghz``
     - highest frequency of the sweep
   * - ``gain_tuned_db``
     - transducer gain at 28 GHz with an ideal output tank and an ideal lossless input match (``sp_tuned`` only)
   * - ``gain_q15_db``
     - the same gain with both inductors of the tuning at Q = 15 (``sp_tuned`` only)
   * - ``vref_v``, ``icc_ma``
     - reference base voltage and total collector current at the quiescent point

The cascode's own gain row is taken with ideal bench matching, because the
Doherty stage's passives will sit there. The matching is computed from the
cell's own differential two-port at 28 GHz (``kusrfcells.rf.tuning``): an
inductor on each output that cancels the output susceptance (with the input
matched), and on each input a shunt C at the 50 ohm source and a series L that
conjugately match the input. Each view of the cell therefore gets its own
tuning. In ``signoff sim signoff/cascode.toml sp --corner tt`` a match tuned
once to the schematic left the extracted cell at 7.8 dB with abs S11 of
-0.2 dB, against 19.4 dB with its own tuning. Rollett K does
not change under lossless embedding, so the K figures come from the bare
ports.

The tuned gain was compared once with a second simulation,
``doc/runs/tuned_gain_check.sp``: the schematic at tt with the tuning's own
elements (1275 pH tank, 147.8 fF and 904.0 pH match with the 0.3 pF block) in
an ngspice ``.sp`` gave abs S21dd of 20.48 dB and abs S11dd of -25.1 dB at
28 GHz, against the 20.49 dB that the tuning computed.

The ``gain_q15_db`` figure repeats the tuning with a series resistance of
omega L / Q in the tank inductor and in the match's series inductor, with
Q = 15 at 28 GHz. The tank is sized so that R + jwL still cancels the output
susceptance B, which needs wL (1 + 1/Q^2) = 1/B and leaves a conductance of
B/Q beside the load. The series inductor is solved with its loss in place. A
shunt C at the source brings the arm R + X/Q + j(X_in + X) to 50 ohm exactly
when its magnitude squared equals 50 (R + X/Q), a quadratic in the inductor's
reactance X whose larger root is taken. The tank and the match depend on each
other through y12, so they are iterated until the source admittance moves by
less than 1e-12 of itself, and a tuning that has not converged in 50 passes
fails. The gain is that of the whole chain between 100 ohm terminations, so
the power lost in the match counts against it.

The lossy gain was compared once with a second simulation,
``doc/runs/lossy_gain_check.sp``: the schematic at tt with the tuning's own
elements (a side: 1136.5 pH and 13.33 ohm in the tank, 111.9 fF, 679.6 pH and
7.97 ohm in the match) in an ngspice ``.sp`` gave abs S21dd of 16.290 dB and
abs S11dd of -60.1 dB at 28 GHz, against the 16.291 dB that the tuning
computed. The tank's resistance would drop about 40 mV of VCC, so the check
couples the tank to ground through 1 F and keeps the bench's 1 uH feeds.

.. list-table::
   :header-rows: 1

   * - view at tt
     - ``gain_tuned_db``
     - ``gain_q15_db``
   * - schematic
     - 18.06 dB
     - 16.29 dB
   * - extracted
     - 16.68 dB
     - 13.42 dB

Above 80 GHz the cell is judged on Mason's unilateral gain U as well as on K
and delta, with U computed from the S matrix as abs(S21 - S12)^2 / (1 -
abs S11^2 - abs S22^2 + abs(delta)^2 - 2 Re(S21 S12*)). A point counts against
the cell where the two-port is not unconditionally stable (K <= 1 or abs
delta >= 1) while U >= 1. A passive two-port (no negative eigenvalue of I -
S^H S) with U below 1 cannot give power gain in any lossless reciprocal
embedding, so only such a point is excused. A two-port that is not passive
has U taken as infinite, because the formula can return a U below 1 for a
two-port with abs S11 above 1 (K = 17.9 and abs delta = 1.435 in a case of
the design review). Where the denominator is not positive, U is infinite as
well. The measurement fails if the sweep has no point above 80 GHz, and
``wide_top_ghz`` shows how far it reached. At tt
the schematic and the extracted cell have no failing point up to 200 GHz,
with ``k_wide_min`` of 5.40 and 3.34.

Doherty S-parameter benches
---------------------------

``benches/doherty_sp.sp`` takes ``doherty_pa`` at its quiescent point with
the surroundings that the PA has on the chip: VCC from ``vdd``, ``VDD_BIAS``
from ``vdd_bias``, an ideal 100 uA reference from ``VDD_BIAS`` into ``IREF``
and four 50 ohm ports straight on the pins (port 1 ``RFIN_P``, 2
``RFOUT_P``, 3 ``RFIN_N``, 4 ``RFOUT_N``). The block carries its own match,
DC blocks, VCC feed and base feeds, so the deck adds no block, choke, tank or
match. The sweep is that of the cascode decks, and ``measure sp`` prints the
figures of the table above. The deck also prints ``icc_ma``, ``ibias_ma``
and ``port_dc_ua``, the summed DC current of the four ports, which must be
zero for a block with DC blocks at its pins.

``benches/doherty_aux_on_sp.sp`` runs the same sweep with the auxiliary at
its mean current under drive. An ideal bench source ``IAUX`` from ground
into the inner net ``xdut.iref_aux`` raises the auxiliary's reference. The
deck sizes it at each corner and sample. A DC sweep of ``IAUX`` from 0 to
20 mA in 50 uA steps is taken, and the value at which the rise of the VCC
current over the quiescent point reaches ``ie_aux_on`` times ``aux_emitters``
(2 mA and 20 by default) is used for the sp sweep. The rise is taken as the
auxiliary's collector current. This holds while the main's bias does not
move with ``iref_aux``, and the block's base feeds must keep the two arrays'
bases apart at DC. A run whose sweep never reaches the target stops with an
error before the sp sweep, and so does one whose block has no
``iref_aux`` net, because ``IAUX`` then moves no VCC current.
The deck prints ``iaux_a`` (the added current), ``ie_aux_ma`` (the current
an emitter that it gives), ``icc_ma`` and ``vref_aux_v``.
``tests/test_doherty_benches.py`` runs the deck on kit-free stand-ins of the
block.

The schematic of commit 9b271f3 was run with ``signoff sim
doc/runs/doherty_sp.toml BENCH --corner NAME --schematic --samples 0``, a
configuration that holds the two decks and the rows proposed for them. In the
table, "aux on" is the second deck at 2 mA an emitter. The worst abs S11dd
lies at 26.5 GHz at ff_cold, which misses the -10 dB row. The greatest abs
delta of both modes lies at 80 GHz, where the block's ports reflect almost
all of the power (abs S11dd 0.987 and abs S22dd 0.995 at ff_cold) and abs
S21dd is 0.002, so the 0.98 there comes from the passive out-of-band match
and not from gain.

.. list-table:: Doherty sp benches, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``gain_db``
     - 19.09
     - 13.75
     - 22.52
   * - ``s11_db``
     - -15.20
     - -14.15
     - -8.15
   * - ``k_min`` / ``k_cm_min``
     - 16.45 / 4.56
     - 19.98 / 6.58
     - 13.56 / 3.07
   * - ``delta_max`` / ``delta_cm_max``
     - 0.979 / 0.978
     - 0.977 / 0.975
     - 0.982 / 0.980
   * - ``k_wide_fail_points``, both decks
     - 0
     - 0
     - 0
   * - ``icc_ma``
     - 16.60
     - 15.39
     - 17.79
   * - aux on: ``iaux_a``
     - 2.824 mA
     - 2.187 mA
     - 3.726 mA
   * - aux on: ``k_min`` / ``k_cm_min``
     - 14.37 / 4.01
     - 14.06 / 5.23
     - 14.34 / 2.94
   * - aux on: ``gain_db`` / ``s11_db``
     - 18.41 / -12.75
     - 12.86 / -7.21
     - 21.76 / -12.02

The sizing was compared once with the device currents on the same
schematic (``@q`` collector currents of the auxiliary's 20 common-emitter
devices, outside signoff). At the three corners the mean was 1.492 to
1.494 mA for a target of 1.5 mA and 1.992 to 1.997 mA for 2 mA, and the
main's devices moved by less than 0.01 uA. At ss_hot the auxiliary's network
cannot hold more than about 2.88 mA an emitter at DC (at about 7 mA of
``IAUX``), so a target of 3 mA fails there. Over 30 mismatch samples at tt
(``--samples 30``) the least ``k_cm_min`` is 4.39 at the quiescent point and
3.85 with the auxiliary on at 1.5 and 2 mA, and the worst ``s11_db`` is
-13.60 dB.

Power bench
-----------

Each plan (``benches/plans/cascode_main.json``,
``benches/plans/doherty_pa.json``) holds the cell, the bench circuit, the
tuning, the supplies and the drive plan. The bench first runs the sp deck's
circuit at the corner over three points (28 GHz and 50 MHz either side, in
place of the deck's own sweep). The plan's ``tuning`` sets what is taken from
them.

.. list-table::
   :header-rows: 1

   * - ``tuning``
     - cell
     - taken from the three points
   * - ``bench``
     - a bare cell (``cascode_main``)
     - an ideal tank and input match, and the group delay of the tuned chain
   * - ``none``
     - a block matched by its own networks (``doherty_pa``)
     - the group delay, from the phase of the block's S21dd between 27.95 and 28.05 GHz

A plan with bench tuning must give the series block ``cblock``, and a plan
without must not. A plan whose ``tuning`` is missing or not one of the two
fails the run.

The cascode's transient circuit
(``benches/cascode_power.cir``) drives the cell from a 100 ohm
differential source through the tuned input match and a 0.3 pF series block
(taken out of the match's inductor), biases it as the sp deck does (the
cell's own networks, the reference current from VCC and 2 nH chokes from
``VBB``), and loads each collector with its tank inductor from VCC and
50 ohm. Blocks and feeds are kept small, and the output blocks never recharge
because the tank holds every collector at VCC.

The Doherty's circuit (``benches/doherty_power.cir``) has no bench element
between the block and its terminations: a 100 ohm differential source at
``RFIN``, 50 ohm a side to ground at ``RFOUT`` (the block blocks the DC of its
own output), VCC, VDD_BIAS, and an ideal 100 uA reference current drawn from
VDD_BIAS into ``IREF``. PDC counts VCC and VDD_BIAS, so the reference
current's power is part of it. Its sp deck, ``benches/doherty_sp.sp``, has the
same surroundings with 50 ohm ports at the pins.

The bench reads the HBTs from the netlist below the cell's subcircuit, down
through every subcircuit instance that the netlist defines (the schematic of
``doherty_pa`` holds ``cascode_main`` as ``xmain``), and names each device by
its instance path as ngspice does (``xdut.xmain.xceqa0``, whose current is
``@q.xdut.xmain.xceqa0.qnpn13g2[ie]`` and whose thermal node is
``xdut.xmain.xceqa0.t``). A terminal that reaches a subcircuit's port takes
the net that the port connects to one level up, so every terminal ends as a
bench node or an inner net under ``xdut``. The plan's ``bias_nodes`` are named
from the cell in the same way: ``xmain.vcb`` is ``xdut.xmain.vcb``, and
``xmain.iref`` is the Doherty's own ``iref_main``. Two that meet on one net are
preset once. Instances of the kit's subcircuits (those of the model libraries
in the kit's ``libs.tech/ngspice/models``) and of subcircuits in files that the
header includes (``inductor2``) are leaves. The reader fails on an instance of
a subcircuit that none of these defines, on an instance whose net count
differs from its subcircuit's port count, on a bias node that is no net of its
subcircuit, on instances nested deeper than 16 levels, and on a kit HBT other
than npn13G2, whose thermal node the bench would not preset. In
``tests/test_power_bench.py::test_hierarchical_vectors_resolve_in_ngspice``
ngspice prints every vector that the bench names for the two-level case
``tests/cases/power_hierarchy.spice``.

The transients use KLU (``.option klu``), which the kit's ``.spiceinit``
leaves off. On the extracted cells Sparse 1.3 fills in three to four times
more on the coupling capacitors, and
``tests/test_power_bench.py::test_klu_and_sparse_agree_on_the_extracted_cell``
holds one drive of the extracted ``cascode_main`` at tt to the same Pout and
DC power within 0.1 % under both solvers. The sp decks stay on Sparse.

Each drive level is one transient with a step of a fortieth of a period,
driven through one ngspice session (``kusrfcells.rf.session``: ngspice
started with ``-p``, its commands written to its input and each answer read up
to a marker that the bench echoes). The transient stops at checkpoints with
``stop when time`` and ``resume``, so it runs only as long as its level needs,
and every figure of the level comes from the last window before the
checkpoint where it stopped. A level is settled when two rules hold.

* Electrical: between the last two windows of 6 periods the fundamental moves
  less than 0.02 dB and each supply's DC power moves less than 0.5 % of the
  total DC power. A share of the total is used, not each supply's own current,
  because the common-base bias current passes through zero as avalanche
  reverses it.
* Thermal: every HBT's mean rise over the last 10 periods lies within 0.5 K of
  rth times those periods' dissipation. The model's thermal network is one rth
  in parallel with cth, so rth times the dissipation is the mean rise plus tau
  times the slope, which the bench takes from the means of the first and the
  last four periods of the 10 on each device's thermal node.

The electrical rule alone cannot see the thermal drift, because a level is
far shorter than the 136-period time constant (rth x cth from the kit's model
card at Nx = 1). The first checkpoint falls at 22 periods (a warm-up of at
least 10 and two windows of 6) and the next every 4 periods up to 52. The
transient stops at the first checkpoint whose two windows pass the electrical
rule, or at 52 periods, and both rules then judge it. A level that fails
either rule is run once more from the steady rise that its last 10 periods
predict, up to three transients, and a level that still fails fails the run.
The run prints the number of such retries as ``bench_retries``.

The input match rings up over several periods, which a plain start leaves to
the warm-up. The bench takes the group delay of the tuned chain (the cell's
differential two-port between the bench's match and tank) from the tuning
sweep at 28 GHz and 50 MHz either side, and drives the first 4 periods of each
transient at 1 / (1 - exp(-4 T / delay)) times the level's amplitude (at most
3 times), the multiple that brings a one-pole envelope with that time constant
to its final value at 4 periods. On the extracted ``cascode_main`` at tt the
delay came out at 4.39 periods and the multiple at 1.67. Without bench tuning
the delay is that of the block's own S21dd. On the schematic of
``doherty_pa`` at tt (commit 9f52ea4) it came out at 3.07 periods and the
multiple at 1.37.

Each transient presets the HBTs' thermal nodes and the plan's ``bias_nodes``
with ``.ic``. The first level starts from the operating point, which holds the
quiescent rise, in a session of its own. After the first level a short
transient of 8 periods at the same drive, with every thermal node preset 2 K
above its settled rise, gives each device's thermal feedback k from the two
(mean rise, rth times dissipation) points over their last 4 periods: the
dissipation moves with the temperature, by k kelvin of rth times the
dissipation for each kelvin of rise, so the steady rise lies 1 / (1 - k)
further out than rth times the dissipation. On the extracted ``cascode_main``
at tt k came out between 0.013 and 0.594 over the devices. A level that needs
a second transient updates k from its two transients (the plan's
``thermal_feedback`` stands in for a device whose rise did not move by
0.05 K).

When a level has settled and the sweep has a next level, its transient runs on
for 12 periods at the next level's drive (with the same 4 periods of
emphasis on the step), and the last 4 of them give each device's rise and
rth times its dissipation at the next drive and the bias nodes' means. The
next level starts from the steady rise that these give with k, and from those
bias means. The bias networks inside the cells settle over tens of periods
under drive (the common-base regulator's ``VCB`` with a time constant near
20 periods), which is why they are preset as the thermal nodes are. The base
feed is preset on ``IN_P`` rather than on ``VBB``: on the schematic, KLU
stopped ("out of memory") on an ``.ic`` on ``VBB`` beside those on the thermal
nodes, and an ``.ic`` on both bases closes a loop of forced nodes and chokes.

Every transient after the first level (the feedback probe, the later levels
and any retry) shares one ngspice session. Its circuit is loaded once with
the amplitude and every preset as a parameter (``.param presetN`` and
``.ic v(node)={presetN}``), and each later transient sets them with
``alterparam`` and ``reset``, which spares the loading of the kit's models and
the extracted netlist for each transient. ``reset`` also clears the list of
saved vectors, so the bench saves them again after each one. The bench fails
when ngspice does not answer ``reset`` with its re-load, when a preset node's
first point differs from its preset, or when a source's sine amplitude is not
the plan's share of the level's.

With ``--slow`` the bench is its own reference: each level waits three
thermal time constants (408 periods) before its two windows, without the
emphasis and without the tail, from presets on a straight line through the
steady rises of the last two levels against the drive amplitude.

The fast bench was held to the slow one once, outside CI, on signoff's
extraction of ``cascode_main`` and on its schematic at every corner, each run
alone on one core of the 8-core AMD EPYC machine with the corner's models
(the decks that ``signoff sim signoff/cascode.toml power --samples 0`` wrote),
all at commit c20faef.

.. list-table::
   :header-rows: 1

   * - netlist
     - corner
     - psat_dbm fast / slow
     - pae_peak_pct fast / slow
     - pae_bo6_pct fast / slow
   * - extracted
     - tt
     - 15.365 / 15.368
     - 29.253 / 29.275
     - 14.471 / 14.513
   * - extracted
     - ss_hot
     - 13.791 / 13.750
     - 25.075 / 24.975
     - 12.261 / 12.189
   * - extracted
     - ff_cold
     - 16.475 / 16.496
     - 31.385 / 31.365
     - 17.228 / 17.274
   * - schematic
     - tt
     - 15.456 / 15.456
     - 28.906 / 28.921
     - 14.609 / 14.608
   * - schematic
     - ss_hot
     - 13.910 / 13.859
     - 25.214 / 25.077
     - 12.469 / 12.372
   * - schematic
     - ff_cold
     - 16.705 / 16.715
     - 30.811 / 30.737
     - 18.340 / 18.362

On the extracted cell every difference lies within 0.05 dB and 0.3 PAE
points, the largest being psat at ss_hot (+0.041 dB) and pae_bo6 at ff_cold
(-0.046 points). At ss_hot the first level past 1 dB of compression (-10 dBm
available, 1.21 dB) gave 5.935 against 5.930 dBm and 8.70 against 8.70 % PAE.
No level of the three corners differs by more than 0.035 dB or 0.11 points;
the largest is at ss_hot at 0 dBm (13.627 against 13.592 dBm, 24.90 against
24.79 %).

On the schematic at ss_hot psat misses by 0.001 dB: +0.051 dB (13.910 against
13.859 dBm). No level there differs by more than 0.023 dB, but psat is
interpolated at the 4 dB crossing between -4 and 0 dBm, and the gain at 0 dBm
moves the crossing as well as the output, so the level's +0.023 dB becomes
+0.051 dB in psat. The fast mode reads high at the level near 4 dB of
compression at ss_hot on both views. An electrical rule of 0.01 dB in place
of 0.02 dB (an experiment outside the bench, same commit) brought the
schematic to +0.023 dB and left the extracted cell at +0.041 dB, for 4 to 8 %
more Newton iterations on the extracted cell, so the electrical window does not
explain the extracted cell's part of it; that cause is not found. The miss is
listed here and in the issue's closing note; CI holds the schematic at tt
only.

The Doherty was run on its schematic at every corner, outside CI, with the
plan and the bench of commit 4e1a475 (the schematic is that of 9f52ea4) and
``signoff sim doc/runs/doherty_power.toml power --corner NAME --schematic
--samples 0`` for the fast mode. That configuration holds the
power bench as a command bench and the ``inductor2`` model, with the
block's corners. The slow mode was started directly on the header and the
netlist that signoff wrote for each corner. Each run had one core to itself.

.. list-table::
   :header-rows: 1

   * - corner
     - psat_dbm fast / slow
     - pae_peak_pct fast / slow
     - pae_bo6_pct fast / slow
     - gain_ss_db
     - bench_cpu_s fast / slow
     - bench_iterations fast / slow
     - bench_retries fast / slow
   * - tt
     - 15.669 / 15.664
     - 24.137 / 24.157
     - 16.411 / 16.398
     - 17.83
     - 13.2 / 138.7
     - 26062 / 271104
     - 0 / 0
   * - ss_hot
     - 14.898 / 14.881
     - 20.965 / 20.931
     - 12.944 / 12.925
     - 14.03
     - 43.0 / 181.1
     - 44033 / 322050
     - 0 / 0
   * - ff_cold
     - 15.016 / 14.974
     - 23.662 / 23.580
     - 16.137 / 16.047
     - 20.80
     - 70.5 / 374.0
     - 94620 / 721751
     - 3 / 3

At every corner psat, pae_peak and pae_bo6 lie within 0.05 dB and 0.3 PAE
points of the slow mode, the largest being psat at ff_cold (+0.042 dB). No
level differs by more than 0.024 dB (15.988 against 15.964 dBm at ff_cold at
0 dBm, where the PAE reads 23.92 against 23.82 %). At ff_cold the fast mode
retried the 0 dBm level once and the 4 dBm level twice, on the thermal rule,
and the slow mode retried the levels at -5, 0 and 4 dBm once each. The
compression crosses 4 dB between the levels at 0 and 4 dBm at tt, between
-5 and 0 dBm at ff_cold, and between 4 and 7 dBm at ss_hot, the one corner
that needed a fifth level.

At ff_cold the slow mode's ``spur_dbc`` was -58.9 dBc, at 0 dBm, where tt and
ss_hot read -101.9 and -82.8 dBc. On the schematic of commit 9b271f3 the slow
mode read -56.5 dBc there too, and that record of the 4 dBm level was looked
at once more, outside the bench. A window of 400 periods shows no discrete
line. Its largest bins lie within 0.3 GHz of f0, at -64 to -66 dBc, and the
fundamental's envelope, taken two periods at a time, wanders by 0.05 % over
the last 200 periods. The short window reads that wander as lines next to the
fundamental. Its cause is not found. The block's extracted view was not run.

In CI,
``tests/test_power_bench.py::test_fast_and_slow_modes_agree_on_the_schematic``
runs both modes on the schematic of ``cascode_main`` at tt and holds the same
limits, and
``tests/test_power_bench.py::test_planted_5_k_preset_is_caught_on_the_schematic``
starts a level 5 K above its settled rise, which passes the electrical rule
and fails the thermal one, and needs a retry that settles.

The cascode's drive plan starts at -25, -10, -4 and 0 dBm of available power
and adds 3 dB steps, up to 6 levels, until the gain has compressed by at least
4 dB from the first level. The Doherty's starts at -20, -5, 0 and 4 dBm and
adds 3 dB steps up to 7 levels (13 dBm), which brackets 4 dB of compression
for a small-signal gain of 12 dB and a Psat up to 16 dBm.

The Doherty's ``bias_nodes`` are the slow nets of each cell's bias network, as
in the cascode's plan (``vcb``, ``bias_vf``, ``bias_cf``, ``bias_b2``,
``bias_cref`` and the reference ``iref``, and the auxiliary's ``bias_joff``),
each cell's base feed ``vbb`` (the block's ``vbbm`` and ``vbba``), and the
gates of the block's two PMOS mirrors (``pg_m`` and ``pg_a``), each with a MIM
capacitor of 25.77 um a side to VCC behind a diode-connected PMOS. The base
feed is preset on ``vbb``, which both sides share through the block's own
coils, and not on one base. With a preset on ``in_p`` alone (``bm_p`` and
``ba_p``), the fast mode at ff_cold ended the 4 dBm level 0.70 and 0.78 K off
the thermal target in its second and third transients (the third on the
main's P-side common-base devices, while the main's ``vcb`` still moved by
2.8 mV over 6 periods), so the run failed with three transients a level. With
the preset on ``vbb`` that level settled in its third transient, and with the
preset on ``in_p`` in its fourth when more were allowed. The plan allows four
transients a level (``max_passes``), one more than the cascode's.

Psat is the largest output reached up to 4 dB of gain compression against the
first level (``compression_db`` in the plan). The output at exactly 4 dB is
interpolated linearly in dB between the two levels where the compression first
crosses it, and Psat is the larger of that output and every output before it.
The figure therefore does not depend on where the sweep stops. On the
extracted cascode at tt the output was still rising past the first level with
4 dB of compression (13.50, 13.90, 14.12, 14.31 and 14.48 dBm at +3, +6, +8,
+10 and +12 dBm available). On the schematic at tt the compression crosses
4 dB at -0.88 dBm available, between the levels at -4 and 0 dBm, which gives a
Psat of 12.96 dBm where the largest output of the sweep was 13.17 dBm. A rule
on incremental gain is not used, because it would stop at the Doherty's dip,
where the main saturates before the auxiliary takes over. ``pae_peak_pct`` is the largest PAE up to the same point, with the
PAE at 4 dB interpolated on the same segment, and ``pae_bo6_pct`` is
interpolated in output power at Psat - 6 dB on the levels up to that point.
A run whose compression never reaches 4 dB fails with the largest compression
that it reached.

The HBT currents are the kit's device vectors ``@q.<path>.qnpn13g2[ie]`` and
``[ic]``. In ngspice 45 the collector vector agreed with a 0 V source in the
collector of an Nx = 4 device (6.883 mA). Every current is divided by its
device's Nx, so the current figures are those of one emitter. The collector
figures are taken at the first level at or past 4 dB of compression, because
the largest output up to 4 dB is drawn on the segment that ends there. The
emitter figures remain the largest over every level.

Every FFT window holds an even number of periods, so that a line at f0/2 falls
on a bin. The bench prints ``spur_dbc``, the largest output line away from the
harmonics of f0, in the differential and in the common-mode output voltage,
against the differential fundamental, as the worst over every drive level. The ``spur`` row of the
``doherty_pa`` configuration will hold it at -40 dBc or lower at every corner
and sample, because a PA that divides or oscillates under drive keeps a steady
fundamental and steady supply currents, and would pass the power and PAE rows
and every small-signal K row (design review S1).

The fast mode's window is not steady enough for that figure yet. On the
extracted ``cascode_main`` at commit c20faef it read -37.2 to -41.4 dBc over
the three corners, against -58.0 to -107.2 dBc in the slow mode. At tt at
0 dBm the largest lines of the 6-period window lie at f0/6 and at 2 f0 + f0/6
in the differential output (-43.2 and -39.4 dBc) and at 5 f0/6 in the
common-mode (-43.0 dBc); a 10-period window of the same record puts them at
5.6 GHz and at f0 and 2 f0 shifted by 5.6 GHz (-41.6 dBc at 5.6 GHz, -38.4 dBc
at 61.6 GHz). That is a ring near 5.6 GHz, started by the drive's step and
mixed with the harmonics, which the 408 periods of the slow mode let decay.
The cascode's bench feeds its bases through ideal 2 nH chokes, whose ring with
the inputs' capacitance lies in that range. The Doherty stage has no bench
choke, and there the fast mode read -53.6 dBc at worst over 30 samples at tt
and -57.3 to -71.4 dBc at the three corners (``signoff run
signoff/doherty_pa.toml`` at commit 79f4373), so the ``spur`` row is judged
on the fast mode. The figure still does not tell a ring that decays from a
steady line, so a ring of the stage's own that is slow to decay would count
against the row.

The fundamental is integrated by trapezoids on the record's own points.
Linear resampling of a record stepped at a fortieth of a period read a sine's
power 0.41 % low. The DC power of each supply is computed twice, from bin 0 of
the resampled window and by trapezoids on the record's points, and a
difference above 1 % fails the run (``pdc_check_pct``). PDC counts every DC
supply at its magnitude, so a bias supply that sinks current never flatters
PAE.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``psat_dbm``
     - largest fundamental output into 100 ohm differential up to 4 dB of gain compression
   * - ``pae_peak_pct``, ``pae_bo6_pct``
     - largest PAE up to 4 dB of gain compression, and PAE at Psat - 6 dB
   * - ``gain_ss_db``
     - transducer gain at the first level
   * - ``vce_peak_v``
     - largest peak V_CE of any HBT; each HBT's peak V_CE, peak and DC emitter current are printed in a table beside BVceo (1.6 V) and BVcbo (4.8 V)
   * - ``emitter_peak_ma``, ``emitter_dc_ma``
     - largest peak and DC emitter current of one emitter over every level
   * - ``collector_peak_ma``, ``collector_dc_ma``
     - largest peak and DC collector current of one emitter at the first level at or past 4 dB of compression
   * - ``spur_dbc``, ``pdc_check_pct``
     - see above
   * - ``bench_cpu_s``
     - user and system CPU time of the run's ngspice processes (``getrusage`` of the children)
   * - ``bench_analysis_s``
     - the sum of ngspice's own total analysis time, which follows elapsed time on a busy machine
   * - ``bench_iterations``
     - Newton iterations of every analysis of the run, summed from ngspice's ``rusage all`` (a measure of cost that does not move with the machine's speed)
   * - ``bench_runs``, ``bench_retries``
     - the tuning sweep and every transient of the bench, and transients that a level needed beyond its first

Noise bench
-----------

The noise bench is not built yet. ``.noise`` runs on the driver with a 100 ohm
differential source through an ideal bench balun. The noise figure is
referred to a source at 290 K at every corner. The source resistors are
therefore held at 290 K with ``dtemp`` (290 K minus the corner temperature),
while the circuit runs at the corner's temperature. In ngspice 45 a resistor's
``temp`` instance parameter is read relative to tnom, not as an absolute
temperature, and must not be used for this.

The bench's code is cross-checked by the ``nf_reference`` row of the ``driver``
configuration, which runs a matched attenuator of loss L at the corner's
temperature T through the same code and holds its noise figure to
1 + (L - 1) T / 290 within 0.05 dB. An attenuator at 290 K, whose noise figure
equals its loss, cannot tell a 290 K reference from the corner's own
temperature, so it does not serve as the cross-check (design review S2). The
run ``doc/runs/nf_source_temperature.sp`` shows the size of the error: a 6 dB
attenuator at 85 C reads 6.02 dB against a 290 K source figure of 6.73 dB.
