=========================
amber-ref datasheet
=========================

amber-ref is a power-gated voltage reference of 0.400 V on IHP SG13G2. It forms
VREF = VBE1 + a2·VBE2 with a2 = -0.6, set by ratios of rppd unit counts. QY (BJT1) runs at a
PTAT current and BJT2 at a constant current taken from VREF itself, so the curvature of the two
base-emitter voltages cancels and the reference needs no trim. It runs from 3.0 to 3.6 V over
-40 to 125 C, and EN powers it down to a few nanoamperes and wakes it within 13.1 us.

Every figure below names its source. *Extracted core* means the whole circuit in ngspice with
hbt_array and res_array extracted from their drawn layout and every other block on its
schematic with estimated wire loads. *Model* means the Python model of model/, fitted at the
same corner. Unless a row says otherwise, figures come from the second sign-off run in CI's
clean clone of 2026-12-25, which ran ``signoff run`` on each configuration in signoff/, with
the bench named in the row.

1 Pins
======

The macro has the four pins listed below. The xschem symbol cells/amber_ref.sym carries them
in the same order.

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - substrate and common ground
   * - EN
     - input
     - VDD-level enable, asserted high; low powers the macro down and pulls VREF to VSS
   * - VREF
     - output
     - reference, tap of the R1/R2 divider, about 120 kOhm source resistance

2 Operating conditions
======================

The conditions under which every figure holds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 125 C
   * - EN
     - VSS or VDD, driven through 1 kOhm with 10 ns edges in the testbenches
   * - Load on VREF
     - MOS gates only, no DC current; the testbenches load VREF with 2 pF
   * - Process corners
     - tt (3.3 V, 27 C), slow (ss MOS, wcs rppd, cap_cmim and npn13G2, 3.0 V, -40 C),
       fast (ff MOS, bcs passives and npn13G2, 3.6 V, 125 C), the crossing of tt MOS
       with bcs npn13G2 and wcs passives (3.3 V, 27 C), and slow_hot (as slow, at 125 C)

VREF is a divider tap. A DC load of 1 uA would move it by about 120 mV, so VREF must feed
MOS gates, such as a buffer's input, and nothing else.

3 Electrical characteristics
============================

Every row of the specification is given below with its limit, the worst figure over the
corners and conditions at which the row is judged, and where that worst figure occurred. The
rows marked *own* are the project's, and *stretch* rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 28 13 14 17 14 14

   * - Row
     - Limit
     - Figure
     - Where
     - Source
     - Bench
   * - Drift, box method, -40 to 125 C, 3.0 and 3.6 V
     - at most 50 ppm/C
     - 32.3 ppm/C
     - crossing, 3.6 V
     - extracted core
     - drift
   * - Drift at tt (stretch)
     - at most 20 ppm/C
     - 4.8 ppm/C
     - tt
     - extracted core
     - drift
   * - 1-sigma spread of VREF at 27 C
     - at most 2%
     - 0.56%
     - tt, 40 samples
     - extracted core
     - vref27
   * - Wake, EN rising to VREF within 1%
     - at most 20 us
     - 13.1 us
     - slow_hot
     - extracted core
     - wake
   * - Supply current
     - at most 70 uA
     - 67.2 uA
     - tt
     - extracted core
     - iq
   * - Disabled current at 125 C (stretch)
     - at most 100 nA
     - 4.9 nA
     - fast
     - extracted core
     - iq
   * - Output noise at 1 kHz
     - at most 250 nV/rtHz
     - 185 nV/rtHz
     - slow, 125 C
     - extracted core
     - noise
   * - PSRR at 100 Hz
     - at least 50 dB
     - 80.4 dB
     - fast
     - extracted core
     - psrr
   * - VREF after EN rises, tt
     - 0.25 to 0.60 V
     - 0.4002 V
     - tt
     - extracted core
     - wake
   * - VREF after EN rises
     - 0.25 to 0.60 V
     - 0.3968 to 0.4031 V
     - every corner
     - extracted core
     - wake
   * - VREF after a 1 ms supply ramp
     - 0.25 to 0.60 V
     - 0.3968 to 0.4031 V
     - every corner
     - extracted core
     - startup
   * - Phase margin, PTAT loop
     - at least 45 deg
     - 64.6 deg
     - fast
     - extracted core
     - stability
   * - Phase margin, amp_vbe2 loop
     - at least 45 deg
     - 78.9 deg
     - slow
     - extracted core
     - stability
   * - Phase margin, amp_sum loop
     - at least 45 deg
     - 51.5 deg
     - fast
     - extracted core
     - stability
   * - Phase margin, gm_ref loop
     - at least 45 deg
     - 74.1 deg
     - slow
     - extracted core
     - stability
   * - Model against transistors, VREF from -40 to 125 C
     - at most 0.5 mV
     - 0.039 mV
     - fast
     - model and extracted core
     - model
   * - Drift over mismatch, every sample (own, stretch)
     - at most 50 ppm/C
     - 60.7 ppm/C, not met
     - crossing, sample 4 of 40
     - extracted core
     - drift
   * - 1-sigma drift over mismatch (own, stretch)
     - at most 8 ppm/C
     - 15.3 ppm/C, not met
     - crossing, 40 samples
     - extracted core
     - drift
   * - Wake after 1 us EN low (own)
     - at most 20 us
     - 11.3 us
     - slow_hot
     - extracted core
     - wake
   * - Wake after 10 us EN low (own)
     - at most 20 us
     - 13.0 us
     - slow_hot
     - extracted core
     - wake
   * - Lowest E1 after an EN edge (own)
     - at least -100 mV
     - -22.2 mV
     - fast
     - extracted core
     - wake
   * - Recovery after a 10 us supply ramp (own)
     - at most 20 us
     - 11.6 us
     - slow_hot
     - extracted core
     - supply
   * - Recovery after a dip to 1.0 V (own)
     - at most 20 us
     - 0.86 us
     - slow
     - extracted core
     - supply
   * - BJT2 leakage at 125 C, share of IC2 (own)
     - at most 0.5%
     - 0.47%
     - every corner
     - device bench
     - dev_leak

The drift sweep of every run, the 80 mismatch samples among them, is checked against settled
wakes at -40, 27 and 125 C, within 0.00013 mV, and its largest second difference is 0.018 mV
against the project's bound of 0.1 mV. At tt every one of the 40 mismatch samples stays within
50 ppm/C (worst 43.5 ppm/C, sample 7, sigma 9.2 ppm/C). The two drift-over-mismatch rows stay
unmet after three recorded trades of instance counts (*Derivation of a2, the density ratio and
VREF*, section 9).

4 Typical figures by corner
===========================

The main figures at each corner are given below, from the same run. The drift sweep runs from
-40 to 125 C at every corner, so slow and slow_hot share their drift. Noise is taken at tt and
slow only, as its row requires.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Figure
     - tt
     - slow
     - fast
     - crossing
     - slow_hot
   * - VREF after EN rises (V)
     - 0.4002
     - 0.4021
     - 0.3984
     - 0.3968
     - 0.4031
   * - Drift at 3.0 / 3.6 V, extracted core (ppm/C)
     - 4.8 / 4.9
     - 13.7 / 13.5
     - 14.4 / 14.6
     - 32.1 / 32.3
     - 13.7 / 13.5
   * - Drift at the corner's supply, model (ppm/C)
     - 4.5
     - 13.2
     - 14.7
     - 32.6
     - 13.2
   * - Model against extracted core (mV)
     - 0.031
     - 0.031
     - 0.039
     - 0.031
     - 0.031
   * - Wake (us)
     - 9.6
     - 11.5
     - 6.8
     - 10.8
     - 13.1
   * - Noise at 1 kHz, 125 C (nV/rtHz)
     - 177
     - 185
     - 
     - 
     - 

The drift over mismatch at each corner is given below, with the extracted core's 40 samples
beside the model's 2000 draws. The samples run at tt and at the crossing, and the model draws
at every corner with the offset and area spreads that its own mismatch runs measure there.
The model's draws at slow_hot and fast are wider than at tt, because the amplifier offsets,
which the model measures at the corner's own temperature, grow at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Figure
     - tt
     - slow
     - fast
     - crossing
     - slow_hot
   * - Extracted core, 40 samples: mean / sigma (ppm/C)
     - 14.0 / 9.2
     - 
     - 
     - 27.9 / 15.3
     - 
   * - Extracted core: worst, samples above 50 ppm/C
     - 43.5, 0 of 40
     - 
     - 
     - 60.7, 3 of 40
     - 
   * - Model, 2000 draws: mean / sigma (ppm/C)
     - 13.8 / 10.0
     - 15.5 / 10.4
     - 21.7 / 15.3
     - 32.7 / 15.8
     - 20.9 / 15.7
   * - Model: worst (ppm/C), share above 50 ppm/C
     - 59.5, 0.25%
     - 60.7, 0.65%
     - 77.9, 5.5%
     - 80.9, 15%
     - 101.2, 5.4%

The supply current across temperature is given below, from the operating points of the noise
and PSRR benches and the transients of the iq bench, extracted core. It follows the PTAT
currents, so it rises by about 70% from -40 to 125 C. The supply-current row judges tt at
27 C only.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Corner, supply
     - -40 C (uA)
     - 27 C (uA)
     - 125 C (uA)
   * - tt, 3.3 V
     - 52.6
     - 67.2
     - 88.1
   * - slow, 3.0 V (ss, wcs)
     - 47.8
     - 
     - 80.2
   * - fast, 3.6 V (ff, bcs)
     - 
     - 
     - 97.8
   * - crossing, 3.3 V
     - 
     - 61.0
     - 80.1

5 Power-down and wake
=====================

EN low turns every bias line off, pulls VBG, VREF, B2, C2, E1 and BZ to VSS and holds the
start-up off. The supply current then falls to 1.1 to 4.9 nA, the highest at fast and 125 C
(iq bench). Because E1 and BZ are discharged, a short EN-low pulse leaves no charge that could
hide the zero-current state from the start-up. The wake after 1 us and after 10 us of EN low is
about as long as the first wake (section 3).

The wake runs in three stages, timed below at slow and at slow_hot, where the wake is longest.
The table gives the time from EN at 50% to each node's last exit from its 1% band, the longest
of the three EN edges of the wake bench.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16

   * - Stage
     - slow (us)
     - slow_hot (us)
   * - Start-up and PTAT core, E1 settled
     - 9.3
     - 11.2
   * - I2 charges C2, B2 (VBE2) settled
     - 10.8
     - 12.4
   * - VREF settled
     - 11.5
     - 13.1

The first stage is the longest. After power-down the PTAT loop amplifier's output NB starts
from VSS and climbs to its working level through its 2.4 pF compensation, and the PTAT current
stays below its final value until it arrives (wake runs at slow outside CI). VREF overshoots toward VBE1 while B2 is
still low, to 0.57 V at tt and 0.59 V at slow, before it settles. As the start-up's kick turns
the PTAT mirror on, a 0.1 pF capacitor from the kick line puts the charge that the mirror's
channels draw into E1, so E1 stays within 23 mV of VSS on every EN edge at every corner (row
e1_low). The wake curve below shows E1, B2 and VREF at slow.

.. image:: img/wake.png

6 Temperature behaviour
=======================

The curves below give VREF against temperature at tt, slow and fast, from the drift bench
(extracted core, solid) with the model's prediction over them (dashed). Each corner's curve is
mostly a tilt, set by the npn13G2 and rppd corners, with little curvature left.

.. image:: img/vref_temperature.png

BJT2 runs from 0.68 V at -40 C down to 0.38 V at 125 C, below the VBE range of 0.65 to 0.96 V
for which the kit's npn13G2 card is fitted. Every drift figure therefore rests on the card's
XIS and EA extrapolated outside the fit (*Derivation of a2, the density ratio and VREF*,
section 6). Silicon may tilt differently, which the trim of section 10 can correct.

The model solves the circuit's equations at each temperature. Its parameters come from its own
device and block sweeps at the same corner: the npn13G2 VBE equation fitted for each role (QY,
QZ, BJT2) with finite beta, QY's self-heating and BJT2's substrate leakage, r(T) of rppd with
TC1 and TC2, and the offsets and mirror ratios of the blocks. The resistor ratios are the unit
counts, which the block sweep confirms within 7 ppm. The model meets the transistors within
0.031 to 0.039 mV from -40 to 125 C at every corner. Two systematic terms are given below at
tt, from the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Term (model, tt)
     - VREF
     - Box drift
   * - QY self-heating, 79 mK at 27 C
     - -0.11 mV at 27 C
     - +0.55 ppm/C
   * - BJT2 substrate leakage
     - +0.068 mV at 125 C
     - -0.42 ppm/C

7 Mismatch and yield
====================

The spread and the drift over mismatch are given below, with the model's 2000 draws beside
the 40 samples of the extracted core at tt and at the crossing. The model draws the area of
every npn13G2 instance, every rppd unit, the offsets of amp_sum, of the PTAT loop amplifier
and of gm_ref, and the two mirror ratios, with the spreads that its own mismatch runs measure
at the same corner (ngspice seeds 1 to 40, numpy seed 1). Section 4 gives the model's drift
over mismatch at the other corners.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Figure
     - Extracted core, tt
     - Model, tt
     - Extracted core, crossing
     - Model, crossing
   * - Mean VREF at 27 C
     - 400.89 mV
     - 400.31 mV
     -
     - 396.83 mV
   * - 1-sigma VREF at 27 C
     - 2.23 mV (0.56%)
     - 2.27 mV (0.57%)
     -
     - 2.26 mV (0.57%)
   * - Mean box drift
     - 14.0 ppm/C
     - 13.8 ppm/C
     - 27.9 ppm/C
     - 32.7 ppm/C
   * - 1-sigma box drift
     - 9.2 ppm/C
     - 10.0 ppm/C
     - 15.3 ppm/C
     - 15.8 ppm/C
   * - Worst box drift
     - 43.5 ppm/C (sample 7)
     - 59.5 ppm/C
     - 60.7 ppm/C (sample 4)
     - 80.9 ppm/C
   * - Share above 50 ppm/C
     - 0 of 40
     - 0.25%
     - 3 of 40
     - 15%

The two agree on the spread within 2% and on the drift sigma within 8% at tt and 3% at the
crossing, inside the standard error of about 11% of a 40-sample sigma. The crossing's mean
drift lies 4.8 ppm/C below the model's, twice the standard error of a 40-sample mean. The
extracted core's mean VREF at tt lies
0.6 mV above the model's, about 1.7 times the standard error of a 40-sample mean. The spread
is taken at tt only, as its row requires.

The histograms below compare the two.

.. image:: img/vref27_histogram.png

.. image:: img/drift_histogram.png

.. image:: img/drift_histogram_crossing.png

The model's error budget at tt is given below. Each term is drawn alone over 2000 draws, and
its 1-sigma share of VREF at 27 C and of the end-to-end drift slope is listed with the spread
that sets it.

.. list-table::
   :header-rows: 1
   :widths: 32 22 16 18

   * - Term
     - Spread drawn (1 sigma)
     - VREF at 27 C (mV)
     - Drift slope (ppm/C)
   * - QY area, 3 instances
     - 10.2% an instance
     - 1.91
     - 16.0
   * - BJT2 area, 8 instances
     - 10.2% an instance
     - 0.54
     - 4.5
   * - QZ area, 8 instances
     - 10.2% an instance
     - 0.22
     - 1.8
   * - rppd units, every resistor
     - 0.25% a unit
     - 0.20
     - 0.8
   * - amp_sum offset
     - 1.01 mV
     - 0.97
     - 0.3
   * - PTAT loop amplifier offset
     - 2.27 mV
     - 0.52
     - 0.2
   * - gm_ref offset
     - 3.04 mV
     - 0.11
     - 1.0
   * - PTAT mirror, 24:1
     - 0.31%
     - 0.10
     - 0.8
   * - I2 mirror, 10:1
     - 0.55%
     - 0.08
     - 0.7

QY's area draw dominates both, as the architecture expected. Its VREF term is proportional to
temperature, so it is a drift slope that no corner run shows.

8 Noise and supply rejection
============================

The output noise density is shown below at tt and slow, at both ends of the temperature range.

.. image:: img/noise.png

The noise at 1 kHz by source is given below at tt and 27 C. The extracted-core column groups the
device contributions of the model bench's own .noise run, and the model column gives the
model's equation for each source it carries: 4kTR of each resistor and the shot noise of each
npn13G2, with the gains of the circuit's equations.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20

   * - Source at 1 kHz, tt, 27 C
     - Extracted core (nV/rtHz)
     - Model (nV/rtHz)
   * - amp_sum
     - 118.2
     - not modelled
   * - ptat_core, mirror and loop amplifier
     - 54.6
     - not modelled
   * - R1 and R2
     - 43.2
     - 44.6
   * - R3
     - 33.2
     - 34.6
   * - R4
     - 27.2
     - 28.2
   * - BJT2 shot noise
     - 22.7
     - 23.4
   * - gm_ref
     - 19.0
     - not modelled
   * - RPTAT
     - 7.7
     - 7.5
   * - QY shot noise
     - 3.1
     - 2.8
   * - QZ shot noise
     - 2.7
     - 2.6
   * - R5
     - 2.6
     - 2.6
   * - Total, .noise
     - 147
     -

The PSRR against frequency is shown below for tt, slow and fast. It is lowest at fast, 80.4 dB
at 100 Hz, and above 95 dB at the other corners.

.. image:: img/psrr.png

9 Layout and integration
========================

The two arrays of the core are drawn by layout/draw_core.py from the kit's own cells, each
common-centroid inside dummies and a substrate-tie ring, and each passes the kit's DRC and
matches its schematic in its own sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 16 34 24

   * - Array
     - Devices
     - Size
   * - hbt_array
     - 3 QY, 8 QZ, 8 BJT2, 26 dummies
     - 71.3 by 43.0 um, 3062 um2
   * - res_array
     - 107 rppd units, 4 dummies
     - 90.6 by 117.6 um, 10650 um2

Every ground return that carries signal current leaves its array on a port of its own. A
drop in a return moves VREF with the weight given below, and the resistance is the drawn
figure that layout/draw_core.py prints, with the kit's typical sheet and via resistances.

.. list-table::
   :header-rows: 1
   :widths: 12 36 12 12 14

   * - Port
     - Return of
     - Current
     - Weight
     - Drawn
   * - VSSQY
     - QY's emitters, hbt_array, on a Metal2 belt and straps
     - 42 uA
     - 1.24
     - 0.27 Ohm
   * - VSSQ2
     - BJT2's emitters, hbt_array
     - 0.15 uA
     - -0.6
     - 8.5 Ohm
   * - VSSPT
     - RPTAT's foot, res_array
     - 1.75 uA
     - -0.24
     - 9.2 Ohm
   * - VSSR2
     - R2's foot, res_array
     - 2.0 uA
     - 1
     - 6.6 Ohm
   * - VSSR5
     - R5's foot, res_array
     - 1.46 uA
     - below 0.05
     - 5.8 Ohm
   * - VSS
     - substrate-tie rings, dummies, substrate and bulk terminals
     -
     -
     -

The integrator joins the five return ports and VSS at one star point where VSS enters the
macro, with no other current on the wires from the star point to the arrays. The top level
cells/amber_ref.sp models those wires with estimated resistors of 0.31 Ohm for VSSQY and 1 to
3 Ohm for the others. With them the weighted drops add about 0.03 mV to VREF and change the
drift by less than 0.2 ppm/C, and ten times the resistance moves VREF by 0.33 mV (drift runs
outside CI, *Derivation of a2, the density ratio and VREF*, section 10). The sign-off's
extraction gives the wiring of an npn13G2 no resistance, so cells/amber_ref.sp adds
hbt_array's drawn returns to its two resistors, and signoff/pending lists the tool's gap.

.. image:: img/hbt_array.png

.. image:: img/res_array.png

10 Trim of a2
=============

The product has no trim. A one-time trim of a2 can follow later, by switching rppd units of
R4 and R1 together so that VREF = VBE1 + a2·VBE2 keeps the weight of VBE1 at 1. A change of a2
by Δa2 adds Δa2 times the slope of VBE2 to the slope of VREF. From the model at tt, VBE2
falls by 1.78 mV/K at 27 C, so a step of 0.001 in a2 corrects 1.78 uV/K, about 4.5 ppm/C of
VREF, and moves VREF by 0.55 mV. The widest corner tilt, 32 ppm/C at the crossing, needs
about 0.007 of a2. The curvature terms of the two VBEs cancel at a2 = -0.582 at every corner
(model), within 0.02 of the design value, so a trim near -0.6 corrects the tilt and barely
moves the curvature.

11 Sources of the figures
=========================

The second sign-off run in CI's clean clone of 2026-12-25 ran every bench of
signoff/amber_ref.toml at tt, slow, fast, the crossing and slow_hot, with 40 fixed-seed
mismatch samples at tt for the spread, 40 at tt and 40 at the crossing for the drift over
mismatch, and the model bench with its mismatch runs and 2000 draws at every corner. Both
arrays are extracted from the GDS of layout/draw_core.py there. res_array is simulated through
the project's netlist of its extraction, which moves each rppd film's capacitance onto its
unit's terminals and so counts the body capacitance twice, pessimistic for phase margin by
about 6 degrees and neutral for every DC figure (*Floating rppd films in the extracted
res_array*, doc/failures). The curves were drawn from that run by doc/plot_curves.py and the
layout images from the GDS by doc/plot_layout.py.
