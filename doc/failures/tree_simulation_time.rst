Simulation time of the trim tree
================================

The trim tree adds 254 switches and 28 inverter devices, all sg13_hv PSP instances, to the 108
MOS devices of the rest of the circuit. With ngspice's Sparse solver the drift bench at tt
(schematic, 17,890 iterations) took 64.2 s against 13.3 s before (17,250 iterations), so the
iterations cost 4.7 times as much, for the same count. The wake, supply and startup benches
grew by 2.8 to 4.9 times. At that rate the sign-off would have run about 50 minutes on 8
cores.

Two causes were separated by rerunning the same deck. The tree's devices alone, in a deck of
their own, cost about 5 us an iteration each. The rest was Sparse's ordering: each code line
reaches up to 64 gates, and the extracted res_array adds its wiring and the 128 tap ports. KLU
ran the same drift deck in 36.8 s with the same figures to every printed digit, and one
operating point of the whole circuit with res_array extracted took 3.1 s under KLU against
23.5 s under Sparse, for the same VREF within 3 nV. KLU is therefore the solver of every run
(``[spice] options``), except where ngspice needs Sparse. ngspice runs no noise analysis
under KLU, so the noise bench and the model's decks select Sparse.

Under KLU the operating point of the whole circuit from nothing failed in some runs with
singular-matrix warnings at tree and string nodes, where Sparse converged (stability bench
at tt, trim_range with its operating points ahead of its sweeps). The stability, PSRR and
noise benches therefore start from the drift bench's nodesets, and the two code benches run
their temperature sweeps first. Even so, KLU found no operating point at 25 C in 4 to 6 of
the trim search's 32 parts in each whole run, and in two of them none from EN low either.
The trim search therefore runs a failed deck again with Sparse for its sweeps and KLU for its
wakes, and then all under Sparse, which took up to 14 minutes for one part. In the first
clean-clone run the wake bench at fast stopped on "timestep too small" at the code pin TRIM0,
a node of 10 kOhm and a few femtofarads of gate, and the stability bench at slow_hot found
no operating point at code 0. The testbenches now give each code pin 100 fF of wire, and
the wake bench passed at fast in the next clean-clone run. The stability bench at slow_hot and
code 0 failed again there and converged outside CI with a gmin of 1e-10 S, which moved VREF
by about 60 uV and the margins by less than 0.01 degree. In the clean-clone run with that
gmin, the stability bench found no operating point at the crossing and at tt with code 127
instead, where it had converged before. The stability bench therefore runs under Sparse,
which took 248 s a run against about 50 s under KLU and converged at slow_hot and code 0.
It has since returned to KLU, with a node shunt of 100 TOhm in every run (*Operating points
under KLU, and the time of the sign-off*).

The slowness of Sparse on the extracted array comes from its capacitors. The extraction and
the moved film capacitance join the 615 nodes of res_array by 5830 coupling pairs, and
Sparse's factors fill in. With the capacitors of res_array left out, one operating point of
the whole circuit took 4.5 s under Sparse against 23.5 s with them, and with every coupling
below 1 fF put to ground at both ends it took 4.4 s. That reduction lowered the amp_sum
margin by 4.5 degrees at tt, to 46 degrees, because a coupling counted to ground at both ends
loads the string twice, and it was not kept.

Stepping the code was slow as well. A dc sweep of a control voltage that sets the code bits
needed gmin stepping at every point, about 2700 iterations a code, because each step moves
switch gates by VDD and the PSP model has no voltage limiting. A transient staircase of 2 us a
code was cheaper than a sweep but did not settle, with VREF still moving by up to 146 uV at
the end of a step. Separate operating points, each with alterparam and reset, settle exactly,
so trim_step runs them on both sides of every code carry and the tests of
cells/trim_tree.sp follow the switches of all 128 codes to their taps.

The drift rows over mismatch had run 40 samples at tt and at the crossing on the drift bench.
They now take the untrimmed run of the trim search, which is the drift bench with its check
wakes at the middle code, over the search's 16 samples a corner, so no sample is simulated
twice. ``make trim`` runs 40 samples at every corner outside CI and records them in
doc/trim.rst.
