Floating thermal nodes
======================

The first cut set selft=0 on QZ, BJT2 and the dummies to spare the solver their thermal nodes.
With the drawn array's 26 dummies in the netlist, the operating point of the stability bench at
the fast corner (125 C) failed in gmin and source stepping and then in the transient fallback,
with singular-matrix warnings on the dummies' inner nodes. The drift bench under mismatch with
tight tolerances failed its operating point in 6 of 40 samples at tt (samples 1, 2, 4, 15, 30
and 34), and in the -40 C wake of sample 17.

With selft=0 the model's thermal resistance is zero and its thermal node is left without a
path, so the matrix is singular wherever the junctions give no conductance either. Every
npn13G2 now keeps the kit's self-heating, which is also what the extracted netlist carries,
because extraction does not keep instance parameters. Samples 1, 2 and 4 then ran, and the
stability bench at 125 C gives 66.0 deg for the PTAT loop. The wake and start-up benches run
at slow and fast with every thermal node present. An older note on HBT thermal nodes records
the stalls that selft=0 was meant to avoid; those benches now use Gear integration instead.

All runs are on the schematic, outside CI, with `signoff sim` at tt, slow and fast.
