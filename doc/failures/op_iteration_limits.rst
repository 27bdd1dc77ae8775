Operating-point iteration limits
================================

The configuration had raised ngspice's iteration limits itl1 and itl2 to 1000 for every run,
to carry an early slow-corner temperature sweep (*Slow-corner temperature sweep*). In the
present circuit the direct Newton solution of the whole circuit's operating point fails in
nearly every run, from the drift bench's starting point as well as from zero, and ngspice then
steps gmin. At 1000, each failed attempt and each failed gmin step ran up to 1000 iterations.
The operating point of the drift bench's circuit at tt and 27 C took 4148 iterations (11.8 s)
and reached the same VREF that limits of 100 reach in 548 iterations (1.0 s). The
first point of each of the bench's two sweeps, at 25 C, took about 9200 iterations, and every
AC analysis of the stability bench starts with an operating point too.

The limits are now ngspice's defaults (100 for itl1 and 50 for itl2). The operating points
of all 91 drift decks of a sign-off (80 mismatch samples and the nominal runs), each at its
deck's own temperature, took 558,182 iterations at 1000, 73,275 at 100 and 71,375 at the
defaults, with VREF equal to every printed digit in each deck. A whole run of
signoff/amber_ref.toml outside CI then used 5381 CPU-seconds against 9359 before, although in
the earlier run one planted fault had stopped at its build and run nothing. The mean drift run
fell from 63 to 34 s, the stability run from 128 to 20 s and the model bench from 134 to 37 s.
Every figure of that run equals the earlier one to five digits, except the drift sweeps'
differences from their check wakes, which moved by less than 1e-6 mV.

A step limit of 200 ns on the drift bench's three check wakes, which spend half their points
holding a settled VREF at 20 ns, was tried as well. It stopped mismatch samples 16 at tt and
29 at hbt_bcs_res_wcs with "timestep too small" in a QZ instance (xdut.xhbt.x26) in the 27 C
wake, 0.19 us after the EN edge. A limit of 100 ns stopped the same sample, and 50 ns and the
20 ns default passed it, so the check wakes keep the default.

In the first of these runs, the build of the planted fault rptat_short stopped at signoff's
"another run is using build/signoff/res_array.extract.res_array", while the build of the
other planted fault ran the same extraction in its own copy of the project. Two later runs
of both faults passed, and the cause was not found. make layout now extracts into
build/extract, which it removes first.

The runs are ``signoff run signoff/amber_ref.toml`` on 8 cores outside CI before and after
the change, ``signoff sim signoff/amber_ref.toml drift --samples 40 --corner
tt,hbt_bcs_res_wcs`` for the step limits, and the operating points of all 91 drift decks of a
sign-off rerun alone at each set of limits.
