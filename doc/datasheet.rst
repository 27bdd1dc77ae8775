=========================
amber-ref datasheet
=========================

amber-ref is a power-gated voltage reference of 0.400 V on IHP SG13G2. It forms
VREF = VBE1 + a2·VBE2 with a2 = -0.6, set by ratios of rppd unit counts. QY (BJT1) runs at a
PTAT current and BJT2 at a constant current taken from VREF itself, so the curvature of the two
base-emitter voltages cancels and the reference needs no trim. It runs from 3.0 to 3.6 V over
-40 to 125 C, and EN powers it down to a few nanoamperes and wakes it within 12 us.

Every figure below names its source. *Transistors* means the whole circuit in ngspice with
hbt_array extracted from its drawn layout and every other block, res_array among them, on its
schematic with estimated wire loads (section 11 gives the reason for res_array). *Model* means
the Python model of model/, fitted at the same corner. Unless a row says otherwise, figures
come from the sign-off in CI's clean-clone run of 2026-12-25, which ran ``signoff run`` on
each configuration in signoff/, with the bench named in the row.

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
       fast (ff MOS, bcs passives and npn13G2, 3.6 V, 125 C), and the crossing of tt MOS
       with bcs npn13G2 and wcs passives (3.3 V, 27 C)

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
     - 32.2 ppm/C
     - crossing, 3.6 V
     - transistors
     - drift
   * - Drift at tt (stretch)
     - at most 20 ppm/C
     - 4.7 ppm/C
     - tt
     - transistors
     - drift
   * - 1-sigma spread of VREF at 27 C
     - at most 2%
     - 0.55%
     - tt, 40 samples
     - transistors
     - vref27
   * - Wake, EN rising to VREF within 1%
     - at most 20 us
     - 11.7 us
     - slow
     - transistors
     - wake
   * - Supply current
     - at most 70 uA
     - 67.3 uA
     - tt
     - transistors
     - iq
   * - Disabled current at 125 C (stretch)
     - at most 100 nA
     - 4.9 nA
     - fast
     - transistors
     - iq
   * - Output noise at 1 kHz
     - at most 250 nV/rtHz
     - 185 nV/rtHz
     - slow, 125 C
     - transistors
     - noise
   * - PSRR at 100 Hz
     - at least 50 dB
     - 80.4 dB
     - fast
     - transistors
     - psrr
   * - VREF after EN rises, tt
     - 0.25 to 0.60 V
     - 0.4003 V
     - tt
     - transistors
     - wake
   * - VREF after EN rises
     - 0.25 to 0.60 V
     - 0.3968 to 0.4022 V
     - every corner
     - transistors
     - wake
   * - VREF after a 1 ms supply ramp
     - 0.25 to 0.60 V
     - 0.3968 to 0.4022 V
     - every corner
     - transistors
     - startup
   * - Phase margin, PTAT loop
     - at least 45 deg
     - 65.0 deg
     - fast
     - transistors
     - stability
   * - Phase margin, amp_vbe2 loop
     - at least 45 deg
     - 81.7 deg
     - slow
     - transistors
     - stability
   * - Phase margin, amp_sum loop
     - at least 45 deg
     - 58.6 deg
     - fast
     - transistors
     - stability
   * - Phase margin, gm_ref loop
     - at least 45 deg
     - 75.1 deg
     - slow
     - transistors
     - stability
   * - Model against transistors, VREF from -40 to 125 C
     - at most 0.5 mV
     - 0.051 mV
     - slow
     - model and transistors
     - model
   * - Drift over mismatch, every sample (own, stretch)
     - at most 50 ppm/C
     - 59.0 ppm/C, not met
     - tt, sample 4 of 40
     - transistors
     - drift
   * - 1-sigma drift over mismatch (own, stretch)
     - at most 8 ppm/C
     - 12.8 ppm/C, not met
     - tt, 40 samples
     - transistors
     - drift
   * - Wake after 1 us EN low (own)
     - at most 20 us
     - 11.3 us
     - slow
     - transistors
     - wake
   * - Wake after 10 us EN low (own)
     - at most 20 us
     - 11.7 us
     - slow
     - transistors
     - wake
   * - Recovery after a 10 us supply ramp (own)
     - at most 20 us
     - 8.4 us
     - slow
     - transistors
     - supply
   * - Recovery after a dip to 1.0 V (own)
     - at most 20 us
     - 0.58 us
     - slow
     - transistors
     - supply
   * - BJT2 leakage at 125 C, share of IC2 (own)
     - at most 0.5%
     - 0.47%
     - slow
     - device bench
     - dev_leak

The drift sweep of every run is checked against settled wakes at -40, 27 and 125 C, within
0.0001 mV, and its largest second difference is 0.017 mV against the project's bound of
0.1 mV. The two drift-over-mismatch rows stay unmet after three recorded trades of instance
counts (*Derivation of a2, the density ratio and VREF*, section 9).

4 Typical figures by corner
===========================

The main figures at each corner are given below, from the same run, at each corner's own
supply. Both drift rows come from the model bench, which sweeps the whole circuit and solves
the model at that supply, and noise is at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - crossing
   * - VREF after EN rises (V)
     - 0.4003
     - 0.4022
     - 0.3985
     - 0.3968
   * - Drift, transistors (ppm/C)
     - 4.7
     - 13.9
     - 14.4
     - 32.0
   * - Drift, model (ppm/C)
     - 4.5
     - 13.2
     - 14.7
     - 32.6
   * - Model against transistors (mV)
     - 0.041
     - 0.051
     - 0.033
     - 0.042
   * - Wake (us)
     - 9.9
     - 11.7
     - 7.2
     - 11.1
   * - Noise at 1 kHz (nV/rtHz)
     - 177
     - 185
     -
     -

5 Power-down and wake
=====================

EN low turns every bias line off, pulls VBG, VREF, B2, C2, E1 and BZ to VSS and holds the
start-up off. The supply current then falls to 1.1 to 4.9 nA, the highest at fast and 125 C
(iq bench). Because E1 and BZ are discharged, a short EN-low pulse leaves no charge that could
hide the zero-current state from the start-up. The wake after 1 us and after 10 us of EN low is
about as long as the first wake (section 3).

The wake runs in three stages, timed at the slow corner, where the PTAT-derived currents are
lowest. The table below gives the time from EN at 50% to each node's last exit from its 1%
band, the longest of the three EN edges of the wake bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Stage, slow corner
     - Time (us)
   * - Start-up and PTAT core, E1 settled
     - 9.1
   * - I2 charges C2, B2 (VBE2) settled
     - 11.0
   * - VREF settled
     - 11.7

VREF overshoots toward VBE1 while B2 is still low, to 0.59 V at tt and 0.63 V at slow, before
it settles. About 0.6 us after EN rises, the start-up's kick couples E1 down to -0.58 V for
about 20 ns (design review, RV-8). The wake curve below shows E1, B2 and VREF at slow.

.. image:: img/wake.png

6 Temperature behaviour
=======================

The curves below give VREF against temperature at tt, slow and fast, from the drift bench
(transistors, solid) with the model's prediction over them (dashed). Each corner's curve is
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
0.033 to 0.051 mV from -40 to 125 C at every corner. Two systematic terms are given below at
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
the 40 transistor samples at tt. The model draws the area of every npn13G2 instance, every rppd
unit, the offsets of amp_sum, of the PTAT loop amplifier and of gm_ref, and the two mirror
ratios, with the spreads that its own mismatch runs measure (ngspice seeds 1 to 40, numpy
seed 1).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Figure, tt
     - Transistors, 40 samples
     - Model, 2000 draws
   * - Mean VREF at 27 C
     - 399.59 mV
     - 400.31 mV
   * - 1-sigma VREF at 27 C
     - 2.19 mV (0.55%)
     - 2.27 mV (0.57%)
   * - Mean box drift
     - 14.2 ppm/C
     - 13.8 ppm/C
   * - 1-sigma box drift
     - 12.8 ppm/C
     - 10.0 ppm/C
   * - Worst box drift
     - 59.0 ppm/C (sample 4)
     - 59.5 ppm/C
   * - Share within 50 ppm/C
     - 39 of 40
     - 99.75%

The two agree on the spread within 4%. The transistors' drift sigma is 28% above the
model's, and one sample carries most of the difference: without sample 4 the transistors give
a mean of 13.0 and a sigma of 10.7 ppm/C. The sigma of 40 samples also has a standard error of
about 11%. The transistors' mean VREF lies 0.7 mV below the model's, twice the standard error
of a 40-sample mean, while the nominal circuit and the model agree within 0.001 mV at 27 C.

The histograms below compare the two.

.. image:: img/vref27_histogram.png

.. image:: img/drift_histogram.png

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

The noise at 1 kHz by source is given below at tt and 27 C. The transistor column groups the
device contributions of the model bench's own .noise run, and the model column gives the
model's equation for each source it carries: 4kTR of each resistor and the shot noise of each
npn13G2, with the gains of the circuit's equations.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20

   * - Source at 1 kHz, tt, 27 C
     - Transistors (nV/rtHz)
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
     - 33.3
     - 34.6
   * - R4
     - 27.2
     - 28.2
   * - BJT2 shot noise
     - 22.6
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

The PSRR against frequency is shown below for the three corners.

.. image:: img/psrr.png

9 Layout
========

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
     - 70.1 by 39.0 um, 2730 um2
   * - res_array
     - 107 rppd units, 4 dummies
     - 87.6 by 115.8 um, 10139 um2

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

The sign-off in CI's clean-clone run of 2026-12-25 ran every bench of signoff/amber_ref.toml
at tt, slow, fast and the crossing, with 40 fixed-seed mismatch samples at tt for the spread and the drift over
mismatch, and the model bench at every corner. hbt_array is extracted from the GDS of
layout/draw_core.py there. res_array stays on its schematic, because the tool's extraction
leaves each rppd body as a floating net that stalls the drift bench's operating point; its own
configuration, signoff/res_array.toml, judges the drawn array and its R4/R3 ratio instead. The
curves were drawn from that run by doc/plot_curves.py and the layout images from the GDS by
doc/plot_layout.py.
