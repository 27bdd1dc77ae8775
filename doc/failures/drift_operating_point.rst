Drift operating point under mismatch
====================================

With res_array extracted, the drift bench found no operating point at 25 C in mismatch
samples 10 and 25 at tt (CI's clean-clone run of 2026-12-25 with both arrays extracted). In
each, ngspice reported that the temperature limiting function of the npn13G2 received NaN,
gmin and source stepping failed, and the transient fallback stopped with "timestep too small"
in QY (xdut.xhbt.x0). The first Newton step from the zero state drives QY's self-heating model
out of range, and no later homotopy recovers from it. The bench then wrote no sweep, so both
samples gave no figure.

The KLU solver, which ran a drift bench three times as fast on the extracted arrays, was
tried on the same 80 samples. Without a starting point it failed in 7 samples (tt 1, 12, 38
and 40, and hbt_bcs_res_wcs 26, 27 and 32). With the starting point below it still failed in
2 (hbt_bcs_res_wcs 3 and 7). A gmin of 1e-10 let every sample converge with KLU but raised
VREF by 62 uV through the junction shunts, so it was not used. KLU in the other benches
failed the operating point of the psrr bench at hbt_bcs_res_wcs and of one model mismatch
copy (seed 13) there, so every bench keeps the Sparse solver.

The drift bench now starts the 25 C operating point from the working point of the core, with
a .nodeset on twelve nets (E1, BZ, NB, PG, SN, B2, C2, X, VBG, VREF, RT and the gm_ref gate),
and keeps the Sparse solver. Every one of the 80 samples at tt and at hbt_bcs_res_wcs then
gives a figure, and every sample that converged without the starting point gives the same
drift to five digits. The check wakes from EN low at -40, 27 and 125 C agree with the sweep
within 0.00013 mV in every sample, so the sweep sits on the state that the circuit reaches
when it wakes.

The runs are ``signoff sim signoff/amber_ref.toml drift --samples 40 --corner
tt,hbt_bcs_res_wcs``, outside CI, on the extracted core.
