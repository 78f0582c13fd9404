Benches
=======

The benches are plain ngspice decks in ``benches/``, run by signoff at every
corner and mismatch sample. Their post-processing is
``python -m kusrfcells.rf.measure BENCH``, which reads what the deck wrote in
``$SIGNOFF_DIR`` and prints ``name = value`` lines. None of the decks below
exists yet. Each of their rows stands in ``signoff/pending`` until it does, and
the rules given here are the ones each deck is built to.

Every ngspice run uses one thread and a fixed seed, and every loop in a bench
is bounded by a count of periods, points or iterations, never by time.

Power bench
-----------

One transient drives the block from a 100 ohm differential source whose
available power rises in a staircase of at most 6 levels. A level is settled
when the fundamental output and every supply's DC current move less than
0.02 dB and 0.5 % between windows 40 periods apart, with the HBT thermal nodes
preset from each device's measured dissipation until the temperatures agree
within 0.5 K. A level that does not settle within its count fails the run.

Every FFT window holds an even number of periods, so that a line at f0/2 falls
on a bin. The bench prints ``spur_dbc``, the largest output line away from the
harmonics of f0, as the worst over every drive level. The ``spur`` row of the
``doherty_pa`` configuration holds it at -40 dBc or lower at every corner and
sample, because a PA that divides or oscillates under drive keeps a steady
fundamental and steady supply currents, and would pass the power and PAE rows
and every small-signal K row (design review S1).

Noise bench
-----------

``.noise`` runs on the driver with a 100 ohm differential source through an
ideal bench balun. The noise figure is referred to a source at 290 K at every
corner. The source resistors are therefore held at 290 K with ``dtemp`` (the
corner temperature minus 290 K, negated), while the circuit runs at the
corner's temperature. In ngspice 45 a resistor's ``temp`` instance parameter is
read relative to tnom, not as an absolute temperature, and must not be used
for this.

The bench's code is cross-checked by the ``nf_reference`` row of the ``driver``
configuration, which runs a matched attenuator of loss L at the corner's
temperature T through the same code and holds its noise figure to
1 + (L - 1) T / 290 within 0.05 dB. An attenuator at 290 K, whose noise figure
equals its loss, cannot tell a 290 K reference from the corner's own
temperature, so it does not serve as the cross-check (design review S2). The
run ``doc/runs/nf_source_temperature.sp`` shows the size of the error: a 6 dB
attenuator at 85 C reads 6.02 dB against a 290 K source figure of 6.73 dB.
