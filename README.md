# amber-ref

amber-ref is a power-gated, curvature-corrected voltage reference of about 0.40 V on IHP
SG13G2, for automotive sensor-interface and ADC chips. It forms VREF = VBE1 + a2·VBE2 with
a2 = -0.6 set at the middle code by a ratio of rppd unit and tap counts. BJT1 (QY) runs at a
PTAT current and BJT2 at a constant current derived from VREF itself, so the logarithmic
curvature of the two base-emitter voltages cancels. It runs from 3.0 to 3.6 V over -40 to
125 C and wakes within 13.6 us of EN rising (wake bench, slow_hot corner, extracted core,
clean-clone CI run of 7af163b). A one-time trim of a2 through a 7-bit code, computed from two
readings at 27 C and 125 C, removes the tilt that mismatch leaves. The code is written through
a serial port into a trim register on its own supply VDDD and held on the VDD side, where it
changes only while EN is low. The rows of the specification are judged untrimmed at the middle
code, except those of the wake testbench, which writes code 44 through the register first.

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_hv MOS, npn13G2, rppd
and cap_cmim devices, and the trim register is synthesisable SystemVerilog (rtl/trim_reg.sv)
placed and routed by the kit's OpenROAD flow. The two arrays of the core, hbt_array and res_array, are drawn by
layout/draw_core.py from the kit's own cells, and each passes the kit's DRC and matches its
schematic. The sign-off simulates both arrays as extracted from their layout (the extracted
core) and every other block on its schematic with estimated wire loads.

## 1 Block diagram

The blocks and the nets between them are shown below. Each block is one file under cells/.
cells/amber_core.sp holds the analog core's instances and estimated wire loads, and
cells/amber_ref.sp the macro: the core, the register side and their wire loads. In the
testbenches the register runs as RTL through ngspice's d_cosim (cells/trim_reg_bridge.sp).

```
EN ──> en_buf ──> ENH, ENB ──> power-down switches of every block
                    startup ──> kick on PG while the mirror carries no current,
                                charge into E1 through 0.1 pF as the kick starts
ptat_core   24:1 PMOS mirror and loop amplifier on PG
            QY (3 x npn13G2) at E1 = VBE1;  QZ (8 x npn13G2) + RPTAT at BZ
amp_sum     + E1, - X;   R3 (B2 to Tc), R4 (Tc to VBG)    VBG = 2.5 VBE1 - 1.5 VBE2 at code 64
            1.0 pF cap_cmim feedforward from VBG to X
res_array   R3 = 14 units (B2 to T128), fine segment RS of 128 taps (T128 to T0),
            R4 = 22 units (T0 to VBG)
            R1 (VBG to VREF), R2 (VREF to VSS)            VREF = VBG / 2.5
trim_tree   CODE0..CODE6 select tap Tc for code c into X, 7 NMOS switches in series
gm_ref      forces VREF across R5, IT = 1.46 uA, I2 = IT/10 into C2
amp_vbe2    + C2 (BJT2 collectors), - = out = B2 (BJT2 bases), so IC2 = I2 and B2 = VBE2
hbt_array   QY, QZ, BJT2 (8 x npn13G2) and 26 dummies, drawn
res_array   RPTAT, R1 to R5 and RS from 103 units, 4 dummies, 128 taps and 8 tap dummies, drawn
star point  QY's and BJT2's emitters and the feet of RPTAT, R2 and R5 return on ports
            of their own (VSSQY, VSSQ2, VSSPT, VSSR2, VSSR5), joined to VSS in the top level

register side, on VDDD unless marked
TCK, TDI, TLD, RSTN ──> trim_reg (RTL): chain ──TLD, EN_D low──> shadow ──> CODE_D0..6, TDO
EN ──> level_down ──> EN_D          por_vddd ──> PORN, power-on reset of trim_reg
CODE_D0..6 ──> level_up x 6, level_up_set (VDD): written while EN is low, held while it is
            high, power up at code 64 ──> CODE0..6 ──> trim_tree
```

## 2 Pins

The macro has the ten pins listed below. The datasheet's section 11 gives the serial protocol.

| Pin  | Direction | Description |
|------|-----------|-------------|
| VDD  | supply    | 3.0 to 3.6 V |
| VSS  | ground    | substrate and common ground |
| EN   | input     | VDD-level enable, asserted high; low powers the macro down and pulls VREF to VSS |
| VREF | output    | reference, divider tap of 120 kOhm source resistance, for MOS gate loads |
| VDDD | supply    | 1.08 to 1.32 V for the trim register; may be absent, and the macro keeps the code it holds |
| TCK  | input     | VDDD-level serial clock, rising edge, up to 10 MHz |
| TDI  | input     | VDDD-level serial data, code LSB first |
| TLD  | input     | VDDD-level load strobe: with EN low it loads the shifted code, with EN high it captures the code for readback |
| RSTN | input     | VDDD-level reset, asserted low; with EN high it clears only the shift register |
| TDO  | output    | VDDD-level serial data out |

## 3 Results

The figures below come from the clean-clone CI run of 7af163b (CI job .ci/run in a fresh clone
with an empty HOME on 8 cores, 2026-12-26, `signoff run` on each configuration), with the bench
named in each row. In signoff/amber_ref.toml both arrays are extracted from their drawn layout,
which this README calls the extracted core, and every other block is on its schematic. Each
figure is the worst over the corners and conditions that the row is judged at: tt (3.3 V,
27 C), slow (ss with wcs passives and HBTs, 3.0 V, -40 C), fast (ff with bcs, 3.6 V, 125 C), the
crossing hbt_bcs_res_wcs (tt MOS with bcs HBTs and wcs passives, 3.3 V, 27 C) and slow_hot (as
slow, at 125 C). The specification states that this product has no trim, so its rows are judged
untrimmed, with the code lines at the middle code 64. The rows of the wake testbench, which
writes code 44 through the register before each wake, and the trim rows, which are the
project's own, judge other codes or the trimmed part.

| Row | Limit | Figure | Where | Source and bench |
|-----|-------|--------|-------|------------------|
| Drift, box method | at most 50 ppm/C | 31.0 ppm/C | crossing, 3.6 V | extracted core, drift |
| Drift at tt (stretch) | at most 20 ppm/C | 4.1 ppm/C | tt, 3.3 V | extracted core, drift |
| Drift over mismatch, every sample (own, stretch) | at most 50 ppm/C | 60.3 ppm/C, not met | crossing, sample 4 of 16 (tt: 44.0) | extracted core, trim search untrimmed |
| Drift sigma over mismatch (own, stretch) | at most 8 ppm/C | 17.1 ppm/C, not met | crossing, 16 samples (tt: 11.6) | extracted core, trim search untrimmed |
| Drift sweep against settled wakes (own) | at most 0.05 mV | 0.00010 mV | 32 samples and every corner | extracted core, drift and trim |
| Drift sweep, second difference (own) | at most 0.1 mV | 0.018 mV | 32 samples and every corner | extracted core, drift and trim |
| 1-sigma spread at 27 C | at most 2% | 0.57% (40 samples) | tt | extracted core, vref27 |
| Wake, last exit from the 1% band, code 44 | at most 20 us | 13.6 us | slow_hot | extracted core, wake |
| Wake after 1 us EN low (own) | at most 20 us | 11.9 us | slow_hot | extracted core, wake |
| Wake after 10 us EN low (own) | at most 20 us | 13.6 us | slow_hot | extracted core, wake |
| Lowest E1 after an EN edge (own) | at least -100 mV | -20.8 mV | fast | extracted core, wake |
| Recovery after a 10 us supply ramp (own) | at most 20 us | 12.3 us | slow_hot | extracted core, supply |
| Recovery after a dip to 1.0 V (own) | at most 20 us | 1.93 us | slow_hot | extracted core, supply |
| Supply current, VDD and VDDD | at most 70 uA | 67.2 uA | tt | extracted core, iq at 4e2a665 |
| Disabled current at 125 C, VDD and VDDD (stretch) | at most 100 nA | 71.9 nA, met | fast | extracted core, iq at 4e2a665 |
| Noise at 1 kHz | at most 250 nV/rtHz | 186 nV/rtHz | slow, 125 C | extracted core, noise |
| PSRR at 100 Hz | at least 50 dB | 80.2 dB | fast | extracted core, psrr |
| VREF after EN rises, tt, code 44 | 0.25 to 0.60 V | 0.3939 V | tt | extracted core, wake |
| VREF after EN rises, code 44 | 0.25 to 0.60 V | 0.3896 to 0.3975 V | every corner | extracted core, wake |
| VREF after a 1 ms supply ramp | 0.25 to 0.60 V | 0.3968 to 0.4031 V | every corner | extracted core, startup |
| Phase margin, PTAT loop | at least 45 deg | 64.6 deg | fast | extracted core, stability |
| Phase margin, amp_vbe2 loop | at least 45 deg | 79.8 deg | slow | extracted core, stability |
| Phase margin, amp_sum loop | at least 45 deg | 65.2 deg | slow | extracted core, stability |
| Phase margin, amp_sum loop at fast MOS and -40 C (own) | at least 45 deg | 61.0 deg | fast, -40 C | extracted core, stability |
| Phase margin, gm_ref loop | at least 45 deg | 73.8 deg | slow | extracted core, stability |
| Model against transistors | at most 0.5 mV | 0.059 mV | fast | model against the extracted core, model |
| Code after VDDD's power-on reset and RSTN (own) | 64 | 64 | every corner | extracted core, register in Icarus, wake |
| Code after code 44 is shifted in and loaded with EN low (own) | 44 | 44 | every corner | extracted core, register in Icarus, wake |
| VREF at code 44 through the register against its operating point (own) | at most 0.1 mV | 0.00003 mV | fast | extracted core, register in Icarus, wake |
| VREF change while a code is shifted in and TLD pulsed with EN high (own) | at most 0.1 mV | 0.000001 mV | slow | extracted core, register in Icarus, hold |
| VREF change through an RSTN pulse with EN high (own) | at most 0.1 mV | 0.0000001 mV | slow_hot | extracted core, register in Icarus, hold |
| VREF change while VDDD is at 0 V for 10 us, EN high (own) | at most 0.1 mV | 0.000001 mV | fast | extracted core, register in Icarus, hold |
| VREF after a 10 us VDD ramp with EN high, VDDD at 0 V or 10 us late, against the middle code's (own) | at most 0.1 mV | 0.00000002 mV | slow | extracted core, register in Icarus, powerup |
| Trim register against its reference model | 0 mismatches | 0 | Icarus | RTL, logic |
| Trim register outputs unknown after reset | 0 | 0 | Icarus | RTL, logic |
| Trim register setup slack, slow and fast, 5% derate | at least 0 ns | 67.6 ns | slow | routed block, flow |
| Trim register hold slack, slow and fast, 5% derate | at least 0 ns | 0.134 ns | fast | routed block, flow |
| Trim register routing, DRC, antenna and timing violations | 0 | 0 | | routed block, flow |
| BJT2 leakage share at 125 C (own) | at most 0.5% | 0.525%, not met | slow, slow_hot and the crossing | device bench at the corner's R5, dev_leak |
| Drift after the two-temperature trim, every sample (own) | at most 10 ppm/C | 4.9 ppm/C | crossing, sample 2 of 16 (tt: 4.7) | extracted core, trim search |
| Trim code, every sample (own) | 4 to 123 | 49 to 82 | tt and crossing, 32 samples | extracted core, trim search |
| Trimmed drift sweep, second difference (own) | at most 0.1 mV | 0.019 mV | 32 samples | extracted core, trim search |
| Code step as a change of slope (own) | at most 5 ppm/C | 4.3 ppm/C | tt | extracted core, trim_step |
| Smallest VREF step between adjacent codes (own) | at least 0 mV | 0.266 mV | tt, 14 pairs at the code carries | extracted core, trim_step |
| Slope range on either side of code 64 (own) | at least 100 ppm/C | 142.5 ppm/C | slow | extracted core, trim_range |
| X against its tap from the tree's leakage at 125 C (own) | at most 100 uV | 2.1 uV | slow, codes 0, 64 and 127 | tree on its schematic, dev_tree |
| Phase margin, amp_sum loop at codes 0 and 127 (own) | at least 45 deg | 64.1 deg | slow, code 0 | extracted core, stability_trim |
| Phase margin, amp_sum loop at codes 0 and 127, fast MOS and -40 C (own) | at least 45 deg | 60.3 deg | fast, -40 C, code 0 | extracted core, stability_trim |
| Noise at 1 kHz at codes 0 and 127 (own) | at most 250 nV/rtHz | 209 nV/rtHz | slow, 125 C, code 127 | extracted core, noise |

The two supply-current rows count the current of VDD and VDDD together. They come from `signoff
sim` of the iq testbench at 4e2a665, at the five corners, after the VDDD power-on reset was
changed to draw less current once released. Of the disabled current at 125 C, 21.4 to 71.9 nA,
that reset draws 19.8 to 60.0 nA from VDDD whatever EN does (*Static current of the VDDD
reset*, doc/failures).

The datasheet, doc/datasheet.rst, gives every row with its corner, the model's figures beside
the transistors' (error budget, 2000-draw yield at every corner, noise by source), the wake
stages, the supply current across temperature, the layout and the trim of a2.

The worst drift at tt, slow, fast and slow_hot is 4.2, 15.0, 13.9 and 15.0 ppm/C, and the wake
time at code 44 10.0, 12.1, 7.1 and 13.6 us. The crossing of bcs HBTs with wcs resistors gives
31.0 ppm/C and a wake of 11.3 us. The slowest wake is at slow_hot, where the PTAT-derived currents are
weakest and the loop amplifier of the PTAT core charges its compensation slowest. The noise is
179 nV/rtHz at tt and 186 nV/rtHz at slow, both at 125 C. The least phase margin of the four
loops is the amp_sum loop's at fast MOS and -40 C, a point that no corner of the lock reaches
and that two rows of the project's own judge: 61.0 deg at the middle code and 60.3 deg at code
0. A 1.0 pF capacitor from VBG to X keeps it there with the estimated wires of the 128 tap nets
in place (*Tap wires and the amp_sum loop in the cold*, doc/failures). Each block's shortest
bench was run once at eight crossings outside CI at 61cb14b, and every row that holds at every
corner held wherever its run gave a figure. Two runs stalled in the solver and ran through when
run again under Sparse or with 20 ns steps (doc/crossings.rst and *Solver stalls in the crossing
runs of 61cb14b*). BJT2 runs between 0.68 and 0.38 V, below the range for which the npn13G2 card
is fitted, so every drift figure rests on the card's temperature parameters extrapolated there
(*Derivation of a2, the density ratio and VREF*, section 6).

Over mismatch and untrimmed at the middle code, every one of 16 samples at tt stays within
50 ppm/C, but 2 of 16 at the crossing do not, and the drift sigma misses the aim of 8 ppm/C at
both. The model's 2000 draws put 0.8% of parts above 50 ppm/C at tt and 15% at the crossing.
Both rows are stretch rows, unmet after three recorded trades of instance counts (same
document, section 9). The one-time trim reads VREF at the middle code after a soak at 27 C and
after a soak at 125 C, and model/trim.py turns the difference into a code (same document,
section 11). On the extracted core it brings every one of the 32 samples within 4.9 ppm/C, with
codes from 49 to 82. The code is written through the trim register's serial port with EN low,
and the macro holds it on the VDD side while EN is high.

The drawn arrays are listed below, with figures from their own configurations in the same run.
Each return that carries signal current leaves its array on a port of its own, and
layout/draw_core.py prints its resistance from the drawn geometry.

| Array | Devices | Size | DRC | LVS | Own row | Returns |
|-------|---------|------|-----|-----|---------|---------|
| hbt_array | 3 QY, 8 QZ, 8 BJT2, 26 dummies | 71.3 by 43.0 um, 3062 um2 | no error | match | delta-VBE over VT ln(density ratio) 1.018 to 1.043, limit 1.00 to 1.06 | VSSQY 0.27 Ohm, VSSQ2 8.5 Ohm |
| res_array | 103 units, 4 dummies, 128 taps, 8 tap dummies | 95.25 by 163.85 um, 15606 um2 | no error | match | R4/R3 at the middle code within -0.0086% (fast) to +0.0045%, limit 0.1% | VSSPT 9.335, VSSR2 6.861, VSSR5 7.699 Ohm |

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
trim` runs the trim search on 40 mismatch samples at every corner outside CI and writes
doc/trim.rst through benches/trim_report.py. `make flow` runs the kit's OpenROAD flow on the trim register
(flow/run_flow.sh, into build/flow) and prints its slack and violations, and `make trim_hold`
runs the hold latches', level-down's and power-on reset's own characterisation outside CI
(benches/trim_hold, recorded in benches/trim_hold/RESULTS.rst). `make plots` draws the datasheet's curves again
from the last sign-off run (after `python3 -m pip install -r doc/requirements.txt`, which adds
matplotlib), and `make cells` writes cells/res_array.sp and cells/trim_tree.sp again from
cells/gen_res_array.py and cells/gen_trim_tree.py. doc/plot_layout.py draws the layout images
from the GDS.

The macro can be placed in an xschem schematic from cells/amber_ref.sym once the root of
this repository is on xschem's symbol search path, by
`append XSCHEM_LIBRARY_PATH :/path/to/amber-ref` in the user's xschemrc or by the same
command given with `--tcl`. The symbol netlists as one X line calling amber_ref with its pins
in the order VDD, VSS, EN, VREF, VDDD, TCK, TDI, TLD, RSTN and TDO, and it writes no subcircuit
of its own. The deck must therefore include the macro, its blocks and the kit's models, as in
the lines below for the typical corner, and `make cosim` must have compiled the register for
d_cosim into build/cosim. In a deck run outside signoff, $ROOT in cells/trim_reg_bridge.sp must
be replaced by the repository's path. ngspice finds the model files through the kit's
.spiceinit, which must be placed beside the deck with PDK=ihp-sg13g2 set.
tests/cases/amber_ref_top.sch is a one-instance example.

```
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vddd = 1.2
.include cells/en_buf.sp
.include cells/startup.sp
.include cells/ptat_core.sp
.include cells/amp_sum.sp
.include cells/amp_vbe2.sp
.include cells/gm_ref.sp
.include cells/hbt_array.sp
.include cells/res_array.sp
.include cells/trim_tree.sp
.include cells/level_up.sp
.include cells/level_up_set.sp
.include cells/level_down.sp
.include cells/por_vddd.sp
.include cells/amber_core.sp
.include cells/trim_reg_bridge.sp
.include cells/amber_ref.sp
```

## 5 Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, together with
ngspice, xschem (for the symbol's test), KLayout's Python module ($PYTHON_EXE) and the IHP
SG13G2 kit in $PDK_ROOT. There are
three configurations in signoff/:

| Configuration | Kind | What it judges |
|---------------|------|----------------|
| amber_ref.toml | models | every row of the specification and the project's own rows, with the locked limits, on the whole circuit with both arrays extracted, the model bench, the trim register's Icarus testbenches (logic) and the kit's OpenROAD flow on it (flow); plants the R3/R4 exchange (caught by trim_range), RPTAT one unit short (caught by the model row), the code lines CODE0 and CODE1 swapped at the tree's instance (caught by trim_monotonic) and, in the register, the shadow register obeying TLD while EN_D is high (caught by logic_bench) |
| hbt_array.toml | analog | DRC, LVS and extraction of the drawn hbt_array, and its delta-VBE row |
| res_array.toml | analog | DRC, LVS and extraction of the drawn res_array, and its R4/R3 row at the middle code; plants a layout fault (port vias left out) |

Each runs its benches at tt, slow and fast. amber_ref.toml adds the crossing hbt_bcs_res_wcs
and slow_hot as corners of its own, judges the amp_sum loop at the fast corner at -40 C as well
(rows pm_sum_cold and pm_sum_trim_cold), draws 40 fixed-seed mismatch samples at tt for the spread
row, and runs the trim search on 16 fixed-seed samples at tt and 16 at the crossing. The
search's untrimmed run, the drift testbench with its check wakes at the middle code, carries the
drift-mismatch rows, and its trimmed run carries trim_drift and trim_code_margin. The model
bench, with its own fixed-seed mismatch runs, its 2000-draw yield and its trim of the same
draws, runs at every corner. Every testbench of the analog core drives its code lines through
10 kOhm each, at the middle code unless the row sets another. The last line of each run is its verdict, and only
SIGNOFF PASS is signed off. signoff/pending lists the two drift-mismatch rows, which are
stretch rows unmet after three recorded attempts, and one row whose reason starts with
'tool:': the tool's extraction gives the wiring of an npn13G2 no resistance, so the drawn
return resistances that layout/draw_core.py prints, and the drift runs with them, stand in. It
also lists the row bjt2_leakage, unmet: fed from the corner's own R5, BJT2 leaks 0.525% of its
current at 125 C with wcs rppd, against the row's 0.5%, and the one attempt that met it moved
the untrimmed drift to 45 ppm/C at the crossing (*BJT2's leakage share at the corner's own
current*, doc/failures). amber_ref.toml ends SIGNOFF OPEN until these rows are met.

The macro's testbenches run the trim register's RTL in ngspice through d_cosim (Icarus), from
the file that `make cosim` compiles into build/cosim. The wake testbench (benches/wake.py, a
command) brings VDDD up with EN low, releases RSTN, shifts code 44 in and loads it, and then
wakes the macro three times, so its rows judge code 44. A deck of its own finds the core's VREF
at code 44 with the code lines driven directly, which the settled wake must meet. The hold testbench shifts in
another code with TLD, pulses RSTN and takes VDDD to 0 V for 10 us, each with EN high, and the
power-up testbench ramps VDD in 10 us with EN high and VDDD absent or 10 us late, against a
core beside it at the middle code.

Every run uses ngspice's KLU solver with a 100 TOhm shunt from every node to ground (`[spice]
options = "reltol=1e-4 klu rshunt=1e14"`), because with the tree's 254 switches an iteration
under Sparse cost 4.7 times as much as before. Without the shunt, KLU lost the operating point
in a few runs of every clean clone, with a dummy npn13G2 named as the trouble; with it, VREF
moved by under 1 uV and the margins by under 0.003 degree in the runs made again. One clean
clone's wake still stalled in a dummy on an EN edge, which a 1 TOhm shunt ran. The wake
testbench and its operating point at code 44, and the power-up testbench, therefore run with
1 TOhm, since the wake at tt and the power-up at slow with VDDD late stalled with 100 TOhm in
the CI run of 84d8503, where the joints of the start-up sink's stack float (*The start-up
sink's floating stack*, doc/failures). signoff voids a run whose output holds an ngspice error
line, and a retry's line quotes the first attempt's error, so a wake that stalls with "Timestep
too small" and runs again under Sparse still leaves its rows unmeasured. 1 TOhm for
every bench lost the operating points of the drift and code-step testbenches (*Operating points
under KLU, and the time of the sign-off*, doc/failures). ngspice runs no noise analysis under
KLU, so the noise testbench and the model's noise point keep Sparse. Where KLU still finds no
operating point, the trim search, the wake testbench and the model bench run the deck again
under Sparse. The decks that run the register set xtrtol=7, because ngspice otherwise cuts the
truncation tolerance of every device to 1 once a deck holds XSPICE devices.

The tool's extraction of res_array leaves each of its 243 rppd films as a node of its own, held
to ground by 1e15 Ohm, and such nodes had made a drift run about eight times slower before the
segment was added. `make layout` therefore writes the project's own netlist of the extracted
array, with each film's capacitance moved onto its unit's two terminals (layout/film_caps.py,
920.0 fF moved), and the main configuration simulates it through the cell's `extracted` key.
That netlist counts the body capacitance of each unit twice, because the kit's rppd model
carries it too. The double count changes no DC figure and cost the amp_sum loop about 6 degrees
of phase margin in a run before the segment was added (*Floating rppd films in the extracted
res_array*, doc/failures).

.ci/run is the CI job. It installs its system and Python packages, runs the tests with `make
test`, draws the arrays and builds the extracted res_array with `make layout`, compiles the trim
register for d_cosim with `make cosim`, runs `signoff run` on each configuration in signoff/
(the two array configurations beside the main one), prints signoff/pending, and prints the wall
time and the CPU time (user and system time of every process that it ran) of the sign-off and
of the whole job. A SIGNOFF FAIL fails CI. Its clean-clone run of 7af163b on 2026-12-26 took
1689 s (28.2 minutes) on 8 cores with an empty HOME, within the specification's 30 minutes but
past the project's aim of 25. The sign-off took 1638 s and 11,040 CPU seconds, the whole job
11,206. amber_ref.toml ended SIGNOFF OPEN, with only the rows of signoff/pending open, the four
planted faults were caught, and both array configurations ended SIGNOFF PASS. Two earlier
clean-clone runs of this work failed: b0d623a, whose wake stalled in the solver at tt, and
e87461a, whose global 1 TOhm shunt lost the drift and code-step operating points.

The clean-clone run of 6a84254, with the present VDDD power-on reset, passed on 2026-12-26 but
took 2165 s (36.1 minutes), past the specification's 30 minutes, and 14,272 CPU seconds, the
sign-off 2088 s and 14,062. Its verdicts were those of the run of 7af163b: amber_ref.toml ended
SIGNOFF OPEN with bjt2_leakage alone open, the four planted faults were caught, and both array
configurations ended SIGNOFF PASS. Its figures were compared with section 3 for the supply
currents only, which it gave as there (71.9 nA disabled at fast). Every span of its
runs was 20 to 43% longer than in the run of 7af163b, those of the trim search, drift, vref27
and model benches among them, which do not hold the reset. Run side by side on the same machine
afterwards, the hold and startup testbenches at tt took 175 and 160 s with the present reset and
169 and 161 s with the earlier one. The machine was therefore slower, and the reset added about
4% to the hold testbench.

The clean-clone run of 3a7f08f on 2026-12-27, with the wake and power-up testbenches on a 1 TOhm
shunt, failed: its spec check lost the operating points at slow_hot of the psrr, trim_range and
stability_trim (code 0) runs, whose decks and cells are those of 84d8503 but for comments, and
measured every wake and power-up row. The extracted res_array netlist lists its devices in an
order of its own in each clone, and with the order of the checkout where the work is done the
same psrr run found its operating point (*The start-up sink's floating stack*, doc/failures).
Its faults check and total times were not read before this commit.

The sign-off's CPU time misses the aim of about 7,000 s, which would leave a 2-core machine room
in CI's 120 minutes for the drawn amplifiers. At 11,040 s it needs about 92 minutes on 2 cores.
The spans of its runs in the run of 7af163b, which add up to about 11,000 s, are given in the
following table.

| Runs | Seconds | Why they take it |
|------|---------|------------------|
| trim search, 32 parts | 3247 | each part is the drift testbench with its three check wakes at the middle code, then the drift sweep at its code |
| drift, 11 runs | 982 | the sweep and three check wakes at each corner and supply end |
| vref27, 40 samples | 922 | a 40 us wake a sample |
| wake, 5 corners | 864 | the register's write and three EN edges in 107 us at steps of at most 20 ns |
| power-up, 10 runs | 634 | a 40 us VDD ramp for the macro and a core beside it, VDDD absent and late |
| hold, 5 corners | 627 | a write, a wake and three events with EN high in 100 us |
| model, 5 corners | 598 | device and block sweeps, three whole-circuit sweeps and 40 amplifier mismatch runs a corner |
| RPTAT fault, 5 model runs | 586 | the fault that must move the model's figure reruns the model bench at every corner |
| startup, 5 corners | 556 | a 1 ms supply ramp at steps of at most 0.2 us, the largest that ran through |
| every other run | about 1980 | noise, stability, supply, iq, the trim benches, the other three faults, the flow and the arrays' own rows |

The sign-off took 2,682 CPU seconds more than in the run of 36bc76f (8358 s). The hold and
power-up testbenches are new (1,261 s of spans), and the wake, iq and startup testbenches now
run the macro with its register side (wake 864 s against 500 s). The R3/R4 fault reruns the trim range row
(five runs) in place of the drift row at 11 points, about 130 s against 940 s in the run of
da64954. A looser truncation tolerance for the check wakes (trtol of 20 or 50) stalled the 27 C
wake at tt, so it was not kept (*The sign-off's CPU time*, doc/failures). Earlier clean-clone
runs with the trim took 1430 to 2455 s of wall time and about 9,450 to 16,500 CPU seconds
(*Operating points under KLU, and the time of the sign-off*). `make trim` runs the trim search
on 40 samples at every corner outside CI and writes doc/trim.rst; at a7b633b every one of its
200 parts ended within 5.8 ppm/C after trim, with codes 44 to 82.

## 6 Repository

The folders of the project are listed below.

| Folder | Contents |
|--------|----------|
| cells/ | one SPICE subcircuit a block, the analog core amber_core.sp, the macro amber_ref.sp, the register's d_cosim bridge trim_reg_bridge.sp, the generators of res_array.sp and trim_tree.sp, and the xschem symbol amber_ref.sym |
| rtl/ | the trim register in SystemVerilog (trim_reg.sv) and its wrapper for ngspice's d_cosim (trim_reg_cosim.sv) |
| layout/ | draw_core.py, which draws both arrays from the kit's cells, and film_caps.py, which builds the netlist of the extracted res_array that the sign-off simulates |
| benches/ | plain ngspice testbenches, among them the trim search (trim.py), the code-step, range and tree-leakage benches, the register's hold and power-up benches, its Icarus testbenches and logic.py, the hold latches' characterisation (trim_hold/), benches/measure.py, which turns their tables into figures, benches/trim_report.py, and the crossing runs |
| model/ | the Python model (equations, fit, VREF solution, error budget, yield, noise, trim), the trim procedures in trim.py, its bench and decks, the shared reader of ngspice tables, and derive.py, the derivation step of the dev_vbe bench |
| flow/ | the trim register's design files for the kit's OpenROAD flow (config.mk, constraint.sdc, tracks and routing layers), run_flow.sh, which runs the flow into build/flow, flow_bench.py, which prints its slack and violations (`make flow`), and plot_layout.py, which draws doc/img/trim_reg_layout.png |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, derivation, design review, crossing runs, failure notes, the datasheet's curves, the layout images, and doc/trim.rst, which `make trim` writes |
