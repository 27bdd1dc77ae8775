Drift sweep under mismatch
==========================

The first cut swept temperature with .dc at reltol=1e-4. Under mismatch some samples gave
points that alternated between two unconverged solutions 1 to 2.5 mV apart, because a node
of 1e10 Ohm or more can sit millivolts off while its current error stays below abstol
(1 pA). Tighter tolerances (reltol=1e-6, vntol=1e-8, abstol=1e-14) give smooth sweeps, but
the operating point at the first point then failed in some samples, and the solver could not
step away from a -40 C start through QY's thermal node (samples 7, 18 and 19 of 24, with two
QY instances). A sweep from 125 C failed its first point at tt and 3.0 V once the thermal
nodes were restored.

The bench now makes two sweeps from 25 C, one up to 125 C and one down to -40 C. A reltol of
1e-6 still failed the operating point at 25 C in sample 12 of the sign-off's 40, and 1e-5 failed
there too, while reltol=1e-4 with abstol=1e-14 converged in every sample and gave the same drift
as 1e-6 within 0.01 ppm/C in the 39 others, so the sweeps run at reltol=1e-4, vntol=1e-6 and
abstol=1e-14. Each sweep starts from an operating point of its own, and measure.py fails the
run when the two disagree at 25 C by more than 0.05 mV. Three wakes from EN low at -40, 27 and
125 C, with Gear integration, give settled values that the sweep must meet within 0.05 mV
(drift_sweep rows), and the largest second difference of the sweep must stay below 0.1 mV
(drift_smooth rows). In 40 samples at tt the sweep meets the wakes within 0.00012 mV, and the
second difference stays below 0.017 mV.

No recorded alternating sweep is kept as a test input. tests/test_measure.py holds a synthetic
alternating sweep, which the roughness figure must report as 2 mV.

The runs are `signoff sim --samples 40` at tt outside CI, on the schematic and then with
hbt_array extracted, and the sign-off run of 2026-12-25.
