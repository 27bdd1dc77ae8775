Slow-corner temperature sweep
=============================

The drift sweep at the slow corner stopped at the default iteration limits on its first cold
points. The configuration sets itl1 and itl2 to 1000 for every run, which carries the sweep
through at every corner.

At 27 C the operating point from all-zero nodes could still fail in gmin stepping, and the
transient fallback then landed 6 mV off the true working point (VREF 0.4055 V against
0.3997 V from the converged sweep). A first guess of the working point (.nodeset) carried the
first cut through, but it misled the solver in the planted R3/R4 fault, where the working
point lies elsewhere. After the later changes to gm_ref, the start-up sink and the power-down
switches, the operating point converges from all-zero nodes at every corner with no fallback,
in the faulty circuit too, so the guesses were removed.

All figures are from the schematic, in psrr and drift runs at tt outside CI.

The limits of 1000 were later returned to ngspice's defaults, because every failed attempt at
an operating point then ran to 1000 iterations (*Operating-point iteration limits*). The drift
sweeps, which now start at 25 C from the core's working point, converge at every corner and in
every mismatch sample at the defaults, in a whole sign-off run on the extracted core outside CI.
