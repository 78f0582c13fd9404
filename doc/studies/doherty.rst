Doherty stage study
===================

``doherty_pa`` is the Doherty stage of use case 1 at schematic level: a DC
block, a lumped branch-line hybrid that splits the drive between the main and
the auxiliary, a high-pass match at each amplifier's bases that also feeds its
base bias, the cells ``cascode_main`` (class AB) and ``cascode_aux`` (class C),
the combiner's quarter-wave sections T1 and T2, VCC fed at the combining node,
the output DC blocks, and the reference mirrors that turn the reference
current at ``IREF`` into the two cells' own. Every element is a kit device or
one of the project's cells; the coils are ``inductor2`` with the project's
model (``models/inductor2.lib``). The schematic is rendered by
``kusrfcells.blocks.doherty_pa`` from the sizing in ``kusrfcells.rf.doherty``
into ``netlist/doherty_pa.spice``, which carries every subcircuit it uses. The
layout is still to come, so every figure below is the schematic's.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - connects
   * - ``RFIN_P``, ``RFIN_N``
     - 100 ohm differential input, DC blocked by 2 pF a side
   * - ``RFOUT_P``, ``RFOUT_N``
     - 100 ohm differential output, DC blocked by 2 pF a side
   * - ``VCC``
     - collector supply, fed to both cascodes through the combining node, and the PMOS mirrors
   * - ``VDD_BIAS``
     - gates of the NMOS cascodes in the reference mirrors; it draws no DC current. It is not an enable and must be up whenever VCC is, because with VDD_BIAS at 0 V the sg13_lv_nmos cascodes are off and the HV PMOS diodes pull their drains to about VCC less a threshold, across 1.2 V devices
   * - ``IREF``
     - reference current of 100 uA sourced into the block (the benches take it from VDD_BIAS)
   * - ``VSS``
     - ground

Circuit
-------

.. list-table:: Stages, a side
   :header-rows: 1

   * - stage
     - circuit
     - values
   * - input
     - DC block
     - 2 pF cap_cmim
   * - split
     - branch-line hybrid of four CLC sections (through arms 35.36 ohm, branch arms 50 ohm), its isolated port in 50 ohm rppd
     - 201 pH with 135 fF ends, and 284 pH with 85 fF ends, after the coils' own capacitance
   * - main input
     - series MIM from the hybrid's through port, shunt coil to the main's ``VBB``
     - 52.4 fF, coil w 9.5 um d 78.9 um (193 pH arm)
   * - auxiliary input
     - series MIM from the coupled port, shunt coil to the auxiliary's ``VBB``
     - 39.6 fF, coil w 8.5 um d 98.5 um (253 pH arm)
   * - amplifiers
     - ``cascode_main`` (14 emitters a side, 0.5 mA reference), ``cascode_aux`` (10 emitters, 0.3 mA reference)
     - ``doc/studies/cascode.rst``
   * - combiner
     - T1 (Z_T1 = 50 ohm) from the main's collectors to the combining node, T2 (Z_T2 = 35.36 ohm) to the output block
     - T1 takes 35 fF of the main's and 27 fF of the auxiliary's output capacitance off its end MIMs
   * - VCC feed
     - a coil from each side of the combining node to VCC, its susceptance tuned out by a MIM at the node; 4 x 2 pF from VCC to VSS
     - coil w 7 um d 198 um, 16.2 fF
   * - bias
     - NMOS diode on ``IREF``, NMOS sinks cascoded from ``VDD_BIAS``, HV PMOS mirrors of 1:5 on VCC into each cell's ``IREF``
     - 0.5 mA (main) and 0.3 mA (auxiliary); 1 pF on each PMOS gate and each ``VBB``

The two sides of each coil pair meet at a centre node (``VBBM``, ``VBBA``,
``VCC``) that is a virtual ground for the differential signal, so each pair
stands for the centre-tapped differential inductor of the plan. The kit's
centre-tapped ``inductor3`` has no model of the project's yet, so the pairs
are two ``inductor2`` coils without their mutual coupling.

Sizing
~~~~~~

The input networks are sized from each cell's input admittance at 28 GHz,
taken in place: the cell biased by its own network with a 1 pF bypass on
``VBB``, its output in 100 ohm a side, on the schematic at tt.

.. list-table:: Input admittance a side, schematic
   :header-rows: 1

   * - cell
     - tt
     - ss_hot
     - ff_cold
   * - ``cascode_main``, 0.5 mA reference
     - 2.51 + j18.40 mS
     - 3.86 + j20.38 mS
     - 1.52 + j16.19 mS
   * - ``cascode_aux``, quiescent
     - 0.87 + j10.42 mS
     - 1.34 + j11.55 mS
     - 0.55 + j9.29 mS

The auxiliary's input moves to about 2.0 + j14.1 mS at 2 mA an emitter
(``signoff sim signoff/cascode.toml sp_aux_on --schematic``), so its match is
sized for the middle, 1.4 + j12.3 mS. Each match is a shunt coil at the bases
and a series MIM towards the split, sized to give 50 ohm
(``doherty.branch_match``). A coil's own capacitance to the substrate cancels
10 to 20 % of its arm's susceptance, so each shunt coil is found by bisection
on the model's admittance to a grounded far end (``doherty_pa.shunt_coil``),
and its loss conductance is counted in the input's before the MIM is sized.
A first schematic sized from the ideal inductances put the main's input
resonance at 25.5 GHz and gave 7.7 dB less small-signal gain at 28 GHz than
the sized one, in an sp run at tt outside the repository.

The combiner's sections are the project's ``QuarterWave`` cells, whose end
MIMs already take the coil's winding and leads off; T1 also takes the cells'
output capacitance (35 fF for the main, 27 fF for the auxiliary, from the sp
runs above). The feed coils' admittance at 28 GHz (0.31 - j2.86 mS) is tuned
out by 16.2 fF at the node.

The split
---------

A quarter-wave section delays by 90 degrees only when it is terminated in its
own impedance, and the class-C auxiliary's input moves with drive (design
review R12). Two splits were built and run (``DohertyPA(split=...)``): the
one-section split, whose auxiliary is terminated by 900 ohm of rppd at its
bases beside its match (so that its match sees 50 ohm at every drive), with a
two-section high-pass match from 50 ohm to the 25 ohm junction; and the
branch-line hybrid, which returns the amplifiers' reflections to its isolated
port and needs only the DC block at the input.

The hybrid's S-parameter figures are ``signoff sim signoff/doherty_pa.toml sp
--schematic --samples 0`` at each corner, and the one-section split's come
from a deck with the same ports and supplies, run outside the repository. The
power figures are from ``doc/runs/doherty_study/split_probe.py`` (one
transient of 70 periods a level without thermal presets, the last 10 periods,
levels of -20, -8, -2, 0, 2, 4 and 6 dBm), with Psat, peak PAE and back-off
PAE taken by ``kusrfcells.rf.power`` as the power bench takes them. The
auxiliary's phase is that of its current into the combining node against the
node's voltage, 0 degrees when both amplifiers load each other as designed,
at the two levels that bracket the 4 dB point. Both netlists come from the
block's code of commit bfb9f7c.

.. list-table:: Split against split, schematic
   :header-rows: 1

   * - figure
     - section, tt / ss_hot / ff_cold
     - branch-line, tt / ss_hot / ff_cold
   * - gain_db
     - 19.06 / 13.72 / 22.48
     - 17.96 / 14.14 / 20.94
   * - s11_db, 26.5 to 29.5 GHz
     - -15.4 / -14.3 / -8.3
     - -11.3 / -12.1 / -10.9
   * - Psat dBm (4 dB rule)
     - 14.57 / 15.02 / 14.13
     - 15.76 / 14.92 / 15.16
   * - peak PAE %
     - 24.9 / 20.7 / 23.4
     - 24.1 / 21.0 / 25.2
   * - PAE at 6 dB back-off %
     - 13.8 / 12.9 / 13.7
     - 15.1 / 13.1 / 14.9
   * - auxiliary's phase at Psat, degrees
     - -23 to +6 / +10 to 0 / -54 to -4
     - +22 to +32 / +21 to +20 / +13 to +39

The rows favour the branch-line hybrid: its worst-corner Psat is 0.8 dB
higher, its worst gain 0.4 dB higher, its back-off PAE as good, and its input
holds S11 within -10 dB at ff_cold, where the one-section split's main match
(the main's input Q rises as its conductance falls to 1.52 mS) leaves
-8.3 dB at 26.5 GHz. The one-section split holds the auxiliary's phase within
the 15 degrees of the review at ss_hot and tt, where the hybrid's auxiliary
leads by 20 to 32 degrees, and it costs six fewer coils. The hybrid is drawn;
the auxiliary's phase is an open item. At ff_cold between 2 and 4 dBm the
hybrid's output stalls at 16.1 to 16.3 dBm with PAE down to 16 % while the
auxiliary's current leads by 61 degrees, and at 6 dBm it reaches 18.2 dBm;
the 4 dB point lies below that stretch (between -2 and 0 dBm), so Psat does
not see it, but it is a large-signal behaviour that the layout's runs must
watch.

Rows on the schematic
---------------------

``signoff run signoff/doherty_pa.toml`` at commit 79f4373 ran every row on the
schematic, since the block has no layout: the specification's rows over 30
mismatch samples at tt (which is where signoff runs a row with samples), and
the project's ``_corners`` rows with the same figures at each corner without
mismatch. Every binding row is met there; each stays in ``signoff/pending``
until the layout and its extraction exist. With the extracted ``cascode_main``
and ``cascode_aux`` in the same stage, gain fails at every corner, S11 and PAE
at back-off fail at ss_hot, and peak PAE fails at tt and ss_hot, because the
input matches and T1 are sized on the schematic cells.

.. list-table:: Rows, schematic
   :header-rows: 1

   * - row
     - limit
     - tt / ss_hot / ff_cold
     - worst of 30 samples at tt
   * - gain_db
     - at least 12 dB
     - 17.96 / 14.14 / 20.94
     - 17.46
   * - s11_db
     - at most -10 dB
     - -11.26 / -12.14 / -10.91
     - -10.31
   * - k_min
     - above 1
     - 21.1 / 23.6 / 18.6
     - 19.8
   * - delta_max
     - below 1
     - 0.9912 / 0.9913 / 0.9912
     - 0.9912
   * - psat_dbm
     - at least 14 dBm
     - 15.67 / 14.90 / 15.02
     - 15.14
   * - pae_peak_pct
     - at least 18 %
     - 24.14 / 20.96 / 23.66
     - 23.57
   * - pae_bo6_pct
     - at least 10 %
     - 16.41 / 12.94 / 16.14
     - 15.85
   * - spur_dbc (project's)
     - at most -40 dBc
     - -59.2 / -71.4 / -57.3
     - -53.6
   * - k_cm_min (project's)
     - above 1
     - 9.38 / 13.91 / 5.57
     - 8.47

With the auxiliary held at 1.5 and 2 mA an emitter by an ideal bench current
(``benches/doherty_aux_on_sp.sp``), the least differential K over the 60
sample runs was 16.9 and the least common-mode K 5.1, and no point from 80 to
200 GHz failed in either mode. The largest abs delta, 0.991 in both modes, lies
at 80 GHz, where the block reflects nearly all of the drive at both ports (the
high-pass input and the series output blocks), not where it has gain. The
stretch row of peak V_CE is missed: 2.57 to 3.86 V against BVceo, the highest at
ff_cold on the common-base devices, which stay under BVcbo (4.8 V).

The thin margins are S11 over mismatch at tt (0.3 dB) and at ff_cold (0.9 dB),
and Psat at ss_hot (0.9 dB).

Against the cascode study's budget
----------------------------------

The cascode study's budget with the drawn bias (``doc/studies/cascode.rst``,
Budgets with the drawn bias) gave at ss_hot 12.44 dB of gain, 14.13 dBm of
Psat, 18.9 % peak PAE and 10.25 % at back-off. The schematic gives 14.14 dB,
14.90 dBm, 20.96 % and 12.94 %. Gain differs by 1.7 dB: the budget was built
from the extracted cells, whose input resistance falls to about 4 ohm a side,
behind Q = 15 stand-ins for every coil and a 60/40 split, while the schematic
cell has a higher input resistance and the project's coil model gives an arm
Q of about 30 for the match and feed coils and 45 for the sections' coils. The back-off PAE differs by 2.7 points and the peak by
2.1, within the 3 points, for the same two reasons: the branch matches
lose less than the budget's Q = 15 L-matches.

Faults
------

``signoff/doherty_pa.toml`` holds the two named faults, each a patch under
``tests/faults/`` whose build is ``make netlists``, since the layout is still
to come. In the same run:

* ``zt_exchanged`` (Z_T1 and Z_T2 exchanged in ``kusrfcells.rf.doherty``)
  is caught: back-off PAE fell to 7.6 to 8.1 % over the 30 samples at tt,
  against 15.8 % and more without it.
* ``main_halved`` is a listed miss. Half of 14 emitters a side is 7, which
  the array generator refuses because it draws emitters in quads of two a
  side, so the patch takes 6. With the stage's matching left as designed, the
  main's gain falls to 5.7 to 6.4 dB, and the auxiliary (10 emitters) carries
  the output: Psat under the 4 dB rule was 14.36 to 14.90 dBm at tt over 24
  samples, above the 14 dBm row, and the other 6 samples did not reach 4 dB
  of compression by 13 dBm of drive, so the bench stopped without a figure.
  The fault fails the gain row (6 dB) and peak PAE (8 to 10 %), not Psat.
  The cascode study's estimate, below 14 dBm, counted the main alone.

Cost
----

The same run took 583 s of wall time and 2236 s of CPU on four cores (user
and system of the whole command under ``/usr/bin/time``). The power bench
costs 12.2, 38.4 and 62.5 s of CPU at tt, ss_hot and ff_cold (26062, 44033 and
94620 Newton iterations, with 0, 0 and 3 retries), and 15.7 s on average over
the 30 samples at tt (472 s in all, one sample at most 21.3 s, 14 of them with
one retry and one with three). ``doc/reports/flow_times.rst`` holds the
figures on two cores.
