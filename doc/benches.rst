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

The common-emitter bases of ``cascode_main`` are fed from a bench reference: a
0.3 mA ideal current (``iref_ce``, unless a row sets it) into one
diode-connected npn13G2 (Nx = 1) with the cell's own rppd ballast, so the
quiescent current of about 0.3 mA an emitter follows the corner (5.6 to 5.9 mA
for the whole cell over the three corners in
``signoff sim signoff/cascode.toml sp``). The common-base bases sit at 1.7 V
from a source behind 100 ohm, about the output resistance of the bias stack of
the cascode study, so that the cell's own bypass grounds them at RF. With an
ideal source at the pin the bypass changed no figure, and a few pH in its
branch could have gone unseen (design review C3). The reference stands in for
the HBT reference mirrors that the cascode design study adds to the cell.

S-parameter bench
-----------------

``benches/cascode_sp.sp`` has four 50 ohm ports at the cell's pins (port 1
``IN_P``, 2 ``OUT_P``, 3 ``IN_N``, 4 ``OUT_N``) behind 1 F blocks and 1 uH
feeds, and sweeps 1 to 80 GHz in 1 GHz steps and 26 to 30 GHz in 50 MHz steps.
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
   * - ``k_cm_min``
     - least Rollett K of the common-mode two-port, 1 to 80 GHz
   * - ``gain_tuned_db``
     - transducer gain at 28 GHz with an ideal output tank and an ideal lossless input match (``sp_tuned`` only)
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

Power bench
-----------

The plan file (``benches/plans/cascode_main.json``) holds the cell, the bench
circuit, the supplies and the drive plan. The bench first runs the sp deck at
the corner and takes from it the tuning and the reference's base voltage. The
transient circuit (``benches/cascode_power.cir``) then drives the cell from a
100 ohm differential source through the tuned input match and a 0.3 pF series
block (taken out of the match's inductor), holds the bases at the reference
voltage through 2 nH feeds, and loads each collector with its tank inductor
from VCC and 50 ohm.

The bases are held stiff in the transient because a current-fed reference let
them sag by 36 mV under drive and settle over 40 periods, in a run of the
schematic at tt and -4 dBm. Blocks and feeds are
kept small for the same reason, and the output blocks never recharge because
the tank holds every collector at VCC.

Each drive level is one or more transients of at most 96 periods (36 before
the first window, then two windows of 20 whose starts are 40 apart) with a
step of a fortieth of a period. A level is settled when, between windows of 20
periods whose starts are 40 periods apart, the fundamental moves less than
0.02 dB and each supply's DC power moves less than 0.5 % of the total DC
power, and when every HBT's thermal node is within 0.5 K of the steady
temperature estimated from the two windows. A share of the total DC power is
used, not each supply's own current, because the common-base bias current
passes through zero as avalanche reverses it. A level that does not settle in
three passes fails the run.

The npn13G2 thermal time constant (rth x cth from the kit's model card,
4.9 ns or 136 periods at Nx = 1) is far longer than a pass, so each pass
presets the thermal nodes with ``.ic``. The first level starts from the
operating point, which already holds the quiescent temperatures. A new level's
first pass is cut to two windows and only finds the thermal targets. The
collector current rises with temperature at a fixed base voltage, so the
targets are a fixed point with a positive slope, and the third pass takes a
secant step on each device's last two passes.

The drive plan starts at -25, -10, -4 and 0 dBm of available power and adds
3 dB steps, up to 6 levels, until the gain has compressed by at least 4 dB
from the first level. Psat is the largest fundamental output of the sweep, and
``pae_bo6_pct`` is interpolated at Psat - 6 dB.

Every FFT window holds an even number of periods, so that a line at f0/2 falls
on a bin. The bench prints ``spur_dbc``, the largest output line away from the
harmonics of f0, in the differential and in the common-mode output voltage,
against the differential fundamental, as the worst over every drive level. The ``spur`` row of the
``doherty_pa`` configuration will hold it at -40 dBc or lower at every corner
and sample, because a PA that divides or oscillates under drive keeps a steady
fundamental and steady supply currents, and would pass the power and PAE rows
and every small-signal K row (design review S1).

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
     - largest fundamental output into 100 ohm differential
   * - ``pae_peak_pct``, ``pae_bo6_pct``
     - largest PAE, and PAE at Psat - 6 dB
   * - ``gain_ss_db``
     - transducer gain at the first level
   * - ``vce_peak_v``
     - largest peak V_CE of any HBT; each HBT's peak V_CE, peak and DC emitter current are printed in a table beside BVceo (1.6 V) and BVcbo (4.8 V)
   * - ``emitter_peak_ma``, ``emitter_dc_ma``
     - largest peak and DC current of one emitter
   * - ``spur_dbc``, ``pdc_check_pct``
     - see above
   * - ``bench_cpu_s``, ``bench_runs``
     - ngspice CPU time and number of transients of the run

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
