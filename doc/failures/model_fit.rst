Model against the transistors
=============================

The first fit of the model used VBE = n VT ln(IC/IS(T)) + IE RE, fitted for each role
around its own five currents. Over the device sweep at tt it left 54, 26 and 22 uV for QY,
QZ and BJT2, and the fitted emitter resistance of QZ and BJT2 went negative to absorb a
VBE-dependent term. The card's reverse Early voltage VER is 5.3 V, so the base charge
q1 = 1 + qje/VER is about 1.15 at QY's VBE and 1.11 at BJT2's, a 1 mV difference between the
roles. One parameter set for all three roles, with q1, still left 96 uV.

The equation now carries q1 with the card's PE and ME, and each role (QY, QZ and BJT2) is
fitted around its own five currents. The fit then leaves 22 uV for QY and below 1 uV for QZ
and BJT2 at every corner, and the model meets the whole circuit within 0.033 to 0.051 mV.

The mismatch runs of the error budget first held 40 copies of the PTAT loop, amp_sum and
gm_ref in one deck. Its operating point took 3 min 35 s, against 1.3 s for a deck of one
copy. Each copy is now a run of its own with its own seed, and the 40 runs take about 75 s.

The spot noise of model_circuit.sp first ran after the drift sweeps. Its operating point, at
the sweeps' abstol of 1e-14, ended with "Too many iterations without convergence". The noise
now runs first, at the default tolerances.

All runs were `signoff sim signoff/amber_ref.toml model` at tt, with hbt_array extracted and
every other block on its schematic.
