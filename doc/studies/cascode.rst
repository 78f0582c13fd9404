Cascode design study
====================

The cascode cells ``cascode_main`` and ``cascode_aux`` are the common-emitter
quads of ``hbt_array`` under a row of common-base devices. This study records
the figures that size and bias them. Every figure names the run that made it.
The study is not finished: the sizing, the bias networks, the stabilisation,
the halved main and the PAE budget are still open, and ``signoff/pending``
lists the rows they hold.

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
of one draw. The row's limit of 10 % cannot be held at this ballast: it needs
sigma_I / I of about 3 %, which the formula gives only with about 270 ohm of
ballast, and that costs most of the stage's gain. The row stays unmet in
``signoff/pending`` until the sizing below settles the ballast.
