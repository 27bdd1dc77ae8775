# amber-ref

amber-ref is a power-gated, curvature-corrected voltage reference of about 0.40 V on IHP
SG13G2, for automotive sensor-interface and ADC chips. It forms VREF = VBE1 + a2·VBE2 with
a2 = -0.6 set by a ratio of rppd unit counts. BJT1 (QY) runs at a PTAT current and BJT2 at a
constant current derived from VREF itself, so the logarithmic curvature of the two base-emitter
voltages cancels and the reference needs no trim. It runs from 3.0 to 3.6 V over -40 to 125 C
and wakes within 13.1 us of EN rising (wake bench, slow_hot corner, extracted core, sign-off
run of 2026-12-25).

Every block is a hand-written SPICE subcircuit on the kit's sg13_hv MOS, npn13G2, rppd and
cap_cmim devices. The two arrays of the core, hbt_array and res_array, are drawn by
layout/draw_core.py from the kit's own cells, and each passes the kit's DRC and matches its
schematic. The sign-off simulates both arrays as extracted from their layout (the extracted
core) and every other block on its schematic with estimated wire loads.

## 1 Block diagram

The blocks and the nets between them are shown below. Each block is one file under cells/,
and cells/amber_ref.sp holds only their instances and estimated wire loads.

```
EN ──> en_buf ──> ENH, ENB ──> power-down switches of every block
                    startup ──> kick on PG while the mirror carries no current,
                                charge into E1 through 0.1 pF as the kick starts
ptat_core   24:1 PMOS mirror and loop amplifier on PG
            QY (3 x npn13G2) at E1 = VBE1;  QZ (8 x npn13G2) + RPTAT at BZ
amp_sum     + E1, - X;   R3 (B2 to X), R4 (X to VBG)      VBG = 2.5 VBE1 - 1.5 VBE2
res_array   R1 (VBG to VREF), R2 (VREF to VSS)            VREF = VBG / 2.5
gm_ref      forces VREF across R5, IT = 1.46 uA, I2 = IT/10 into C2
amp_vbe2    + C2 (BJT2 collectors), - = out = B2 (BJT2 bases), so IC2 = I2 and B2 = VBE2
hbt_array   QY, QZ, BJT2 (8 x npn13G2) and 26 dummies, drawn
res_array   RPTAT and R1 to R5 from 107 rppd units and 4 dummies, drawn
star point  QY's and BJT2's emitters and the feet of RPTAT, R2 and R5 return on ports
            of their own (VSSQY, VSSQ2, VSSPT, VSSR2, VSSR5), joined to VSS in the top level
```

## 2 Pins

The macro has the four pins listed below.

| Pin  | Direction | Description |
|------|-----------|-------------|
| VDD  | supply    | 3.0 to 3.6 V |
| VSS  | ground    | substrate and common ground |
| EN   | input     | VDD-level enable, asserted high; low powers the macro down and pulls VREF to VSS |
| VREF | output    | reference, divider tap of 120 kOhm source resistance, for MOS gate loads |

## 3 Results

The figures below come from the second sign-off run of 2026-12-25 in CI's clean clone
(`signoff run` on each configuration), with the bench named in each row. In
signoff/amber_ref.toml both arrays are extracted from their drawn layout, which this README
calls the extracted core, and every other block is on its schematic. Each figure is the worst
over the corners and conditions that the row is judged at: tt (3.3 V, 27 C), slow (ss with wcs
passives and HBTs, 3.0 V, -40 C), fast (ff with bcs, 3.6 V, 125 C), the crossing
hbt_bcs_res_wcs (tt MOS with bcs HBTs and wcs passives, 3.3 V, 27 C) and slow_hot (as slow, at
125 C).

| Row | Limit | Figure | Where | Source and bench |
|-----|-------|--------|-------|------------------|
| Drift, box method | at most 50 ppm/C | 32.3 ppm/C | crossing, 3.6 V | extracted core, drift |
| Drift at tt (stretch) | at most 20 ppm/C | 4.8 ppm/C | tt, 3.3 V | extracted core, drift |
| Drift over mismatch, every sample (own, stretch) | at most 50 ppm/C | 60.7 ppm/C, not met | crossing, sample 4 of 40 (tt: 43.5) | extracted core, drift |
| Drift sigma over mismatch (own, stretch) | at most 8 ppm/C | 15.3 ppm/C, not met | crossing, 40 samples (tt: 9.2) | extracted core, drift |
| Drift sweep against settled wakes (own) | at most 0.05 mV | 0.00012 mV | 80 samples and every corner | extracted core, drift |
| Drift sweep, second difference (own) | at most 0.1 mV | 0.018 mV | 80 samples and every corner | extracted core, drift |
| 1-sigma spread at 27 C | at most 2% | 0.56% (40 samples) | tt | extracted core, vref27 |
| Wake, last exit from the 1% band | at most 20 us | 13.1 us | slow_hot | extracted core, wake |
| Wake after 1 us EN low (own) | at most 20 us | 11.3 us | slow_hot | extracted core, wake |
| Wake after 10 us EN low (own) | at most 20 us | 13.0 us | slow_hot | extracted core, wake |
| Lowest E1 after an EN edge (own) | at least -100 mV | -22.2 mV | fast | extracted core, wake |
| Recovery after a 10 us supply ramp (own) | at most 20 us | 11.6 us | slow_hot | extracted core, supply |
| Recovery after a dip to 1.0 V (own) | at most 20 us | 0.86 us | slow | extracted core, supply |
| Supply current | at most 70 uA | 67.2 uA | tt | extracted core, iq |
| Disabled current at 125 C (stretch) | at most 100 nA | 4.9 nA | fast | extracted core, iq |
| Noise at 1 kHz | at most 250 nV/rtHz | 185 nV/rtHz | slow, 125 C | extracted core, noise |
| PSRR at 100 Hz | at least 50 dB | 80.4 dB | fast | extracted core, psrr |
| VREF after EN rises, tt | 0.25 to 0.60 V | 0.4002 V | tt | extracted core, wake |
| VREF after EN rises | 0.25 to 0.60 V | 0.3968 to 0.4031 V | every corner | extracted core, wake |
| VREF after a 1 ms supply ramp | 0.25 to 0.60 V | 0.3968 to 0.4031 V | every corner | extracted core, startup |
| Phase margin, PTAT loop | at least 45 deg | 64.6 deg | fast | extracted core, stability |
| Phase margin, amp_vbe2 loop | at least 45 deg | 78.9 deg | slow | extracted core, stability |
| Phase margin, amp_sum loop | at least 45 deg | 51.5 deg | fast | extracted core, stability |
| Phase margin, gm_ref loop | at least 45 deg | 74.1 deg | slow | extracted core, stability |
| Model against transistors | at most 0.5 mV | 0.039 mV | fast | model against the extracted core, model |
| BJT2 leakage share at 125 C (own) | at most 0.5% | 0.47% | every corner | device bench, dev_leak |

The datasheet, doc/datasheet.rst, gives every row with its corner, the model's figures beside
the transistors' (error budget, 2000-draw yield at every corner, noise by source), the wake
stages, the supply current across temperature, the layout and the later trim of a2.

The worst drift at tt, slow, fast and slow_hot is 4.9, 13.7, 14.6 and 13.7 ppm/C, and the wake
time 9.6, 11.5, 6.8 and 13.1 us. The crossing of bcs HBTs with wcs resistors gives 32.3 ppm/C
and a wake of 10.8 us. The slowest wake is at slow_hot, where the PTAT-derived currents are
weakest and the loop amplifier of the PTAT core charges its compensation slowest. The noise is
177 nV/rtHz at tt and 185 nV/rtHz at slow, both at 125 C. Every other crossing, run outside CI
before slow_hot became a sign-off corner, is recorded in doc/crossings.rst. BJT2 runs between
0.68 and 0.38 V, below the range for which the npn13G2 card is fitted, so every drift figure
rests on the card's temperature parameters extrapolated there (*Derivation of a2, the density
ratio and VREF*, section 6).

Over mismatch, every one of 40 samples at tt stays within 50 ppm/C, but 3 of 40 at the crossing
do not, and the drift sigma misses the aim of 8 ppm/C at both. The model's 2000 draws put
0.25% of parts above 50 ppm/C at tt and 15% at the crossing. Both rows are stretch rows, unmet
after three recorded trades of instance counts (same document, section 9), and the trim of a2
that follows is what brings them in.

The drawn arrays are listed below, with figures from their own configurations in the same run.
Each return that carries signal current leaves its array on a port of its own, and
layout/draw_core.py prints its resistance from the drawn geometry.

| Array | Devices | Size | DRC | LVS | Own row | Returns |
|-------|---------|------|-----|-----|---------|---------|
| hbt_array | 3 QY, 8 QZ, 8 BJT2, 26 dummies | 71.3 by 43.0 um, 3062 um2 | no error | match | delta-VBE over VT ln(density ratio) 1.018 to 1.043, limit 1.00 to 1.06 | VSSQY 0.27 Ohm, VSSQ2 8.5 Ohm |
| res_array | 107 units, 4 dummies | 90.6 by 117.6 um, 10650 um2 | no error | match | R4/R3 within -0.0036%, limit 0.1% | VSSPT 9.2, VSSR2 6.6, VSSR5 5.8 Ohm |

The top level joins the five returns to VSS at one star point, through resistors that carry
an estimated top-level wire and, for hbt_array, the drawn return (*Derivation of a2, the
density ratio and VREF*, section 10). The star point belongs where VSS enters the macro, and
no other current may share the wires from it to the two arrays.

The derivation of a2, the density ratio and VREF from the kit's devices, the review of the
plan, the crossing runs and a note on each design failure met so far are under doc/. The
datasheet's curves were drawn by doc/plot_curves.py (`make plots`) from the same sign-off run,
and the layout images by doc/plot_layout.py from the GDS that layout/draw_core.py writes.

![VREF against temperature, with the model](doc/img/vref_temperature.png)

## 4 Set-up and use

On a fresh machine of this project's kind, two commands do the whole set-up. The first runs
the whole circuit at tt, waking with its EN-low pulses and then across temperature, and prints
VREF, t_wake and drift. The second installs the Python packages of the tests and runs them.

```
make sim
python3 -m pip install -r requirements.txt && make test
```

`make model` runs the model bench at tt, which fits the model to its own device and block
sweeps, compares it with the whole circuit and prints its error budget and yield.
`make gds` draws build/gds/hbt_array.gds and build/gds/res_array.gds with the KLayout
Python module of $PYTHON_EXE and prints the resistance of each ground return from the drawn
geometry. `make layout` also extracts res_array with `signoff extract` and writes
build/netlists/res_array.spice through layout/film_caps.py, which moves each rppd film's
capacitance onto its unit's terminals. `make signoff` runs `make layout` and the sign-off of
the whole reference, which simulates both drawn arrays. `make crossings` runs each
block's shortest bench at the crossing corners outside CI and writes doc/crossings.rst. `make
plots` draws the datasheet's curves again from the last sign-off run (after `python3 -m pip
install -r doc/requirements.txt`, which adds matplotlib), and `make cells` writes
cells/res_array.sp again from cells/gen_res_array.py. doc/plot_layout.py draws
the layout images from the GDS.

The macro can be placed in an xschem schematic from cells/amber_ref.sym once the root of
this repository is on xschem's symbol search path, by
`append XSCHEM_LIBRARY_PATH :/path/to/amber-ref` in the user's xschemrc or by the same
command given with `--tcl`. The symbol netlists as one X line calling amber_ref with its pins in the order VDD, VSS, EN and
VREF, and it writes no subcircuit of its own. The deck must therefore include the macro, its
blocks and the kit's models, as in the lines below for the typical corner. ngspice finds the
model files through the kit's .spiceinit, which must be placed beside the deck with
PDK=ihp-sg13g2 set. tests/cases/amber_ref_top.sch is a one-instance example.

```
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/en_buf.sp
.include cells/startup.sp
.include cells/ptat_core.sp
.include cells/amp_sum.sp
.include cells/amp_vbe2.sp
.include cells/gm_ref.sp
.include cells/hbt_array.sp
.include cells/res_array.sp
.include cells/amber_ref.sp
```

## 5 Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, together with
ngspice, xschem (for the symbol's test), KLayout's Python module ($PYTHON_EXE) and the IHP
SG13G2 kit in $PDK_ROOT. There are
three configurations in signoff/:

| Configuration | Kind | What it judges |
|---------------|------|----------------|
| amber_ref.toml | models | every row of the specification and the project's own rows, with the locked limits, on the whole circuit with both arrays extracted, and the model bench; plants the R3/R4 exchange and RPTAT one unit short |
| hbt_array.toml | analog | DRC, LVS and extraction of the drawn hbt_array, and its delta-VBE row |
| res_array.toml | analog | DRC, LVS and extraction of the drawn res_array, and its R4/R3 row; plants a layout fault (port vias left out) |

Each runs its benches at tt, slow and fast. amber_ref.toml adds the crossing hbt_bcs_res_wcs
and slow_hot as corners of its own, draws 40 fixed-seed mismatch samples at tt for the spread
row and 40 at tt and at the crossing for the drift-mismatch rows, and runs the model bench,
with its own fixed-seed mismatch runs and its 2000-draw yield, at every corner. The last line
of each run is its verdict, and only SIGNOFF PASS is signed off. signoff/pending lists the two
drift-mismatch rows, which are stretch rows, unmet after three recorded attempts, and one row
whose reason starts with 'tool:': the tool's extraction gives the wiring of an npn13G2 no
resistance, so the drawn return resistances that layout/draw_core.py prints, and the drift
runs with them, stand in. The locked limits also hold five rows of the trim register (its
self-checking bench, its reset test and the kit's OpenROAD flow). The register is not built
yet, so those rows stand open in signoff/pending, beside the project's own rows for the trim
of a2, the register and its planted logic fault, and amber_ref.toml ends SIGNOFF OPEN until
they are met.

The tool's extraction of res_array leaves each of the 111 rppd films as a node of its own,
held to ground by 1e15 Ohm, and those nodes made a drift run about eight times slower. `make
layout` therefore writes the project's own netlist of the extracted array, with each film's
capacitance moved onto its unit's two terminals (layout/film_caps.py), and the main
configuration simulates it through the cell's `extracted` key. That netlist counts the body
capacitance of each unit twice, because the kit's rppd model carries it too. The double count
changes no DC figure and costs the amp_sum loop about 6 degrees of phase margin (*Floating
rppd films in the extracted res_array*, doc/failures).

.ci/run is the CI job. It installs its system and Python packages, runs the tests with `make
test`, draws the arrays and builds the extracted res_array with `make layout`, runs `signoff
run` on each configuration in signoff/ (the two array configurations beside the main one),
and prints signoff/pending. A SIGNOFF FAIL fails CI. Its clean-clone run of the current
sources on 2026-12-25 took 754 s on 8 cores with an empty HOME. Both array configurations
ended SIGNOFF PASS and the main one SIGNOFF OPEN, with only the trim register's five rows
open, and every figure equalled that of the second run to the digits that the tables above
quote. That meets the specification's aim of 30 minutes and the project's own aim of 20. The
same sources had taken 1523 s while the configuration raised ngspice's iteration limits to
1000, because the operating point of the whole circuit then spent thousands of iterations in
failed attempts before it converged (*Operating-point iteration limits*, doc/failures). Most
of the run is still the 80 drift runs over mismatch on the extracted core, which keep the
Sparse solver because KLU failed operating points (*Drift operating point under mismatch*,
doc/failures).

## 6 Repository

The folders of the project are listed below.

| Folder | Contents |
|--------|----------|
| cells/ | one SPICE subcircuit a block, the top level amber_ref.sp, the generator of res_array.sp, and the xschem symbol amber_ref.sym |
| layout/ | draw_core.py, which draws both arrays from the kit's cells, and film_caps.py, which builds the netlist of the extracted res_array that the sign-off simulates |
| benches/ | plain ngspice testbenches, benches/measure.py, which turns their tables into figures, and the crossing runs |
| model/ | the Python model (equations, fit, VREF solution, error budget, yield, noise), its bench and decks, the shared reader of ngspice tables, and derive.py, the derivation step of the dev_vbe bench |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, derivation, design review, crossing runs, failure notes, the datasheet's curves and the layout images |
