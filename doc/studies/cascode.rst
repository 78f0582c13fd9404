Cascode design study
====================

The cascode cells ``cascode_main`` and ``cascode_aux`` are the main and
auxiliary amplifiers of the Doherty stage. Each is a row of ballasted
common-emitter quads (``hbt_array``) under a row of common-base devices, with
its stabilisation network and its own bias network drawn in the cell. The
main has 14 emitters a side and runs in class AB at 0.5 mA an emitter. The
auxiliary has 10 emitters a side and runs in class C. Every figure names the
run that made it, and ``signoff/pending`` lists the rows that are still unmet
with their figures.

Cell
----

.. list-table::
   :header-rows: 1

   * - part
     - ``cascode_main``
     - ``cascode_aux``
   * - common-emitter quads
     - 14 npn13G2 (Nx = 1) a side, 7 quads
     - 10 npn13G2 (Nx = 1) a side, 5 quads
   * - ballast and base resistor of each emitter
     - rppd 50 ohm (w = 4 um, l = 0.5 um) and 60 ohm (w = 4 um, l = 0.655 um)
     - the same
   * - common-base row
     - 2 npn13G2 Nx = 7 a side
     - 2 npn13G2 Nx = 5 a side
   * - common-base bypass
     - 2 cap_cmim 27.3 x 23.4 um, 0.96 pF each, ``VCB`` to ``VSS``
     - the same
   * - neutralisation, ``CE_P`` to ``IN_N`` and ``CE_N`` to ``IN_P``
     - cap_cmim 2.72 um square, 11.6 fF
     - cap_cmim 2.3 um square, 8.3 fF
   * - output RC to ``VSS``
     - 357 ohm (w = 6 um, l = 7.97 um) and 0.7 pF (21.6 um square)
     - 500 ohm (w = 6 um, l = 11.27 um) and 0.5 pF (18.25 um square)
   * - bias network (``bias_main``, ``bias_aux``)
     - class-AB reference mirror, V_BE-multiplier common-base bias
     - offset class-C mirror, the same common-base bias
   * - area (``signoff run``)
     - see `Sign-off figures`_
     -

The main's stabilisation is the auxiliary's scaled by 14/10. Both bias
networks are drawn as device strips (``kusrfcells.primitives.strip``) under
the array, and the strips are also signed off alone and tiled in
``signoff/primitives.toml`` (``bias_main``, ``bias_aux``).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - connects
   * - ``IN_P``, ``IN_N``
     - input
     - common-emitter bases through the 60 ohm rppd of each emitter
   * - ``OUT_P``, ``OUT_N``
     - output
     - common-base collectors, fed from VCC by the surroundings
   * - ``VCC``
     - supply
     - follower, reference and common-base bias (2.375 to 2.625 V)
   * - ``IREF``
     - input
     - reference current sourced into the cell, 0.5 mA for the main and
       0.3 mA for the auxiliary; it needs 1.26 to 1.83 V of compliance, so
       the PA's bias block must source it from VCC
   * - ``VBB``
     - output
     - filtered base bias; the surroundings connect it to ``IN_P`` and
       ``IN_N`` through inductors (2 nH ideal chokes in the benches)
   * - ``VSS``
     - ground
     -

``VCB``, the common-base bases' node, is an inner net with a label for
probes. The base feed must be inductive, because the class-AB base current
at Psat (about 0.57 mA for a 10-emitter cell at ss_hot) would drop too much
across a resistor large enough not to load the input, whose parallel
resistance is near 400 ohm a side.

Bias
----

The networks were designed on the schematic of the 10-emitter cell of commit
37a673b, with the benches' ideal chokes, tank and match, in a helper study
whose decks are not kept in the repository. The netlists in
``kusrfcells/primitives/bias.py`` are that study's networks unchanged.

The common-emitter bias is a reference npn13G2 with the array's own ballast
and base resistor, so that one emitter of the array mirrors it. Its collector
is cascoded by an npn13G2 whose base is on ``VCB`` (design review C4), and a
beta-helper follower (Nx = 2) with a diode-connected npn13G2 in its collector
supplies the array's base current, which rises with drive in class AB. The
diode holds the follower's V_CE at 0.61 to 1.20 V over the corners and
crossings (design review B5). A 1.36 pF MIM on the follower's emitter and
100 ohm in series give ``VBB``. The MIM sits on the follower side because on
``VBB`` it took common-mode K to 0.48 near 15 GHz, the dip of design review
C2, and 100 ohm rather than 50 ohm raised common-mode K at 2 mA and ff_cold
from 1.03 to 1.16 for 0.04 dB of Psat at ss_hot.

The common-base bias is a shunt regulator fed from VCC through 1.31 kohm: a
diode-connected npn13G2 over a V_BE multiplier (2.0 and 10.0 kohm), so that
V_B2 = V_BE + 1.2 V_BE tracks the devices and not the supply, and 100 ohm of
rppd into ``VCB``. The plan's rppd divider lost 1.3 dB of Psat at ss_hot
through its lower VCC alone, and a stack at VCC minus one V_BE gave 1.56 V
and 9.7 dBm at ss, -40 C, 2.375 V (design review C5) and 1.96 V at 85 C,
2.625 V (C6). The regulator's source resistance is about 330 ohm with the
feed. It sources the 0.23 mA that the common-base bases draw at Psat at
ss_hot with 64 mV of droop, which costs 0.17 dB of Psat and 0.5 points of
peak PAE against a stiff 1.7 V (design review B3).

The auxiliary's common-base regulator runs at V_B2 = V_BE + 1.1 V_BE (1.0 and
10.0 kohm) behind 200 ohm. With the main's 2.2 V_BE behind 100 ohm its
common-mode K at 2 mA an emitter at ff_cold was 0.978, because V_B2 reached
1.95 V there, and its common-emitter V_CE peaked at 1.54 V. The lower ratio
alone gave 0.996 and the longer feed alone 0.991 (``signoff sim
signoff/cascode.toml sp_aux_on --corner ff_cold``); both together give 1.009
with ``VCB`` at 1.88 V. The margin is thin and was found by tuning, not by a
cure at the cause.

The auxiliary's network lifts the reference's base above the array by the
drop that rhigh RUP (76 kohm from VCC) drives through rhigh ROFF (10 kohm),
so the array sits about 0.2 V below the class-AB point. COFF (0.15 pF) across
ROFF damps a ring of the follower loop near 1 GHz. The auxiliary's reference
cascode is diode-connected, because with its base on ``VCB`` its collector
junction opened by 0.5 V at ff, 85 C, 2.625 V, and 1 kohm in the follower's
collector takes up the V_CE that the lower ``VF`` of class C leaves.

.. list-table:: Bias points, 10-emitter schematic, IREF = 0.3 mA
   :header-rows: 1

   * - corner
     - V_B2 V
     - VBB V
     - main Iq an emitter mA
     - IREF V
     - network and IREF from VCC mW
     - auxiliary Iq an emitter uA
   * - tt
     - 1.848
     - 0.839
     - 0.296
     - 1.625
     - 2.42
     - 0.24
   * - ss_hot
     - 1.746
     - 0.798
     - 0.290
     - 1.534
     - 2.11
     - 1.66
   * - ff_cold
     - 1.960
     - 0.888
     - 0.299
     - 1.735
     - 2.79
     - 0.011
   * - ss, -40 C, 2.375 V
     - 1.946
     - 0.906
     - 0.295
     - 1.763
     - 1.82
     - 0.13
   * - ff, 85 C, 2.375 V
     - 1.724
     - 0.776
     - 0.297
     - 1.494
     - 2.41
     - 0.84
   * - ff, 85 C, 2.625 V
     - 1.756
     - 0.776
     - 0.297
     - 1.494
     - 3.15
     - 0.30
   * - hbt wcs, res and cap bcs
     - 1.878
     - 0.848
     - 0.293
     - 1.647
     - 2.55
     -
   * - hbt bcs, res and cap wcs
     - 1.823
     - 0.832
     - 0.297
     - 1.607
     - 2.31
     -

At 0.5 mA the main's quiescent current is 0.478 to 0.497 mA an emitter and
IREF needs 1.53 to 1.79 V over the same eight conditions, and at 0.8 mA
0.756 to 0.794 mA and 1.56 to 1.83 V. The auxiliary's quiescent current
spreads by a factor of about 150 over the corners, which is expected in class
C, and its offset grows by 33 mV for 0.25 V of VCC.

.. list-table:: Power bench, 10-emitter schematic, drawn network against a stiff 1.7 V on VCB
   :header-rows: 1

   * - corner
     - Psat dBm, network / stiff
     - peak PAE %, network / stiff
     - CE / CB V_CE peak V
   * - tt
     - 14.24 / 13.02
     - 25.3 / 22.4
     - 1.24 / 2.48
   * - ss_hot
     - 12.24 / 12.41
     - 20.2 / 20.7
     - 1.13 / 2.20
   * - ff_cold
     - 15.55 / 13.57
     - 28.3 / 23.6
     - 1.32 / 2.71
   * - ss, -40 C, 2.375 V
     - 13.11 / 11.09
     - 24.1 / 19.4
     - 1.22 / 2.18
   * - ff, 85 C, 2.625 V
     - 15.26 / 14.83
     - 26.5 / 25.8
     - 1.27 / 2.72

With the main's common-base regulator, the auxiliary on the schematic turned
on between -7 and -4 dBm of available drive at tt (-4.6 and +4.7 dBm out),
about 6 dB below the main's Psat, and delivered 14.2 dBm at +3 dBm. Its
common-emitter V_CE peaked at 1.41 V at tt and 1.54 V at ff_cold, above the
1.4 V BVceo minimum and below the 1.6 V typical. BVceo holds for an open base,
and these bases are driven from the match, so the limit that applies lies
between BVceo and BVcbo (4.8 V). The lower V_B2 of the auxiliary's own
regulator is about 80 mV lower at ff_cold. The auxiliary's turn-on and peaks
with its own network are given in `Budgets with the drawn bias`_.

Sizing on the extracted cell
----------------------------

The sweep below ran on signoff's extraction of three variants of the cell
(10, 12 and 14 emitters a side) built at commit b8a13cb of a sizing branch
that was not merged; the 14-emitter cell with its stabilisation scaled by 1.4
is today's ``cascode_main`` without its bias network. The common-base row keeps
the emitter count of the quads (2 x Nx5, Nx6 and Nx7 a side). The sweep used
the benches of commit 37a673b: an ideal reference current into a
diode-connected npn13G2 with the array's ballast, and ``VCB`` at an ideal
1.7 V behind 100 ohm. Its scripts and run records are not kept in the
repository, except ``doc/runs/cascode_study/combiner.py``.

Gain is the differential transducer gain at 28 GHz behind an input L-match and a
tank whose inductors have Q = 15 (a series R of omega L / Q), retuned for the
loss by ``q15_gain.py`` from the sp bench's four-port. The Q = 15 inductors are
bench stand-ins for the project's own inductor model, which does not exist yet.
An ngspice sp deck with the same elements gave 10.78 dB on the 10-emitter cell
at ss_hot against 10.79 dB from the script, and ``measure sp_tuned`` prints the
same figure as ``gain_q15_db`` (``doc/benches.rst``). Psat is the
largest output up to 4 dB of compression, interpolated to exactly 4 dB on the
last segment, into 50 ohm a side behind the power bench's ideal tank and match.
PAE at back-off is taken 6 dB below that Psat. The current figures are those of
the worst common-emitter device at Psat.

.. list-table:: Extracted cells, ss_hot
   :header-rows: 1

   * - emitters a side
     - mA an emitter
     - gain, Q = 15 dB
     - K / common-mode K
     - Psat dBm
     - peak PAE %
     - PAE at back-off %
     - emitter peak / DC mA
   * - 10
     - 0.3 / 0.5 / 0.8
     - 10.79 / 13.30 / 14.92
     - 5.81 / 3.36, 4.11 / 2.47, 3.08 / 1.99
     - 12.50 / 11.79 / 11.30
     - 20.8 / 20.6 / 19.3
     - 12.4 / 10.5 / 9.2
     - 3.89 / 1.61 at 0.3 mA
   * - 12
     - 0.3 / 0.5 / 0.8
     - 11.38 / 13.91 / 15.56
     - 4.15 / 2.77, 2.82 / 2.06, 2.05 / 1.67
     - 13.98 / 13.30 / 12.80
     - 25.2 / 24.7 / 23.2
     - 14.7 / 12.8 / 10.3
     - 3.87 / 1.60 at 0.3 mA
   * - 14
     - 0.3 / 0.5 / 0.8
     - 11.87 / 14.42 / 16.09
     - 3.16 / 2.31, 2.06 / 1.74, 1.42 / 1.42
     - 15.07 / 14.42 / 14.00
     - 28.7 / 28.2 / 26.8
     - 16.6 / 14.6 / 11.2
     - 3.82 / 1.57 at 0.3 mA

.. list-table:: Extracted cells, ss_hot / tt / ff_cold
   :header-rows: 1

   * - emitters a side
     - mA an emitter
     - gain, Q = 15 dB
     - Psat dBm
   * - 10
     - 0.3
     - 10.79 / 13.48 / 16.37
     - 12.50 / 13.01 / 13.31
   * - 10
     - 0.5
     - 13.30 / 15.80 / 18.47
     - 11.79 / 12.35 / not settled
   * - 10
     - 0.8
     - 14.92 / 17.33 / 19.88
     - 11.30 / 11.92 / 12.19
   * - 12
     - 0.3
     - 11.38 / 14.10 / 17.01
     - 13.98 / 14.58 / 14.93
   * - 12
     - 0.5
     - 13.91 / 16.44 / 19.13
     - 13.30 / 13.87 / 14.13
   * - 12
     - 0.8
     - 15.56 / 17.98 / 20.54
     - 12.80 / 13.70 / 13.55
   * - 14
     - 0.3
     - 11.87 / 14.63 / 17.55
     - 15.07 / 15.78 / 16.24
   * - 14
     - 0.5
     - 14.42 / 16.98 / 19.68
     - 14.42 / 15.09 / 15.83
   * - 14
     - 0.8
     - 16.09 / 18.53 / 21.10
     - 14.00 / 14.89 / 14.78
   * - 14, network scaled
     - 0.5
     - 14.20 / 16.72 / 19.38
     - 14.14 / 14.76 / 15.43

The power bench did not settle for 10 emitters at 0.5 mA at ff_cold, even
with 72 periods of warm-up and four passes.
The gain rises by 2.5 dB from 0.3 to 0.5 mA an emitter and by 0.5 to 0.6 dB for
two more emitters. The extracted input is 3.0 to 4.6 ohm a side at ss_hot and
1.7 to 2.7 ohm at ff_cold, so the Q = 15 match alone costs 2.5 to 2.7 dB against
the ideal one. Psat under the 4 dB rule falls as the quiescent current rises,
because the small-signal gain it is referred to rises while the saturated output
hardly moves. Every emitter's peak current at Psat stays between 3.3 and 4.2 mA,
above the model's fitted 3 mA as before, and its DC current stays at or below
1.72 mA, far from ICMAX.

Stability decides the size. At the quiescent point every cell keeps K and
common-mode K above 1 except 14 emitters at 0.8 mA (K 0.98 at tt, and K 0.90
and common-mode K 0.89 at ff_cold). At higher current an emitter the network drawn for 10 emitters does not
hold the larger cells:

.. list-table:: Least K / common-mode K from 1 to 80 GHz, extracted cells
   :header-rows: 1

   * - cell
     - corner
     - 1 mA
     - 1.5 mA
     - 2 mA
   * - 10 emitters
     - ff_cold
     -
     -
     - 1.99 / 1.08
   * - 12 emitters
     - ff_cold
     - 1.36 / 1.01
     - 1.24 / 0.91
     - 1.19 / 0.86
   * - 12 emitters
     - tt
     -
     - 1.16 / 1.15
     - 1.08 / 1.10
   * - 14 emitters
     - ff_cold
     - 0.82 / 0.83
     - 0.74 / 0.75
     - 0.71 / 0.72
   * - 14 emitters
     - tt
     - 0.84 / 1.07
     - 0.68 / 0.97
     - 0.62 / 0.93
   * - 14 emitters, network scaled by 1.4
     - ff_cold
     - 2.16 / 1.06
     - 1.98 / 0.95
     - 1.90 / 0.90
   * - 14 emitters, network scaled by 1.4
     - tt
     - 2.14 / 1.37
     - 1.84 / 1.23
     - 1.70 / 1.18

The scaled 14-emitter cell scales the neutralisation to 11.6 fF and the output RC to
357 ohm and 0.7 pF. It restores the differential K and costs 0.2 dB of gain behind the Q = 15
tank (14.20 dB at ss_hot and 0.5 mA) and 0.5 dB into 100 ohm without it, but its
common-mode K still falls below 1 at ff_cold above about 1.3 mA an emitter. The main's mean current at
Psat is 1.42 to 1.58 mA an emitter, so the 14-emitter main still needs a
common-mode fix at ff_cold. The auxiliary, whose mean current at Psat is about
2 mA, can only be the 10-emitter cell today.

The halved main
---------------

The layout generator refuses 5 emitters a side (the count must be even). It
also refuses 6: two Nx3 common-base devices a side do not fit over the array,
and with one Nx6 or two Nx2 and a narrower bypass the output RC shorts
``OUT_P`` to ``VSS``, and with a smaller output capacitor ``CE`` shorts to
``VSS``. The halved copies were therefore simulated on the schematic, with the
cell's own stabilisation and a 4 nH feed for 5 emitters (with 2 nH its input
resistance is 52 ohm a side, above the source). Their Psat on the schematic is
within 0.2 dB of the extracted cell's at 10 emitters (12.37 against 12.50 dBm at
ss_hot).

The Doherty Psat follows from the main's fundamental load current into 50 ohm a
side, because the combining node's voltage is Z_T1 times that current. The
lossless figure is 100 ohm times the current squared. The Q = 15 figure solves
the lossy combiner for the same current and is 1.3 dB lower: 0.94 dB is lost in
the sections, and the rest because they present 44 ohm instead of 50 to the
main.

.. list-table:: Doherty Psat implied by the main, 50 ohm a side
   :header-rows: 1

   * - main
     - mA an emitter
     - ss_hot dBm
     - tt dBm
     - ff_cold dBm
   * - 14 emitters (network scaled), extracted
     - 0.5
     - 17.11 / 15.81
     - 17.73 / 16.43
     - 18.41 / 17.10
   * - 7 emitters, schematic
     - 0.5
     - 11.67 / 10.36
     - 11.95 / 10.64
     - 12.88 / 11.57
   * - 10 emitters, extracted
     - 0.3
     - 15.47 / 14.17
     - 15.99 / 14.68
     - 16.29 / 14.98
   * - 5 emitters, schematic
     - 0.3
     - 9.18 / 7.88
     - 9.73 / 8.43
     - 10.31 / 9.01
   * - 6 emitters, schematic
     - 0.3
     - 10.83 / 9.52
     - 11.51 / 10.21
     - 11.88 / 10.57

Each entry is lossless / behind the Q = 15 combiner. The halved main stays
below 14 dBm at every corner for both sizes, so the named fault is caught. Into
100 ohm a side the 5-emitter copy gives 8.45 / 8.94 / 9.46 dBm (ss_hot / tt /
ff_cold) and the 6-emitter copy 10.07 / 10.72 / 11.01 dBm.

Doherty budgets at ss_hot
-------------------------

``doc/runs/cascode_study/combiner.py`` builds the sections from their elements with ABCD matrices: the
coils at Q = 15 as a series R, every MIM as the kit's ``cap_cmim`` (55 mohm in
series, so a Q of about 900 for 114 fF), the auxiliary's off-state output
admittance taken from its sp run at 3.7 uA an emitter (2.0 mS and 44 fF a side,
mostly the output RC), a 1 nH VCC feed coil a side at the combining node with its
susceptance tuned out, and a 2 pF output block. The main's own output
capacitance (43 to 57 fF a side) is taken into the first 114 fF MIM, so its gain
figure below has no tank coil. A budget script of the study, not kept, adds
the cells.

.. list-table:: Small-signal gain, ss_hot, Q = 15
   :header-rows: 1

   * - stage
     - dB
   * - input DC block and two-section match, 50 to 25 ohm a side
     - -0.42
   * - split, half to the auxiliary
     - -3.01
   * - main, 14 emitters with scaled network, 0.5 mA, Q = 15 L-match, into 100 ohm
     - +16.65
   * - T1 section at back-off
     - -0.75
   * - off auxiliary and VCC feed at the combining node
     - -0.26
   * - T2 section and output block
     - -0.60
   * - Doherty stage
     - 11.61

The same chain gives 8.36 dB with today's 10-emitter main at 0.3 mA, so the
budget misses the 12 dB row by 3.6 dB, of which the extracted input's Q = 15
match takes 2.5 dB. The levers, each with its cost:

.. list-table:: Levers for the gain row, ss_hot, Q = 15
   :header-rows: 1

   * - lever
     - Doherty gain dB
     - PAE at back-off %
     - cost
   * - 10 emitters, 0.3 / 0.5 / 0.8 mA
     - 8.36 / 10.87 / 12.50
     - 10.5 / 9.8 / 8.9
     - Psat 14.3 / 13.1 / 12.5 dBm
   * - 14 emitters, 0.3 / 0.5 / 0.8 mA
     - 9.54 / 12.10 / 13.78
     - 15.1 / 13.5 / 11.3
     - K below 1 above 1 mA, and at 0.8 mA at quiescence
   * - base resistors 30 ohm instead of 60, 10 emitters, schematic
     - +0.43
     -
     - common-mode K 0.95 at ff_cold and 2 mA (1.20 with 60 ohm)
   * - split 60 / 40 and 2/3 / 1/3 (14 emitters, scaled network, 0.5 mA)
     - 12.40 / 12.86
     - 12.0 / 11.7
     - Psat 14.76 / 14.32 dBm, because the auxiliary gets 1.8 and 3.0 dB less drive

A resistor of about 34 ohm (w = 5.88 um, l = 0.5 um) is the narrowest that the
array generator draws; it gives +0.50 dB and common-mode K 0.97 at ff_cold and
2 mA. The base resistors therefore stay at 60 ohm.

.. list-table:: PAE budget, ss_hot, Q = 15
   :header-rows: 1

   * - item
     - back-off
     - Psat
   * - combiner sections and node
     - 1.61 dB (T1 0.75, node 0.26, T2 0.60)
     - 0.94 dB (T1 0.63 on the main's share, T2 0.65)
   * - drive lost ahead of the main (input match, split, Q = 15 L-match)
     - 5.38 dB
     - 5.38 dB
   * - main, 14 emitters (scaled), 0.5 mA
     - 51.9 mW DC
     - 90.5 mW DC, sees 67 ohm
   * - auxiliary, 10 emitters, class C
     - 5.3 mW DC
     - 36.6 mW DC, 0.49 of the main's current
   * - Doherty output and PAE
     - 8.74 dBm, 12.0 %
     - 14.76 dBm, 20.0 % (peak 20.3 %)
   * - row and margin
     - 10 %, +2.0 points
     - Psat 14 dBm +0.76 dB, peak PAE 18 % +2.3 points, gain 12 dB +0.4 dB

The auxiliary's class-C behaviour comes from the cell run with 3.7 uA an
emitter at its reference (0.631 V at ss_hot) into 50 ohm a side behind the
bench's ideal match. The main's current and DC power between
back-off and Psat are blended from its 50 and 100 ohm runs by the impedance that
the combiner gives it. The auxiliary already conducts 8 dB below the main's
full drive, so it draws 5 to 15 mW at back-off, which costs 1.2 to 4.3 points of
back-off PAE. With the combiner coils at Q = 20 the two sections alone lose
1.02 dB at back-off and 0.69 dB at Psat, against 1.33 and 0.90 dB at Q = 15.

Budgets with the drawn bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budgets above were rerun at ss_hot with today's cells and their own bias
networks, from power and sp runs on signoff's extraction at commit 368d91a
with the same ABCD models (a helper run whose scripts and records are not kept
in the repository; fed the earlier records, the ported script gave the earlier
figures exactly). The main into 50 ohm a side gave the sign-off run's
figures (13.75 dBm, 25.0 %, 12.2 %).

.. list-table:: Doherty budget, ss_hot, Q = 15, 60/40 split, drawn bias
   :header-rows: 1

   * - row
     - budget
     - margin
   * - gain, at least 12 dB
     - 12.44 dB (11.65 dB with an equal split)
     - +0.44 dB
   * - Psat, at least 14 dBm
     - 14.13 dBm
     - +0.13 dB
   * - peak PAE, at least 18 %
     - 18.9 %
     - +0.9 points
   * - PAE at 6 dB back-off, at least 10 %
     - 10.25 %
     - +0.25 points

Against the earlier 14.76 dBm, about 0.4 dB of Psat is lost in the main
(13.75 against 14.14 dBm into 50 ohm) and the rest in the auxiliary, which
with its own regulator reaches 11.67 dBm at +8 dBm of drive at ss_hot against
12.62 dBm before, so it carries 0.41 of the main's current at Psat instead of
0.49. The auxiliary's network and reference draw 5.8 mW at back-off, which
costs 1.15 points of back-off PAE. An equal split meets Psat (14.66 dBm) and
misses gain, and a 2/3 split meets gain and misses Psat (13.74 dBm). Every
margin is thin and rests on single-cell runs, ideal bench chokes, tank and
match, and Q = 15 stand-ins for the inductor model. The Doherty stage's own
simulation decides.

With its own network at tt the auxiliary reaches 0 dB of gain at -7.95 dBm of
drive, 7.1 dB below the drive at which the main reaches Psat (-0.83 dBm), and
7.05 dB below at ss_hot. Its common-emitter V_CE peaks at 1.05 to 1.10 V at
tt and about 1.0 V at ss_hot over the whole sweep, well below BVceo. ff_cold
was not run, and at ss_hot the +10 dBm level did not settle in three passes.

Chosen sizes
------------

The main is 14 emitters a side with its stabilisation scaled by 1.4 at 0.5 mA
an emitter, the auxiliary is the 10-emitter cell in class C, the split is to
give 60 % of the drive to the main, and the base resistors stay at 60 ohm. At
ss_hot with Q = 15 coils the budget gives 12.4 dB of small-signal gain,
14.8 dBm of Psat, 20.3 % peak PAE and 12.0 % at back-off, against the rows'
12 dB, 14 dBm, 18 % and 10 %, and with the drawn bias 12.44 dB, 14.13 dBm,
18.9 % and 10.25 %. The margins are thin, and the
budget is made of single-cell runs and ABCD models, not a simulation of the
Doherty stage, which comes with its own issue. The common-mode K of the main
at ff_cold between 1.2 and 1.6 mA an emitter (0.95 at 1.5 mA, its mean
current at Psat) is the open item of this choice, held by the rows
``k_min_drive`` and ``k_cm_min_drive``.

Crossings
---------

The sp and power benches were run once on the extracted cells with the drawn
bias at the crossings that the corner ranges allow, with
``signoff sim doc/runs/crossings.toml BENCH --corner NAME --samples 0`` at
commit 4e5e4de (the corners are defined in that file). The main is at its
0.5 mA quiescent point unless a current is given, and the auxiliary's figures
are with its bases held at 2 mA an emitter by the ideal bench reference. The
auxiliary's were taken with the main's common-base regulator, before its own
was lowered to 2.1 V_BE behind 200 ohm.

.. list-table:: Main
   :header-rows: 1

   * - crossing
     - gain Q = 15 dB
     - K / K cm
     - K / K cm at 1.5 mA
     - failing points past 80 GHz at 1.5 mA
     - Psat dBm
     - peak / back-off PAE %
     - collector peak / DC mA
   * - ss, -40 C, 2.375 V
     - 16.55
     - 2.87 / 1.67
     - 1.59 / 1.20
     - 0
     - 13.90
     - 26.5 / 12.6
     - 3.74 / 1.51
   * - ff, 85 C, 2.375 V
     - 16.92
     - 3.87 / 1.90
     - 1.70 / 1.18
     - 25 (least K 0.90)
     - 15.83
     - 31.5 / 15.7
     - 4.29 / 1.82
   * - ff, 85 C, 2.625 V
     - 16.92
     - 4.03 / 1.95
     - 1.90 / 1.23
     - 0
     - 16.70
     - 31.8 / 16.4
     - 4.57 / 1.91
   * - hbt wcs, res and cap bcs
     - 15.42
     - 3.97 / 2.12
     - 2.22 / 1.47
     - 0
     - 14.80
     - 26.7 / 13.4
     - 4.02 / 1.69
   * - hbt bcs, res and cap wcs
     - 17.81
     - 2.63 / 1.56
     - 1.25 / 0.99
     - 91 (least K -0.40)
     - 16.03
     - 32.2 / 16.2
     - 4.45 / 1.85

.. list-table:: Auxiliary at 2 mA an emitter
   :header-rows: 1

   * - crossing
     - K / K cm
     - failing points past 80 GHz
   * - ss, -40 C, 2.375 V
     - 1.65 / 1.24
     - 0
   * - ff, 85 C, 2.375 V
     - 1.59 / 1.25
     - 39 (least K 0.77)
   * - ff, 85 C, 2.625 V
     - 1.78 / 1.31
     - 24 (least K 0.91)
   * - hbt wcs, res and cap bcs
     - 2.19 / 1.60
     - 0
   * - hbt bcs, res and cap wcs
     - 1.19 / 0.97
     - 93 (least K -0.41)

The bias holds at every crossing (the main's ``VCB`` at 1.71 to 1.94 V
there). Three cases miss rows of the cell. The main's Psat at ss, -40 C,
2.375 V is 13.90 dBm against the 14 dBm row. The fast HBT with slow passives
takes the main's common-mode K at 1.5 mA to 0.99, and the auxiliary's at
2 mA to 0.97. At high current the fast-HBT crossings are unstable between
about 110 and 190 GHz, like ff_cold, where the cell's ``k_wide_hot`` row fails.
The configuration holds the specification's three corners, not the
crossings, so these misses are named in the reasons of the matching rows in
``signoff/pending`` (``psat``, ``k_cm_min_drive``, ``k_cm_min_hot``,
``k_wide_drive`` and ``k_wide_hot``). The stability past 80 GHz at high
current is the open item of the cell's stabilisation, with the collector loop
of `Loop inductance`_.

Stabilisation
-------------

The network was designed on the 10-emitter cell, today's auxiliary, and the
figures of this section and the next three were taken on that cell. The
main's network is the same network scaled by 14/10.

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
from the drawn geometry with partial self and mutual inductances along the
real return path (``doc/runs/cascode_study/loops.py``, for the P half; the N
half is its mirror). The script takes the self inductance of a bar of
rectangular cross section from Grover (Inductance Calculations, the chapter
on straight conductors of rectangular cross section, in Rosa's form), the
mutual inductance of parallel filaments from the same work, and sums them over
the path as Ruehli's partial-inductance method does (Inductance calculations
in a complex integrated circuit environment). The section numbers of those
works were not checked against the texts. The collector path from the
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

The figures of the 10-emitter cell below were taken by
``signoff run signoff/cascode.toml`` on the loop bench's first run, before the
bias moved into the cells. Those of today's cells are in `Sign-off figures`_.
The table's estimate was made on the 10-emitter cell, and the 14-emitter
main's collector tracks and rails are longer, so its loops are larger than the
table says.

.. list-table:: 10-emitter cell with the risers, bench bias of commit 37a673b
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

Stability past 80 GHz
---------------------

The kit's HBT model card (``sg13g2_hbt_mod.lib``, its valid-range header)
states ic below 3 mA x Nx, vbe 0.65 to 0.96 V, vce 0.4 to 2.0 V, -40 to
125 C and Nx 1 to 10, and no upper frequency. The kit's PDF documents were not
searched, because their text could not be extracted without a PDF tool. The
sp bench therefore sweeps on to 200 GHz, a bound chosen here, and the rows
``k_wide``, ``k_wide_aux`` and ``k_wide_hot`` count the points above 80 GHz
where a mode is not unconditionally stable while it can give power gain
(``doc/benches.rst``).

On signoff's extraction of the 10-emitter cell of commit 37a673b, only
ff_cold at 2 mA an emitter fell below K = 1 up there, and only in the
differential mode: from 133 to 180 GHz with a least K of 0.815 at 158 GHz,
and from 113 to 178 GHz with a least K of 0.56 at 149 GHz once the collector
risers were drawn. U is negative at the K minimum (the two-port is active
there) and positive elsewhere in that span, so these points count under the
rule. Common-mode K stayed at 1.33 or above. The extraction holds no series L
or R, so up there the figures leave out every loop of `Loop inductance`_, the
series inductance of the MIMs (about 17 pH for the bypass in the kit's RF MIM
model), the bypass's self-resonance, which 2 to 4 pH would put at 115 to
160 GHz, and the skin effect. The figures above 80 GHz are optimistic for
that reason.

High-current failures of the main
---------------------------------

A diagnostic run on signoff's extraction of the 14-emitter main at commit
ff4384f (ff_cold, coupling capacitors removed, scaled or added one group at a
time, in a helper run whose decks are not kept in the repository) reproduced
the sign-off figures (common-mode K 0.914 at 1.5 mA, 83 failing points past
80 GHz, least K 0.243) and found their causes.

The failure past 80 GHz is differential, from 105 to 187 GHz, and comes from
the extraction only: the schematic has no failing point there. It is set by
the 4.79 fF from each ``CE`` node to its own output, most likely between the
common-base devices' emitter and collector metal (it is the 10-emitter cell's
3.4 fF scaled by 7/5; the shapes were not traced). Removing that coupling
alone leaves no failing point (least K 4.14), and 0.75 times it already
leaves none. The 32.6 fF between ``CE_P`` and ``CE_N`` adds to it.

The common-mode dip near 33 GHz is already on the schematic (0.960 at
1.5 mA). The cross-coupled neutralisation sets it, because in the common mode
it adds to each device's own collector-base feedback: without it common-mode
K is 1.247 on the schematic and 1.096 on the extraction. The ``CE``-to-``OUT``
coupling takes the schematic's 0.960 to the extraction's 0.914.

.. list-table:: Cures on the extraction, least figures over tt, ss_hot and ff_cold at 0.5, 1, 1.5 and 2 mA
   :header-rows: 1

   * - cure
     - K, 1 to 80 GHz
     - common-mode K, 1 to 80 GHz
     - points past 80 GHz
     - gain Q = 15 at ss_hot, dB
   * - none
     - 1.381
     - 0.863
     - up to 99
     - 14.15
   * - output RC resistor 250 ohm
     - 2.956
     - 1.184
     - 0
     - 13.74
   * - output RC resistor 200 ohm
     - 4.272
     - 1.450
     - 0
     - 13.42
   * - 3 ohm rppd between ``CE`` and the common-base emitters
     - 2.489
     - 1.243
     - 0
     - 13.44

Neutralisation of 8.3 or 14 fF, a larger output capacitor, 80 or 100 ohm base
resistors, a snubber on ``CE``, resistance in the common-base bases or in the
``VCB`` strap, and resistance in series with the bypass each cleared at most
one of the two failures, and several made the other worse. Halving the
``CE``-to-``OUT`` coupling (a layout target) clears the band past 80 GHz but
leaves common-mode K at 0.942 at 2 mA.

The 200 ohm output RC is the robust circuit cure on the capacitance-only
extraction, for 0.73 dB of gain at ss_hot. It was not drawn, because it would
take the Doherty's gain budget at ss_hot from +0.44 to about -0.3 dB (a
subtraction, not a rerun of the budget), its cost in Psat was not run, and no
cure survives the loop stand-ins: with the loops at their estimate the common
mode fails past 80 GHz at every current, even at 0.5 mA (93 points, least K
0.24), set by the bypass's 2.07 pH, which puts the bypass resonance near
113 GHz. The rows ``k_wide_loops`` and ``k_wide_hot_loops`` hold the same count
with the loop bench (``signoff sim signoff/cascode.toml loops`` and
``loops_aux_on`` at commit 1c330e7): the main fails 111 points at ff_cold and
79 at tt at twice the estimate and none at half, and the auxiliary at 2 mA
fails at every corner at twice the estimate and 112 points at ff_cold at half. The next steps are therefore the
layout at the cause (the common-base devices' emitter and collector metal,
to bring the coupling under about 2.4 fF a side), the bypass modelled with its
inductance, and the collector loop, before the cell's stabilisation is
settled.

MIMs of the RF paths
--------------------

The kit has two MIMs. ``cap_cmim`` is a capacitor with 55 mohm in series and
no inductance. ``cap_rfcmim`` adds the plate and feed inductance and
resistance, a skin-effect branch and the substrate network under a PWell
block, for w and l from 7 to 75 um. For the 27.3 x 23.4 um bypass with a 2 um
feed its model gives about 10.2 pH of plate, 6.6 pH of feed and 0.95 ohm,
which is the inductance the extraction cannot see. Its LVS recognition in the
kit's deck needs the PWell block and a substrate ring around the capacitor.
The cells still use ``cap_cmim`` everywhere, with the loop bench standing in
for the missing inductance. The bypass and the output RC capacitor are
candidates for ``cap_rfcmim``, which needs that layout and a model of the
feed that the extraction does not count twice. The neutralisation capacitors
(2.3 and 2.72 um) are below its 7 um minimum and stay ``cap_cmim``.

Floating nets of the extraction
-------------------------------

signoff's extraction of the 10-emitter cell holds 42 nets tied to ground
through 1e15 ohm. Each is the body node of one rppd instance (20 ballasts, 20
base resistors and the two output resistors), which Magic's flat extraction
writes for the rppd PCell. They are extraction leftovers of the PCell, not
shields or rings, so no layout change was made. Their coupling summed over
all 42 is 26.9 fF to ``VSS``, 1.66 fF to ``IN_N``, 1.34 fF to ``IN_P`` and
0.59 fF to each output; the largest to a signal pin is 591 aF (an output
resistor's body to ``OUT_N``). Tying every body to ``VSS`` in a copy of the
netlist moved K by at most 0.02 and the tuned gain by at most 0.024 dB (tt
and ff_cold at 2 mA an emitter), so they are harmless to the figures.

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
ballast, and that costs most of the stage's gain. The row stays as written and
unmet in ``signoff/pending``. On the 14-emitter main at 0.5 mA an emitter
the formula gives 6.2 % (5.9 % about the mean of one side's 14 emitters), and
the worst of 840 emitters lies near 3.3 sigma, about 20 %; `Sign-off
figures`_ gives the run.

The ballast exists to keep every emitter within its current rating under
drive. The rows ``collector_dc`` and ``collector_peak`` hold the largest DC
and peak collector current of one emitter at the Psat level over 30 mismatch
samples at ff_cold, where the bias study found both largest, against ICMAX
(3.5 mA) and the model's fitted 3 mA. The DC current keeps a margin of about
1 mA to ICMAX. The peak stays above the fitted range at every sample, as
design review R9 expected, because the common-emitter devices' headroom under
V_B2 sets it: on the 10-emitter cell it was 3.2 mA at V_B2 = 1.5 V and
5.1 mA at 2.0 V, and holding 3 mA would cost more than 2 dB of Psat. The row
stays unmet and listed, and the figures of Psat and PAE carry that caveat.

Sign-off figures
----------------

``signoff run signoff/cascode.toml`` at commit b625c03 on the extracted cells
(signoff's capacitance-only extraction) gave the figures below. Its verdict
was SIGNOFF OPEN: drc, lvs and pex passed on both cells, and every row that
failed is on ``signoff/pending``. The main is 9634 um2 and the auxiliary
8455 um2.

.. list-table:: ``cascode_main``, 0.5 mA an emitter
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - ``gain`` (Q = 15), dB
     - 16.64
     - 14.15
     - 19.29
     - at least 12
   * - ``k_min`` / ``k_cm_min``
     - 3.35 / 1.82
     - 4.01 / 2.26
     - 2.72 / 1.38
     - above 1
   * - ``k_min_drive`` / ``k_cm_min_drive`` (1.5 mA)
     - 1.54 / 1.21
     - 1.94 / 1.54
     - 1.69 / **0.914**
     - above 1
   * - ``k_wide`` / ``k_wide_drive``, points
     - 0 / 0
     - 0 / 0
     - 0 / **83**
     - 0
   * - ``psat``, dBm
     - 15.37
     - **13.75**
     - 16.49
     - at least 14
   * - ``pae_peak``, %
     - 29.3
     - 25.0
     - 31.4
     - at least 18
   * - PAE at 6 dB back-off, % (printed, no row)
     - 14.5
     - 12.2
     - 17.3
     -
   * - ``k_min_loops`` (0.5x / 2x)
     - 2.98 / 1.80
     - 3.80 / 2.75
     - 2.04 / **0.888**
     - above 1
   * - ``k_cm_min_loops`` (0.5x / 2x)
     - 2.46 / 1.07
     - 2.78 / 1.41
     - 2.12 / **0.951**
     - above 1
   * - ``gain_q15_loops`` (0.5x / 2x), dB
     - 16.68 / 17.37
     - 14.16 / 14.76
     - 19.38 / 20.20
     - at least 12

``k_wide_loops`` was added after that run; its figures are in
`High-current failures of the main`_.

Over 30 mismatch samples ``ic_spread`` was 9.0 to **21.4 %** at tt (limit
10 %), ``collector_dc`` 2.16 to 2.48 mA at ff_cold (limit 3.5 mA) and
``collector_peak`` **5.28 to 5.89 mA** at ff_cold (limit 3 mA).

.. list-table:: ``cascode_aux``
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - ``k_min_aux`` / ``k_cm_min_aux``, class-C quiescent point
     - 1897 / 217
     - 349 / 265
     - 3890 / 183
     - above 1
   * - ``k_wide_aux``, points
     - 0
     - 0
     - 0
     - 0
   * - ``k_min_hot`` (1 / 2 mA)
     - 2.08 / 1.53
     - 2.64 / 1.97
     - 2.01 / 1.70
     - above 1
   * - ``k_cm_min_hot`` (1 / 2 mA)
     - 1.54 / 1.30
     - 1.85 / 1.71
     - 1.22 / 1.009
     - above 1
   * - ``k_wide_hot`` (2 mA), points
     - 0
     - 0
     - **79**
     - 0
   * - ``k_min_hot_loops`` (2 mA, 0.5x / 2x)
     - 1.40 / **0.685**
     - 2.01 / 1.34
     - 1.24 / **0.160**
     - above 1
   * - ``k_cm_min_hot_loops`` (2 mA, 0.5x / 2x)
     - 1.75 / **0.801**
     - 2.09 / 1.03
     - 1.69 / **0.806**
     - above 1

The auxiliary's ``VCB`` sits at 1.78, 1.68 and 1.88 V and it draws 1.10, 1.02
and 1.21 mA from VCC at its quiescent point (tt, ss_hot, ff_cold). The run
took 7 min 54 s of wall time and 58 min of CPU on the 8-core machine.

