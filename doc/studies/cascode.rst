Cascode design study
====================

The cascode cells ``cascode_main`` and ``cascode_aux`` are the common-emitter
quads of ``hbt_array`` under a row of common-base devices, with a
stabilisation network drawn in the cell. This study records the figures that
size, bias and stabilise them. Every figure names the run that made it. The
bias networks are studied here at schematic level but are not in the cell yet,
the PAE budget waits for the Doherty stage's passives, and ``signoff/pending``
lists the rows that are still unmet.

Cell
----

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size
   * - common-emitter quads
     - 10 npn13G2 (Nx = 1) a side, each with a 50 ohm rppd ballast (w = 4 um, l = 0.5 um) and a 60 ohm rppd in its base (w = 4 um, l = 0.655 um)
     - 5 quads in one row pair
   * - common-base row
     - 2 npn13G2 Nx = 5 a side, bases on ``VCB``
     -
   * - common-base bypass
     - 2 cap_cmim from ``VCB`` to ``VSS`` over the quads
     - 27.3 x 23.4 um each, 0.96 pF
   * - neutralisation
     - cap_cmim from ``CE_P`` to ``IN_N`` and from ``CE_N`` to ``IN_P``
     - 2.3 x 2.3 um, 8.3 fF
   * - output RC
     - rppd from each output to a cap_cmim to ``VSS``
     - 500 ohm (w = 6 um, l = 11.27 um) and 0.5 pF (18.25 um square)

Stabilisation
-------------

The bare cell is almost lossless at both ports (abs S11dd 0.99 and abs S22dd
0.997 at 6 GHz), so its tiny reverse transmission is enough to take Rollett K
below zero: -0.86 on the schematic and about -1.0 extracted, lowest near
7 GHz, and the power bench did not settle under drive on the extracted cell.
The network above was found on the schematic in a helper study of bypass
sizes, series and shunt RCs at input and output, RCs across the common-base
device and cross-coupled capacitors at the three corners. The output RC adds
loss at the lowest cost in gain, the neutralisation cuts S12dd from about -51
to -74 dB at 30 GHz, and the base resistors hold the common mode at high
current, where the common-emitter Cbc plus the cross-coupled capacitors are
its feedback. A bypass of one to two pF at the common-base bases is needed
(without it K stays near -0.7), while a much larger one lowers common-mode K
at high current.

In the first layout the collector and base straps of each side ran 0.4 um
apart and coupled 3.3 fF, and the common-base collector stack sat 0.25 um
from the emitter plate and coupled 7.7 fF from ``OUT`` to ``CE``. The
extracted common-mode K was then 0.48 at 80 GHz at ff_cold. A VSS shield
between the straps and a Metal1 lift of the collector bar brought the two
couplings to 0.4 and 3.4 fF.

The study chose 16.4 fF of neutralisation. On the extracted cell that
over-neutralised the common mode at the auxiliary's mean current (design
review C1), and 8.3 fF was drawn instead, which keeps every K row with the
common-base bases fed through 100 ohm.

.. list-table:: ``signoff sim signoff/cascode.toml sp`` at commit 976a290, extracted cell
   :header-rows: 1

   * - corner
     - gain_tuned_db
     - k_min
     - k_cm_min
     - k_min at 2 mA
     - k_cm_min at 2 mA
   * - tt
     - 16.68
     - 5.14
     - 2.85
     - 1.82
     - 1.35
   * - ss_hot
     - 13.48
     - 5.81
     - 3.36
     - 2.10
     - 1.64
   * - ff_cold
     - 20.29
     - 4.23
     - 2.30
     - 1.99
     - 1.08

On the schematic the helper study also swept the bias from 1 uA to 2.8 mA an
emitter, which covers the auxiliary's class-C quiescent point and its mean
current at Psat. The worst K there was 1.24 (common mode, ff_cold, 2.8 mA).
With 16.4 fF of neutralisation and an ideal source on ``VCB``, the extracted
cell of commit 9e78b3d did not hold that margin: common-mode K fell to 0.93,
0.71 and 0.72 at tt for 1, 2 and 2.8 mA, 0.58 and 0.56 at ff_cold for 2 and
2.8 mA, and 0.89 at ss_hot for 2 mA (``benches/cascode_sp.sp`` with
``iref_ce`` raised, on signoff's extracted netlist). The rows ``k_cm_min`` at
the quiescent point and ``k_min_hot`` and ``k_cm_min_hot`` at 2 mA an emitter
hold this in ``signoff/cascode.toml``.

The schematic with one parasitic of the extraction added at a time (ff_cold,
2 mA an emitter, the sp deck of commit 9e78b3d) shows which one costs the
margin. The 3.4 fF from each ``CE`` to its ``OUT`` alone takes common-mode K
from 1.14 to 0.47. The other large ones leave it within 0.04: 20 fF from each
``CE`` to ``VSS``, 10 fF to ``VCB``, 24 fF between the inputs, 20 fF between
the two ``CE`` nodes, the 1.3 and 0.5 fF cross-couplings, and the input,
output and ``VCB`` capacitance to ``VSS``. The remaining 3.4 fF lies between the
common-base devices' emitter and collector metal; which shapes carry it has
not been traced. A common-mode loss that leaves the differential mode alone
(a resistor in the common path of the base feeds, or the centre-tapped VCC
feed of the Doherty combiner) is the next thing to try.

Loop inductance
---------------

The extraction holds no inductance, so the loops of the cell were estimated
by hand from the drawn geometry with partial self and mutual inductances
along the real return path (``loops.py`` in the stability run folder, for
the P half; the N half is its mirror). The collector path from the
common-emitter tracks to the common-base emitters was the largest: the side A
and side B tracks run up to 64 um on 0.5 um Metal3 to the side straps. Metal4
risers from the tracks straight up to the common-base finger stacks were
added where they clear the bypass ties and the ``VCB`` lines (five on side A,
four on side B), which cuts that loop from about 26 to about 7 pH a side.

.. list-table:: Loop estimates
   :header-rows: 1

   * - loop
     - estimate
     - netlist element
   * - bypass, each capacitor (risers, strap, plates, ties to the upper rail)
     - 2.1 pH
     - in series with each bypass
   * - emitter bus and Metal1 columns to the rails, both halves
     - 10.4 pH
     - from the ballasts' common node to ``VSS``
   * - collector path, each side, before the risers
     - 25.6 pH
     - between the common-emitter collectors and the common-base emitters
   * - collector path, each side, with the risers
     - 6.8 pH
     - same
   * - one emitter's trunk and share of the bus
     - 1.4 to 3 pH
     - in series with each ballast

With every estimate in the extracted netlist, differential K from 1 to
80 GHz at 2 mA an emitter was 0.13 at tt and -0.36 at ff_cold before the
risers, and 0.64 and 0.48 with them. The risers alone therefore do not hold
K above 1 at the estimate, and the wire resistance of the same paths (about
0.7 ohm a side with the risers, from the kit's sheet resistances) was left
out of these runs.

Loop bench
----------

The estimates above are held in ``benches/loops/cascode_main.json`` and
inserted into signoff's extracted netlist by ``kusrfcells.rf.loops``. Each
loop splits one net: the selected device terminals move to a new node, and a
series L and R join it back. The elements are ideal bench stand-ins for
wiring that the extraction does not see, and are never part of the cell. The
command bench ``kusrfcells.rf.loop_bench`` runs the sp deck on that netlist
at the scale in ``$SIGNOFF_LOOP_SCALE`` and prints the sp figures with a
``loops_`` prefix. The scale multiplies L only. R comes from the kit's sheet
resistances and the drawn widths, which are far better known than the
return path that sets L, so it is kept at its estimate.

.. list-table:: Loop table (per element)
   :header-rows: 1

   * - loop
     - net split
     - far side
     - L, pH
     - R, ohm
   * - ``bypass`` (one per capacitor)
     - ``VSS``
     - ``cap_cmim`` 27.3 x 23.4 um, ``minus``
     - 2.07
     - 0.008
   * - ``vss_return``
     - ``VSS`` (far node ``vss_bus``)
     - ballast ``rppd`` 4 x 0.5 um, either end
     - 10.35
     - 1.73
   * - ``trunk`` (one per ballast)
     - ``vss_bus``
     - ballast ``rppd``, either end
     - 1.45
     - 0.53
   * - ``collector_p``, ``collector_n``
     - ``ce_p``, ``ce_n``
     - ``npn13g2`` Nx = 5, ``e``
     - 6.84
     - 0.70

Each collector loop couples to ``vss_return`` with k = -0.053. The shared
element carries both halves' return current, so its L and R are half the
20.7 pH and 3.46 ohm of one half. The trunk R was computed for this table
with the study's own resistance formula.

Note that the wire resistance moves the bias: with the loops at 1x the
estimate, ``iref_ce = 2m`` gives 27.8 mA of supply current at tt against
37.5 mA without them, because 1.73 ohm of shared return lifts every emitter
by about 48 mV. The loop rows at 2 mA are therefore taken near 1.4 mA an
emitter.

Loop rows
~~~~~~~~~

.. list-table:: ``signoff run signoff/cascode.toml``, extracted cell with the risers
   :header-rows: 1

   * - row
     - tt (0.5x / 2x)
     - ss_hot (0.5x / 2x)
     - ff_cold (0.5x / 2x)
   * - differential K, quiescent
     - 5.96 / 5.00
     - 6.64 / 6.04
     - 5.03 / 3.49
   * - common-mode K, quiescent
     - 3.87 / 2.55
     - 4.29 / 3.58
     - 3.35 / 2.13
   * - differential K, ``iref_ce = 2m``
     - 1.45 / 0.73
     - 1.95 / 1.27
     - 1.33 / 0.25
   * - common-mode K, ``iref_ce = 2m``
     - 1.80 / 0.86
     - 2.03 / 1.01
     - 1.79 / 0.93
   * - gain with Q = 15 inductors, quiescent, dB
     - 12.22 / 12.60
     - 9.59 / 9.91
     - 15.06 / 15.51

Collector cure
~~~~~~~~~~~~~~

Cures were tried on the extracted cell with the loops at 0.5, 1 and 2 times
the estimate, at the three corners and 0.3, 1 and 2 mA an emitter (27 runs
each), with the cure drawn from kit devices (rppd sized from its 260 ohm
sheet and 35 ohm um heads, cap_cmim at 1.5 fF/um2).

.. list-table:: Least K over the bracket and gain at the quiescent point
   :header-rows: 1

   * - cure, each side
     - least differential K
     - least common-mode K
     - Q = 15 gain, tt / ss_hot at 1x, dB
   * - none
     - 0.25
     - 0.86
     - 12.35 / 9.69
   * - snubber ``CE`` to ``VSS``, 20 ohm, 0.05 pF
     - 0.75
     - 1.09
     - 11.76 / 8.88
   * - snubber, 20 ohm, 0.1 pF
     - 1.35
     - 1.83
     - 11.02 / 7.94
   * - snubber, 10 ohm, 0.1 pF
     - 1.13
     - 1.53
     - 11.14 / 8.06
   * - snubber, 20 ohm, 0.2 pF
     - 2.23
     - 2.78
     - 9.75 / 6.55
   * - rppd of 5 ohm between ``CE`` and the common-base emitters
     - 1.91
     - 1.54
     - 11.46 / 8.78

The power bench was run on the extracted cell with the loops at 1x, by
calling ``kusrfcells.rf.power_bench`` with signoff's headers.

.. list-table:: Power bench, loops at 1x
   :header-rows: 1

   * - cure
     - Psat tt / ss_hot, dBm
     - peak PAE tt / ss_hot, %
   * - none
     - 12.18 / 11.71
     - 20.9 / 18.9
   * - snubber, 20 ohm, 0.1 pF
     - 12.10 / 11.56
     - 19.2 / 16.6

The loops alone cost about 0.8 dB of Psat at tt against the plain extracted
cell (13.02 dBm), mostly through the bias shift of the return resistance.

A snubber at the common-base emitters, beyond the loop, damps less than one
at the common-emitter collectors (least differential K 0.42 to 0.73 at 2 mA,
ff_cold, 2x). Every cure that holds K above 1 over the bracket costs about
1 dB of small-signal gain at the quiescent point, where the common-base
emitters present near 9 ohm a side, and pushes the ideal-match gain at
ss_hot below 12 dB. None was therefore added to the cell. The cure that
costs nothing at 28 GHz is a shorter collector loop: the study found that
about 2.5 pH a side holds the bracket.

Power into R_L
--------------

.. list-table:: ``signoff run signoff/cascode.toml`` at commit 976a290, extracted cell
   :header-rows: 1

   * - corner
     - psat_dbm
     - pae_peak_pct
     - pae_bo6_pct
   * - tt
     - 13.47
     - 22.8
     - 13.5
   * - ss_hot
     - 13.03
     - 20.8
     - 13.2
   * - ff_cold
     - 13.77
     - 23.8
     - 14.6

The stabilisation costs about 1.3 dB of Psat against the bare cell (14.77 dBm
on the schematic at tt with the bias below): the output RC takes about 10 % of
the output current and the base resistors lower the drive. At ff_cold the
bench needs 36 periods before its first window, because the extracted input
is near 3 ohm a side and the ideal match around it rings for about 6 periods.

Bias
----

A schematic study of the bias networks, with the bare cell (commit 6b5b7fb)
in the power bench, gave the following. Its decks are not kept in the
repository, and its networks are not drawn in the cell yet.

The common-base bases draw far less than the plan's 1.6 mA source and 1.0 mA
sink: at most 0.23 mA sourced at ss_hot and 0.007 mA sunk at ff_cold for this
cell, and 0.61 mA and 0.065 mA for 20 emitters a side. Psat moves about 1 dB
for 100 mV of V_B2 near 1.7 V, and a divider at a fixed ratio of VCC loses
1.3 dB at ss_hot through its lower VCC alone. Plain rppd dividers of 250 and
100 ohm Thevenin cost 1.7 and 1.4 dB of Psat at ss_hot and 4 to 14 mW. The
chosen network takes V_B2 one V_BE below VCC: two diode-connected npn13G2
(Nx = 10) from VCC into a 6.9 kohm rppd sink, with 2 x 1.36 pF of MIM on
``VCB``. It gives V_B2 of 1.77, 1.70 and 1.82 V (tt, ss_hot, ff_cold), droops
20 mV at full drive at ss_hot, draws 0.66 to 1.07 mW, and sinks up to its
0.25 mA of idle current. V_B2 must stay below about 1.9 V at ff_cold, where
the common-emitter V_CE peak would pass BVceo.

The common-emitter bases are fed by a reference emitter with the cell's
ballast, a beta-helper follower (Nx = 2, with a diode-connected Nx = 2 in its
collector to keep its V_CE near 0.85 V) and a 50 ohm, 1.36 pF filter into the
2 nH feeds. It holds 0.281 to 0.286 mA an emitter over the corners and costs
0.02 dB of Psat and 0.3 to 0.5 points of PAE against a stiff reference. A plain
mirror from VDD_BIAS fails at ss_hot, where the 0.57 mA of base current at
Psat exceeds the 0.3 mA reference. The reference collector sits at 1.54 to
1.74 V, above VDD_BIAS, so how the PA's IREF port delivers the reference is
still to be designed.

Sizing and the halved main
--------------------------

With the bias above on the bare cell (the same study, schematic, power
bench):

.. list-table::
   :header-rows: 1

   * - emitters a side
     - Psat dBm (tt / ss_hot / ff_cold)
     - peak PAE %
     - PAE at 6 dB back-off %
     - peak / DC mA an emitter at Psat, tt
   * - 5
     - 9.15 / 7.80 / 10.20
     - 13.7 (tt)
     -
     - 4.55 / 2.27
   * - 8
     - 12.98 / 11.46 / 14.15
     - 22.7 / 19.2 / 25.4
     - 13.5 / 11.1 / 16.8
     - 4.36 / 2.12
   * - 10
     - 14.77 / 13.63 / 16.01
     - 28.2 / 24.4 / 32.1
     - 16.2 / 14.9 / 20.2
     - 4.28 / 2.04
   * - 12
     - 16.06 / 14.96 / 17.29
     - 32.9 / 29.0 / 36.6
     - 19.1 / 17.7 / 22.9
     - 4.20 / 1.96
   * - 14
     - 16.94 / 15.90 / 18.11
     - 36.1 / 32.4 / 39.2
     - 21.2 / 19.8 / 25.0
     - 4.11 / 1.89

The peak current of an emitter at Psat stays near 4.2 mA at tt for every
count, above the model's fitted 3 mA (finding R9), because it is set by the
common-emitter device's headroom under V_B2, not by the count: it is 3.2 mA
at V_B2 = 1.5 V and 5.1 mA at 2.0 V. Holding 3 mA would need V_B2 near
1.45 V and cost more than 2 dB of Psat. Every emitter's DC current stays
below ICMAX (3.5 mA) at ff_cold, at most 2.44 mA for 8 a side.

The halved main (5 a side) is current-limited: its fundamental current is
0.52 of the full cell's into either 50 or 100 ohm a side. In a lossless
Doherty the load voltage is Z_T1 times the main's current, so the PA's Psat
with this main is estimated at 12.1, 10.7 and 13.1 dBm at tt, ss_hot and
ff_cold, below the 14 dBm row at every corner. This is an estimate from the
cell, not a simulation of the Doherty stage, which does not exist yet. With
5 emitters a side the bench's tuning also needed 4 nH feeds, because with
2 nH the input resistance (96 ohm a side) was above the source.

Emitter current spread
----------------------

Each emitter is its own npn13G2 with its own rppd ballast, because the kit's
mismatch draws one emitter area for each instance (``agauss(1, 0.1, 1)`` on
``area``, a sigma of 10 %). The area scales the saturation current and divides
the emitter resistance, so at a fixed base voltage

.. math::

   \frac{\sigma_I}{I} = \sigma_A \, \frac{1 + I r_E / V_T}{1 + I (R_B + r_E) / V_T}

with r_E = 28.5 ohm (the model card's re at Nx = 1), R_B the ballast and
V_T = 25.9 mV at 27 C. The ballast of w = 4 um and l = 0.5 um is 50.0 ohm in the
kit's rppd model (32.5 ohm of body and 8.75 ohm at each contact). At the
quiescent 0.29 mA an emitter this gives sigma_I / I = 7.0 %, and 6.6 % about
the mean of the ten emitters of one side.

The DC bench (``kusrfcells.rf.dc_bench``) prints every emitter's collector
current at the sp bench's quiescent point and the largest deviation of one
emitter from its side's mean. ``signoff run signoff/cascode.toml`` at commit
b60ed34 gave 8.3 to 25.4 % over its 30 mismatch samples at
tt on the extracted cell. The worst of 600 emitters is expected near 3.2
sigma, 21 %, so the simulation and the hand figure agree within the scatter
of one draw. With the 60 ohm base resistors added, the same run at commit 9e78b3d gave
9.0 to 26.5 %. The row's limit of 10 % cannot be held at this ballast: it needs
sigma_I / I of about 3 %, which the formula gives only with about 270 ohm of
ballast, and that costs most of the stage's gain. The row stays unmet in
``signoff/pending`` until the sizing below settles the ballast.
