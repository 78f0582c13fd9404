Design review
=============

The plan of the Doherty PA and its library (kusrfcells architecture) was read
against the specification (Statement of work: kusrfcells) before any design
work, by readers who had no part in the plan and who were asked to break it
with concrete failing cases. R1 to R15 come from that round (Design review of
the plan). Its thermal time constant, corner spreads and bias arithmetic were
checked against the kit's model and corner files, and the numbers of its own
probes (lossy ideal passives, ideal bias) were read but not rerun. S1 and S2
come from a second reading of the plan and the specification, in which nothing
was simulated. S2 has since been shown with a short run of ideal resistors,
given after the table. S1 needs the PA, which is not built yet.

The fixes of R1 to R15 are part of the plan. Those of S1 and S2 are rules for
the power and noise benches (kusrfcells architecture, Benches and figures, and
Own checks and their cross-checks), which do not exist yet and whose rules are
written in ``doc/benches.rst``. Only the cost rows have a first figure so far,
and the last column names the open work that will cover each of the others.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The npn13G2 self-heats with rth x cth = 11.35 kK/W x 0.43 pF = 4.9 ns
       at Nx = 1 (136 periods at 28 GHz), so a 0.02 dB test between adjacent
       10-cycle windows can stop with up to 0.28 dB of drift left. A stand-in
       of 90 HBTs and 288 RC segments took 2.35 ms a time point, about 840 s
       for a naive 12-point sweep.
     - blocks CI
     - A drive level is settled when the fundamental and every supply's DC
       current have stopped moving with the thermal state converged, either
       after three thermal time constants or by presetting each HBT's thermal
       node from its dissipation, within a fixed count. The bench uses at most
       40 points a period and 8 drive levels, and the cost of one run is
       measured before any budget is set.
     - The power bench presets every HBT's thermal node and settles each
       level in one transient under an electrical and a thermal rule, with
       at most two retries (``doc/benches.rst``).
       ``tests/test_power.py::test_thermal_drift_is_not_settled`` holds the
       rule against a drift of 136 periods, and the bench's cost on the
       extracted cascode is in ``doc/reports/flow_times.rst``.
   * - R2
     - signoff runs a fault's row over all its conditions, so the two named
       faults add 66 power runs to the 33 clean ones. 99 runs at 45 s take
       37 min on 2 cores before DRC, LVS and the other benches, past the
       60-minute CI limit.
     - blocks CI
     - The budget counts 99 power runs, and the cost of one power run is the
       flow's first performance figure.
     - Partly. The first cost figure is in ``doc/reports/flow_times.rst``.
       The time with both faults can first be measured in
       "The Doherty stage at schematic level, with the two named faults".
   * - R3
     - Psat follows the main's largest current, because the load voltage is
       (Z_T1/Z_T2) R_L I_main. With 16 emitters a side the halved main needs
       2.6 to 3.4 mA of DC an emitter at Psat, still below ICMAX, and reaches
       15.4 to 19.4 dBm, which clears the 14 dBm row.
     - blocks the faults check
     - The main is sized by its peak current an emitter at Psat, near the
       density of peak fT (about 10 emitters a side, see R13). The halved copy
       is simulated at three corners, and where it still reaches 14 dBm the
       fault stays as a listed miss, because the design is not weakened to
       catch it.
     - Partly. A schematic run of the halved main (5 emitters a side) gave
       9.15, 7.80 and 10.20 dBm into R_L, a Doherty Psat estimated at 12.1,
       10.7 and 13.1 dBm, below the row (``doc/studies/cascode.rst``). In the
       Doherty stage on its schematic the fault ``main_halved`` (6 emitters a
       side, since the generator refuses 7) still gave 14.36 to 14.90 dBm at
       tt under the 4 dB rule, because the auxiliary carries the output, so it
       is a listed miss in ``signoff/pending`` (``signoff run signoff/doherty_pa.toml`` at commit 79f4373).
   * - R4
     - The common-base bases need V_CE1 + V_BE2, about 1.29, 1.26 and 1.33 V
       at tt, ss_hot and ff_cold, which is above VDD_BIAS (1.2, 1.14 and
       1.26 V). At a V_CB of about 3.6 V the avalanche factor M - 1 is about
       0.46, far above 1/beta, so their base current reverses.
     - blocks gain, Psat and PAE
     - The common-base bases are fed from VCC through a stiff rppd divider (or
       a stack that sinks current) with MIM bypass at each base, sized to sink
       the reversed base current at the largest drive at ff_cold.
     - Partly. The bias study found far smaller common-base currents than
       this finding assumed (0.23 mA sourced at ss_hot, 0.007 mA sunk at
       ff_cold for 10 emitters a side), and chose a V_BE stack from VCC with
       an rppd sink over a divider, which cost 1.3 to 1.7 dB at ss_hot
       (``doc/studies/cascode.rst``). The network is not in the cell yet.
   * - R5
     - The kit moves MIM capacitance by 10 % and the HBT's cje by +17 %,
       which shifts the input match by about -4.7 % at ss_hot and +5.4 % at
       ff_cold. A match that just spans 26.5 to 29.5 GHz at tt fails above
       28.1 GHz at ss_hot.
     - blocks S11
     - The input match is designed for 25 to 31 GHz at tt (two sections or a
       lower Q) and checked at every corner.
     - Covered on the schematic. The branch-line hybrid's input gave -11.3,
       -12.1 and -10.9 dB at tt, ss_hot and ff_cold and -10.3 dB at worst over
       30 samples at tt (rows ``s11`` and ``s11_corners``, ``signoff run signoff/doherty_pa.toml`` at commit 79f4373); the
       one-section split's match gave -8.3 dB at ff_cold
       (``doc/studies/doherty.rst``).
   * - R6
     - At the quiescent point the class-C auxiliary carries 10 uA an emitter
       or less, so the sp rows describe the main alone and an unstable
       auxiliary passes every one of them.
     - hides a K failure
     - The sp bench runs again with the auxiliary biased at its mean current
       at Psat, as the project's own rows. The power bench prints its largest
       line away from the harmonics, which S1 makes a limit.
     - Covered on the schematic. ``benches/doherty_aux_on_sp.sp`` holds the
       auxiliary at 1.5 and 2 mA an emitter (rows ``k_min_aux_on`` and the
       rows beside it, least K 16.9 differential and 5.1 common-mode), and the
       ``spur`` row read -53.6 dBc at worst (``signoff run signoff/doherty_pa.toml`` at commit 79f4373).
   * - R7
     - With a four-section hybrid and coils of Q = 10 the combiner loses
       2.4 dB at back-off (1.5 dB at Q = 20) and the hybrid another 2.4 dB.
       With a class-A driver counted in PDC, which draws 40 to 58 % of the DC
       power at back-off, back-off PAE falls to 8.8 to 12.4 % at ss_hot.
     - blocks the PAE rows
     - Combiner coils aim at a Q of 15 or more. The PA block is the Doherty
       stage of use case 1, and the driver is its own block (use case 4)
       whose DC power stays out of the PA's PAE. A chain bench reports both
       together as the project's own stretch rows. The split is settled by
       R12.
     - Not covered yet. The stage-by-stage PAE budget at ss_hot comes with
       "Cascode design study: main and auxiliary sizing, bias, stability and
       the PAE budget", and the coil Q with "Passives for the Doherty stage:
       quarter-wave CLC sizing, inductor model, MIM arrays and the CLC section
       cells".
   * - R8
     - A one-turn coil of 284 pH needs d of about 120 um, about 36,000 um2
       with the PCell's keep-out. The plan's 18 spirals at high Q then take
       about 510,000 um2 of the 0.6 mm2 area row.
     - erodes binding margin
     - Binding rows win over the area row. The single-section split removes
       six spirals, and the area is reported on every run.
     - Not covered yet. Coil sizes come with "Passives for the Doherty stage:
       quarter-wave CLC sizing, inductor model, MIM arrays and the CLC section
       cells". The area figure needs the PA layout, which has no issue yet.
   * - R9
     - At Psat the instantaneous current reaches 4.0 to 5.6 mA an emitter,
       beyond the model's fitted range (3 mA) and twice its IKF (2.25 mA).
     - degrades the accuracy of Psat and PAE
     - The power bench prints the peak and DC current of every emitter, and
       the cascode study keeps the peak within the model's range.
     - Partly. The power bench prints each emitter's peak and DC current
       (``emitter_peak_ma``, 4.0 mA on the extracted cascode at ss_hot). The
       sizing to them comes with "Cascode design study: main and auxiliary
       sizing, bias, stability and the PAE budget".
   * - R10
     - A driver stabilised with 30 ohm or more of series base resistance a
       side misses the 6 dB noise figure row.
     - threatens the NF stretch row
     - The driver is stabilised by its cross-coupled neutralisation
       capacitors and its load, not by series base resistance.
     - Not covered yet. The noise bench comes with the driver work.
   * - R11
     - The model's collector resistance (104 ohm an emitter) drops 0.4 V at
       3.9 mA. With V_B2 = 1.3 V (tt) and 1.235 V (ss_hot) from a VCC divider,
       Psat falls to 17.2 and 14.7 dBm, against 20.2 and 18.65 dBm with
       V_B2 = 1.7 V.
     - blocks Psat
     - V_B2 starts at about 1.7 V from VCC = 2.5 V (divider ratio about
       0.68). The divider sources 1.6 mA at ss_hot and sinks 1.0 mA of
       avalanche current at ff_cold at full drive.
     - Partly. Psat moves about 1 dB for 100 mV of V_B2 near 1.7 V in the
       bias study; the chosen stack gives 1.70 to 1.82 V over the corners
       (``doc/studies/cascode.rst``). The network is not in the cell yet.
   * - R12
     - The class-C auxiliary's input is 0.9 - j35.7 ohm at the quiescent
       point, so an unterminated quarter-wave section gives V_aux/V_junction
       of 0.71 at -179 degrees and puts the auxiliary's current 56 to 90
       degrees from its place. Against a terminated branch-line this lost 1.7
       to 2.7 dB of Psat and 7 to 18 points of back-off PAE, and the probe
       oscillated near 5 GHz above +2 dBm of drive.
     - degrades Psat and PAE, risks K
     - The auxiliary's section must see its design impedance at every drive,
       either through a resistive match at the auxiliary's base after a
       one-section split or through a terminated lumped branch-line. Both are
       simulated, and one is picked by the rows (gain 12 dB, Psat at ss_hot,
       back-off PAE) and by the phase of the auxiliary's current at the
       combining node, which must lie within 15 degrees of its ideal at Psat.
     - Covered on the schematic. Both splits were run at three corners
       (``doc/studies/doherty.rst``, The split); the branch-line hybrid is
       drawn, because its worst-corner Psat, gain and S11 are better, while
       its auxiliary leads the combining node's voltage by 20 to 39 degrees
       at Psat, outside the 15 degrees, which stays open.
   * - R13
     - With a correct split and 16 emitters a side, the halved main still
       gives 18.0 dBm (tt) and 16.8 dBm (ss_hot), and the exchanged Z_T1 and
       Z_T2 still give 12.4, 10.6 and 14.6 % back-off PAE, so neither named
       fault fails its row.
     - blocks the faults check
     - The starting size is about 10 emitters a side for main and auxiliary
       with V_B2 = 1.7 V. A probe of it gave Psat of 18.0, 16.8 and 18.7 dBm,
       back-off PAE of 25.8, 21.1 and 29.6 % (tt, ss_hot, ff_cold) and peak
       PAE of 25.9 % or more, while the halved main fell to 13.3 dBm at
       ss_hot and the exchanged sections to 8.5, 7.0 and 9.8 %. This is the
       efficient size, not a weakened one.
     - Partly. The two [[fault]] entries run in ``signoff/doherty_pa.toml``:
       ``zt_exchanged`` is caught (back-off PAE 7.6 to 8.1 % over 30 samples
       at tt), and ``main_halved`` is a listed miss at 14.36 to 14.90 dBm
       (``signoff run signoff/doherty_pa.toml`` at commit 79f4373).
   * - R14
     - The bare core (80 HBTs, ideal passives, no parasitics) costs 39 to
       50 ms of CPU a period at a step of a fortieth of a period. Waiting three
       thermal time constants at 8 levels costs 130 to 165 s a run, presetting
       the thermal nodes with two passes a level 50 to 64 s, and 99 runs at
       50 s take 41 min on 2 cores before extraction.
     - blocks CI
     - The power run is one transient with a staircase of at most 6 levels,
       thermal nodes preset from each device's dissipation and one settled
       pass a level. A bracketing search starts from a committed drive plan
       and extends, bounded by count, when Psat is not bracketed. The budget
       is reallocated from the measured cost.
     - Partly. The bench runs each level as its own transients with thermal
       presets rather than one staircase transient, because the presets can
       only be set at the start of a transient. One run on the extracted
       ``cascode_main`` costs 24.3 s of CPU, inside the 30 s budget
       (``doc/reports/flow_times.rst``). The cost on ``doherty_pa`` is not
       measured yet.
   * - R15
     - ``make extracted`` fails as planned, because ``signoff extract``
       refuses a cut cell whose schematic still holds an inductor2, which
       Magic cannot extract.
     - blocks extraction of every cell with an inductor
     - The sizing code also renders a cut schematic of every cell that holds
       inductors, without them and with their terminal nets kept and
       labelled. The cut cells are listed in a configuration that only
       ``make extracted`` uses.
     - Not covered yet. Own extraction of cells with inductors comes with
       "Passives for the Doherty stage: quarter-wave CLC sizing, inductor
       model, MIM arrays and the CLC section cells".
   * - S1
     - Near Psat the PA divides by two and holds a 14 GHz line at -15 dBc.
       The K rows are small-signal, the fundamental and DC currents stay
       constant between windows 40 periods apart, and Psat and both PAE rows
       use only the fundamental and DC power, so ``spur_dbc = -15`` is printed,
       fails nothing, and an oscillating PA is released.
     - releases an oscillating PA
     - The worst ``spur_dbc`` of the power bench over all drive levels becomes
       the project row ``spur`` of the doherty_pa configuration, with
       max = -40 dBc at every corner and sample. The FFT window is an even
       number of periods, so f0/2 falls on a bin. The row stands in
       ``signoff/pending`` until the power bench exists.
     - Not built yet, and no simulation was run because the PA does not
       exist. The row ``spur`` is in ``signoff/doherty_pa.toml`` and on the
       pending list, and the rule is in ``doc/benches.rst``. The spur figure
       comes with "S-parameter and power benches with their measurement code,
       on the cascode", and the row is first held on the PA in "The Doherty
       stage at schematic level, with the two named faults".
   * - S2
     - NF is defined for a 290 K source, but the plan sets no source
       temperature and an ngspice resistor follows the corner, 358 K at
       ss_hot. A driver with a true F of 4.57 (6.6 dB) then reads
       1 + 3.57 x 290/358 = 3.89 (5.9 dB) and meets the 6 dB row, and the
       planned attenuator check (NF equal to loss) accepts the error because
       it holds only when source and attenuator share one temperature.
     - hides an NF miss at the hot corner
     - The noise bench refers NF to a 290 K source at every corner, with the
       source resistor set by ``dtemp`` (not ``temp``, see below). Its
       cross-check is an attenuator of loss L at 358 K, for which F must equal
       1 + (L - 1) x 358/290.
     - Shown by the run below. The cross-check is the row ``nf_reference``
       of ``signoff/driver.toml``, on the pending list until the noise bench
       exists, and the rule is in ``doc/benches.rst``. Both come with the
       driver work.

Source temperature of the noise figure
--------------------------------------

S2 is shown in ``doc/runs/nf_source_temperature.sp`` with ideal resistors and
no kit models. A 50 ohm source resistor drives a matched T attenuator (16.67,
66.67 and 16.67 ohm, L = 4 or 6.02 dB) into a noiseless 50 ohm load, and
``.noise`` is run at 28 GHz with the circuit at 85 C (358.15 K). F is the total
output noise power over the output noise power of the source resistor alone,
from the vectors ``onoise_spectrum`` and ``onoise_r<source>``. The input-referred
form, ``inoise_spectrum`` squared over 4kTR of the source, gives the same
figures for cases a and b to the printed digits. The deck was run with
ngspice 45 in batch mode on one thread::

   OMP_NUM_THREADS=1 ngspice -b doc/runs/nf_source_temperature.sp

.. list-table::
   :header-rows: 1
   :widths: 8 60 16

   * - case
     - condition
     - NF (dB)
   * - a
     - every resistor at 85 C, the plan's implicit reference
     - 6.0206
   * - b
     - source resistor held at 290 K with ``dtemp=-68.15``
     - 6.7256
   * - c
     - closed form 1 + (L - 1) x 358.15/290
     - 6.7256
   * -
     - source resistor given ``temp=16.85``
     - 6.4241

Case b matches case c to the printed digits. Rounding the hot corner to 358 K
moves c by 0.0014 dB. The plan's reference (case a) returns the loss exactly,
which is what the planned attenuator check would accept, and reads 0.705 dB
below the figure for a 290 K source.

The instance parameter ``temp`` cannot hold the source at 290 K. ngspice 45
evaluated the noise of the resistor given ``temp=16.85`` at 317.0 K, which is
the nominal temperature (27 C, 300.15 K) plus 16.85. Separate probes of the
same circuit, not kept, moved that figure to 340.0 K at ``tnom`` = 50 C and
left it unchanged between circuit temperatures of 27 C and 85 C. ``dtemp`` is
honoured (290.0 K printed for case b), so the noise bench must set its source
resistor with ``dtemp`` equal to 290 K minus the corner temperature.

Review of the cascode changes
-----------------------------

The stabilisation network of the cascode cell, the bias networks proposed in
``doc/studies/cascode.rst`` and the power bench's method went through a design
review by a reader who had no part in them and was given the specification,
the plan and the changes. The reviewer ran the extracted cell of commit 9e78b3d. Rows C2, C4,
C5 and C6 concern bias networks that are not in the cell yet; their fixes are
rules for that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With 2 to 2.8 mA an emitter (the auxiliary's mean current at Psat),
       common-mode K of the extracted cell fell to 0.56 to 0.96, because the
       16.4 fF cross-coupled capacitors add to the common-mode feedback.
     - high
     - The neutralisation capacitors were cut to 2.3 um (8.3 fF) and the
       benches feed VCB through 100 ohm (C3). The reviewer's 100 ohm in series
       with each capacitor was not taken, because the middle of the quads has
       no room for an rppd of that value. Extracted common-mode K at 2 mA is
       now 1.35, 1.64 and 1.08 (tt, ss_hot, ff_cold).
     - rows ``k_min_hot`` and ``k_cm_min_hot`` of ``signoff/cascode.toml``
   * - C2
     - The proposed beta-helper feed adds a common-mode dip at 12 to 16 GHz,
       0.74 at 1 mA at ff_cold.
     - medium-high
     - About 50 ohm in series with each 2 nH feed, with the bias work.
     - Not built yet.
   * - C3
     - With an ideal source on VCB the bypass changed no figure, while 10 pH
       in its branch took common-mode K below 1.
     - high
     - The benches feed VCB through 100 ohm, and the bypass plate is tied to
       VSS at the rail beside the common-base bases as well as at the far
       rail. No tool here extracts the loop's inductance, so the margin
       against it is not measured.
     - sp rows of ``signoff/cascode.toml``
   * - C4
     - The proposed reference transistor runs at 1.50 to 1.75 V of V_CE,
       above BVceo (1.4 V minimum) at every corner.
     - high
     - Cascode the reference with a device whose base is on VCB.
     - Not built yet.
   * - C5
     - At ss, -40 C and 2.375 V the proposed V_BE stack gives V_B2 = 1.56 V
       and the cell falls to 9.7 dBm and 15.0 % peak PAE.
     - high
     - V_B2 must track two V_BE plus a margin, or come from a regulated
       follower that can sink; the crossing becomes a row with the bias.
     - Not built yet.
   * - C6
     - At 85 C and 2.625 V the stack gives V_B2 near 1.96 V, and the
       common-emitter V_CE peak reaches 1.42 V.
     - medium-low
     - As C5, with a ceiling on V_B2.
     - Not built yet.
   * - C7
     - ``spur_dbc`` looked at the differential output only, so a common-mode
       oscillation of +6 dB passed at -281 dBc.
     - medium
     - The common-mode output's lines count too.
     - ``tests/test_power.py::test_spur_counts_a_common_mode_line``
   * - C8
     - A slow envelope of 0.5 dB with its crest between the two windows is
       called settled.
     - medium
     - Check the fundamental period by period over the pass. No circuit case
       was found.
     - Not covered yet; a listed miss of the power bench.
   * - C9
     - The extracted input has a loaded Q of 13 to 23, which bounds an S11 of
       -10 dB to 3.3 to 5.7 GHz of bandwidth, so the plan's 25 to 31 GHz input
       match cannot be reached with this cell alone.
     - medium
     - The Doherty stage must budget loss for the S11 row.
     - On the schematic only: the hybrid absorbs the amplifiers'
       reflections, and S11 holds -10 dB over 26.5 to 29.5 GHz at every
       corner (``doc/studies/doherty.rst``). With the extracted cells in the
       stage, S11 fails at ss_hot.
   * - C10
     - The drive plan jumps 15 dB between its first two levels, so a spur
       confined to that range is never sampled.
     - low
     - Add a level near -18 dBm.
     - Not covered yet; it costs one level of bench time.
   * - C11
     - The bench manual gave 80 periods a pass where the plan runs 96.
     - low
     - Manual corrected.
     - ``doc/benches.rst``

Changes after the cascode study
-------------------------------

The cascode study moved the bias networks into the cells, replaced the plan's
rppd divider for the common-base bases with a V_BE-multiplier shunt
regulator, took the cells' gain behind Q = 15 inductors, made Psat the largest
output up to 4 dB of gain compression, and bracketed the loop inductance that
the extraction cannot see. A reader who had no part in the change was given
the specification, the plan and a description of the change, and asked to
break it with its own decks (a stand-in of the network and of a 12-emitter
cascode on the schematic, kept with the review's run folder but not in the
repository). B1 to B6 come from that review. P1, P2, P5 and P6 come from the
review of the plan's changes (Design review of the plan, last table), and
their fixes are the power bench's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The IREF port sits at 1.50 to 1.77 V at every corner and crossing,
       above VDD_BIAS (1.14 to 1.26 V). The plan's bias block has only
       sg13_lv_nmos mirrors, which sink current, and an sg13_lv_pmos mirror
       on VDD_BIAS delivered 1.0 uA an emitter at best against 0.49 mA
       designed. The cell's benches feed IREF from an ideal source, so they
       never see this.
     - blocks every row of the PA
     - The compliance is given in the cell's port table (1.49 to 1.83 V over
       the corners, crossings and reference currents up to 0.8 mA). The
       benches take the reference current from VCC, so its power counts in
       PAE. The PA's bias block must source IREF from VCC; an sg13_hv_pmos
       mirror on VCC gave 0.471 to 0.495 mA in the review's deck.
     - Not built yet. The PA's bias block comes with "The Doherty stage at
       schematic level, with the two named faults", and stays on the pending
       list with the PA's rows.
   * - B2
     - The first rule above 80 GHz (K <= 1 while U >= 1 fails a point)
       passes a two-port with abs S11 = abs S22 = 1.2, K = 17.9 and abs delta
       = 1.435, whose U from the formula is below 1.
     - hides a failure
     - A point fails where the two-port is not unconditionally stable (K <= 1
       or abs delta >= 1) and either U >= 1 or the two-port is not passive.
       The sweep ends at 200 GHz because the kit's model card states no
       upper frequency.
     - ``tests/test_sparams.py::test_wide_figures_count_large_k_with_large_delta``
       and ``test_passive_two_ports``; rows ``k_wide`` and ``k_wide_aux``.
   * - B3
     - The 100 ohm feed into VCB costs 0.31 dB of Psat at ss_hot in the
       review's stand-in, and a 1.6 mA base current would pull VCB to 1.41 V.
     - degrades Psat at ss_hot
     - The regulator's source resistance (about 330 ohm with the feed) was
       kept, because the feed holds the common-mode K at ff_cold (1.16
       against 1.03 at 2 mA with 50 ohm). The drawn network costs 0.17 dB of
       Psat and 0.5 points of peak PAE at ss_hot against a stiff 1.7 V, and
       V_B2 droops 64 mV at the largest drive there. The common-base bases
       draw 0.23 mA at ss_hot, not 1.6 mA.
     - Bias section of ``doc/studies/cascode.rst``; row ``psat``.
   * - B4
     - A margin sized for 1.65 V at ss_hot gives 1.639 V at ff, 85 C,
       2.375 V, where the fast HBT has the lowest V_BE.
     - low
     - The network's V_B2 is 1.72 V at that crossing and 1.75 V at ss_hot.
     - Crossing table in ``doc/studies/cascode.rst``.
   * - B5
     - The beta-helper follower sits at 1.45 to 1.83 V of V_CE, above the
       1.4 V BVceo minimum, while the reference was cascoded for the same
       reason.
     - low
     - A diode-connected npn13G2 (Nx = 2) in the follower's collector holds
       its V_CE at 0.61 to 1.20 V over the corners and crossings.
     - Bias section of ``doc/studies/cascode.rst``.
   * - B6
     - The rows for the largest collector current over 30 samples named no
       corner; the stand-in put the worst at ff_cold.
     - low
     - The rows ``collector_dc`` and ``collector_peak`` run 30 samples at
       ff_cold.
     - ``signoff/cascode.toml``.
   * - P1
     - The electrical settling rule cannot see thermal drift: between
       10-period windows an exponential of 136 periods moves 0.068 of its
       remaining error, so 0.02 dB between windows passes with 0.29 dB still
       to come.
     - corrupts Psat and PAE
     - Each level is one transient judged by the electrical rule on two
       windows of 6 periods and a thermal rule (every device's mean rise
       over the last 10 periods within 0.5 K of rth times their
       dissipation), retried from the steady rise, with the retries printed.
       The fast bench is held to the slow one (three thermal time constants
       a level); at commit c20faef the extracted cell holds within 0.05 dB
       and 0.3 points at every corner, and the schematic at ss_hot misses
       psat by 0.001 dB (listed in ``doc/benches.rst``).
     - ``tests/test_power_bench.py::test_thermal_rule_catches_a_preset_5_k_off``,
       ``test_planted_5_k_preset_is_caught_on_the_schematic``,
       ``test_fast_and_slow_modes_agree_on_the_schematic``; cross-check table
       in ``doc/benches.rst``.
   * - P2
     - KLU on every bench is unproven; the kit's ``.spiceinit`` leaves it off.
     - silent wrong sp figures
     - KLU on the power transients only, after a comparison of one level
       under both solvers; the sp decks stay on Sparse. On the schematic KLU
       stops on an ``.ic`` on ``VBB`` beside the thermal ones, so the base
       feed is preset on ``IN_P``.
     - ``tests/test_power_bench.py::test_klu_and_sparse_agree_on_the_extracted_cell``,
       and the schematic tests above, which run under KLU.
   * - P5
     - The budget left out retries and the slow cross-check.
     - blocks CI
     - The bench's CPU is the children's user and system time, with the
       retries counted; the slow cross-check runs in CI once on the
       schematic at tt, and on the extracted cell at every corner outside CI.
       At commit c20faef the fast bench costs 6.7 to 9.4 s a run on the
       extracted cell on the AMD EPYC machine (19868 to 29616 Newton
       iterations, no retry), and the same counts took 15.8 to 20.8 s on the
       2.0 GHz Xeon of an earlier session.
     - Cost table in ``doc/reports/flow_times.rst``.
   * - P6
     - A Psat rule on incremental gain stops at the Doherty's dip, where the
       main saturates before the auxiliary takes over, which is deeper at
       ss_hot.
     - misplaces Psat and back-off
     - Psat is the largest output up to 4 dB of gain compression against the
       first level, with the output at exactly 4 dB interpolated in dB.
     - ``tests/test_power.py::test_doherty_dip_before_the_compression_is_passed``
       and the tests beside it.

Cases from the review of the cascode cell
-----------------------------------------

Eight cases were found with independent decks on the schematic and on
signoff's extraction of ``cascode_main`` at commit 37a673b, and each was
rerun before it was acted on. Their figures below are those of the review
unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The gain row held only behind an ideal lossless match: 16.68 dB at tt
       and 13.48 dB at ss_hot, against 13.65 and 10.98 dB with the match
       inductor at Q = 15, because the extracted input is 3.6 - j38 ohm a
       side.
     - high
     - The cell's ``gain`` row is now ``gain_q15_db``, behind a tank and an
       input match of Q = 15 inductors computed from the cell's own
       two-port. The main grew to 14 emitters at 0.5 mA an emitter, chosen
       from a sweep of size and current with the Doherty's small-signal gain
       and PAE budgets at ss_hot (``doc/studies/cascode.rst``).
     - Row ``gain``; ``tests/test_tuning.py::test_q15_against_hand_value``;
       ``doc/runs/lossy_gain_check.sp``.
   * - 2
     - Common-mode K depended on inductance that the extraction cannot see:
       5 pH in series with each bypass took it from 1.35 to 0.76 at tt and
       2 mA, and a stiff ``VCB`` feed took it to 0.92.
     - high
     - The loops were estimated from the drawn geometry with partial self
       and mutual inductances along the return path. The collector path
       (26 pH a side) turned out larger than the bypass (2.1 pH), and Metal4
       risers cut it to 6.8 pH. The loop bench inserts the estimates into the
       extraction at 0.5 and 2 times. ``VCB`` is fed by the drawn regulator
       through 100 ohm. No robust cure was found for the collector loop: every
       lumped cure that holds K costs about 1 dB of gain.
     - Rows ``k_min_loops``, ``k_cm_min_loops``, ``k_wide_loops``,
       ``gain_q15_loops``, ``k_min_hot_loops``, ``k_cm_min_hot_loops`` and
       ``k_wide_hot_loops``; still open where those are on
       ``signoff/pending``.
   * - 3
     - Psat depended on where the sweep stopped, and the 10-emitter cell was
       current-limited into 50 ohm (load-line optimum near 65 ohm).
     - high
     - Psat is the largest output up to 4 dB of gain compression, and the
       main was sized to deliver its current into 50 ohm a side (14
       emitters).
     - ``tests/test_power.py::test_psat_ignores_levels_past_the_compression``;
       row ``psat``.
   * - 4
     - The auxiliary had no class-C state; its rows held the main at 2 mA.
     - high
     - ``cascode_aux`` carries its own offset class-C bias network. Its K is
       held at its quiescent point with that network, and at 1 and 2 mA an
       emitter with its bases held by an ideal bench reference, because the
       class-C network cannot reach those currents at DC.
     - Rows ``k_min_aux``, ``k_cm_min_aux``, ``k_wide_aux``, ``k_min_hot``,
       ``k_cm_min_hot``, ``k_wide_hot``.
   * - 5
     - Differential K fell to 0.815 at 158 GHz at ff_cold and 2 mA, outside
       the 1 to 80 GHz sweep.
     - medium
     - The sp benches sweep on to 200 GHz (the model card states no upper
       frequency), and a point fails where a mode is not unconditionally
       stable while it can give power gain. What the missing inductance
       leaves unknown there is listed in the study.
     - Rows ``k_wide``, ``k_wide_aux``, ``k_wide_hot``.
   * - 6
     - The RF paths use ``cap_cmim``, and the extraction held 42 floating
       nets.
     - low
     - The floating nets are the rppd PCells' body nodes; tying them to
       ``VSS`` moved K by 0.02 at most. ``cap_rfcmim`` models the plate and
       feed inductance but needs a PWell block and ring for LVS; the cells
       keep ``cap_cmim`` and the loop bench stands in.
     - ``doc/studies/cascode.rst``, MIMs of the RF paths and Floating nets.
   * - 7
     - The 10 % spread row had no derivation, and the current that the
       ballast exists for was not measured.
     - medium
     - The spread row stays as written, unmet. The largest DC and peak
       collector current of one emitter at the Psat level are held over 30
       samples at ff_cold against ICMAX (3.5 mA) and the model's fitted 3 mA.
     - Rows ``ic_spread``, ``collector_dc``, ``collector_peak``.
   * - 8
     - The crossings come late but decide the bias.
     - medium
     - The bias was designed at the crossings, and the sp and power benches
       were run on the extracted cells with the drawn bias at five crossings
       (``doc/runs/crossings.toml``).
     - Crossings table in ``doc/studies/cascode.rst``.

Review of the passives' own extraction
--------------------------------------

The plan's own extraction of a cell with inductors cut the inductors out
whole. signoff refused that netlist for the ``spiral`` cell, because the
winding's capacitance sat inside the included model, where signoff does not
count it. The change keeps each single-turn winding in the cut view, opened
opposite its terminals, switches the model's own capacitance off with
``cstack=0``, and sizes the section cells' MIMs against what that extraction
puts at their ends. A reader who had no part in it was given the
specification, the plan and the change at commit 0ccad13, reran the section
benches with each effect below added, and reported E1 to E12. Their figures
are the review's own runs, which the project does not keep, unless a run of
the project is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - ``qw_t2`` met the phase row at ff_cold with 0.0004 degrees to spare.
       The MIM's 10 % corner alone uses 4.4 to 5.0 degrees each way.
     - high
     - Recentred after E2. The margin is now 0.06 to 0.08 degrees, stated
       in the manual; the corner spread is a property of the MIM, so no
       sizing holds a wider margin.
     - Rows ``qw_t2_phase`` and ``qw_t1_phase``; ``doc/primitives.rst``,
       Quarter-wave sections.
   * - E2
     - The cut view's 2 um opening added 0.8 to 0.9 fF across each coil that
       the real winding does not have, and the sizing lowered L to match.
     - medium
     - The opening is 20 um, its faces couple about 0.15 fF, and the
       composer adds back the metal it takes out less the fringe of its two
       faces. The sizing no longer counts the opening.
     - ``tests/test_extracted.py::test_spiral_gets_its_inductor_back``
   * - E3
     - Magic's coefficients give 16 % less winding capacitance than the
       model's Sakurai-Tamaru figure; with the model's figure the phase
       error is 6.9 and 6.4 degrees at ss_hot.
     - medium
     - Open. The sizing follows the sign-off extraction and the manual
       gives both figures; the schematic, which uses the model, is recorded
       at three corners.
     - Schematic figures in ``doc/primitives.rst``.
   * - E4
     - Magic's rules carry high and low capacitance variants, about 7 % on
       the winding and leads, which signoff does not extract. Paired with
       the MIM corners they give 5.41 degrees (``qw_t1``) and 5.50 and 5.64
       degrees (``qw_t2``).
     - medium
     - Open. The variants can now be read (``tech.magic_coefficients``),
       and the manual states that signoff extracts only the nominal one.
     - ``tests/test_section.py::test_coefficients_from_the_kit``; no row.
   * - E5
     - The leads' inductance, about 4 pH each, is not in the extraction and
       adds 1.0 to 1.4 degrees of delay.
     - high
     - Rows with ideal bench inductors of half and twice the estimate at
       the pins; both are unmet and listed.
     - Rows ``qw_t1_phase_leads``, ``qw_t2_phase_leads``.
   * - E6
     - The P and N coils couple, M = -2.7 and -1.5 pH from a filament
       integral, which adds 0.6 and 0.4 degrees at tt.
     - low
     - Open, not in the sizing or the model.
     - Named in the closing note of issue 5.
   * - E7
     - The pi model puts half the winding's capacitance at each end, while
       the winding is 0.67 rad long at 28 GHz; a uniform ladder moves the
       phase by up to 3.6 degrees (reasoned, with a bound).
     - medium
     - Open. No field solver exists here to settle where the real coil lies
       between the two.
     - Named in ``doc/datasheets/inductor2.rst``.
   * - E8
     - The schematic and the extraction disagree; at ff_cold the schematic
       of ``qw_t2`` reads 5.19 degrees.
     - medium
     - Recorded at three corners. The Doherty stage at schematic level will
       see these sections.
     - Schematic figures in ``doc/primitives.rst``.
   * - E9
     - Magic's extraction of the whole layout counts little of the winding,
       so signoff's half-of-Magic check would not catch a lost winding.
     - medium
     - A test holds the built extraction's capacitance at each end and
       across each coil to the sizing's figures.
     - ``tests/test_section.py::test_extraction_holds_what_the_sizing_took_off``
   * - E10
     - The cut raised on any two-turn coil, and the composer wrote
       ``cstack=0`` on every instance.
     - medium
     - A two-turn coil is taken out whole and keeps ``cstack=1``.
     - ``tests/test_spiral.py::test_cut_takes_a_two_turn_coil_out_whole``,
       ``tests/test_extracted.py::test_a_two_turn_coil_keeps_its_model_capacitance``
   * - E11
     - In the PA the sections' ends meet the cascode, whose output
       capacitance must also come off T1's shunt.
     - medium
     - ``doherty.quarter_wave`` takes the capacitance at each end; T1 in
       ``doherty_pa`` takes 35 fF of the main's and 27 fF of the auxiliary's.
     - ``tests/test_doherty_pa.py::test_sections_follow_the_sizing_module``
   * - E12
     - The coefficient reader took the first matching line, nominal only by
       file order, and ``cstack`` took any value.
     - low
     - The reader selects Magic's variant by name, and the model stops on a
       ``cstack`` other than 0 or 1.
     - ``tests/test_section.py::test_coefficients_of_the_chosen_variant``,
       ``tests/test_inductor_model.py::test_lib_stops_outside_the_pcells_range``
