=========================
amber-ref datasheet
=========================

amber-ref is a power-gated voltage reference of 0.400 V on IHP SG13G2. It forms VREF = VBE1 +
a2·VBE2 with a2 = -0.6 at the middle trim code, set by ratios of rppd resistors. QY (BJT1) runs
at a PTAT current and BJT2 at a constant current taken from VREF itself, so the curvature of
the two base-emitter voltages cancels. It runs from 3.0 to 3.6 V over -40 to 125 C, and EN
powers it down to at most 71.9 nA at 125 C, VDD and VDDD together, and wakes it within 13.6 us. The rows of the specification
are judged untrimmed, at the middle code. A one-time trim of a2, set from two readings at 27
and 125 C, removes the tilt that process and mismatch leave (section 10).

amp_sum holds X, a tap of the string from B2 (VBE2) to VBG, at E1 (VBE1). R3 runs from B2 and
R4 to VBG, with 14 and 22 rppd units and a fine segment of 128 short taps between them. A 7-bit
code selects the tap that feeds X through a tree of switches, and the middle code gives R4/R3 =
1.5, so VBG = 2.5·VBE1 - 1.5·VBE2 there. R1 and R2 divide VBG by 2.5 down to VREF. The top
level cells/amber_ref.sp holds the block instances, the tree, a 1.0 pF cap_cmim from VBG to X,
the return resistors and estimated wire loads, the tap wires among them. The capacitor takes X
along with VBG above the pole that the tree and its wires add to the string, which keeps the
phase margin of the amp_sum loop (section 10).

Every figure below names its source. *Extracted core* means the whole circuit in ngspice with
hbt_array and res_array extracted from their drawn layout and every other block, the trim tree
among them, on its schematic with estimated wire loads. *Model* means the Python model of
model/, fitted at the same corner. Unless a row says otherwise, figures come from the
clean-clone CI run of 7af163b, which ran ``signoff run`` on each configuration in signoff/,
with the bench named in the row. Every testbench holds the code at 64 unless a row names
another.

1 Pins
======

The macro has the ten pins listed below. The xschem symbol cells/amber_ref.sym carries them
in the same order. The trim register's pins are on VDDD (section 11).

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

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
   * - VDDD
     - supply
     - 1.08 to 1.32 V, the trim register's supply; may be absent, and the macro then runs at
       the code it holds, or at the middle code 64 after VDD's power-up
   * - TCK
     - input
     - VDDD-level serial clock, rising edge active, up to 10 MHz
   * - TDI
     - input
     - VDDD-level serial data, LSB first
   * - TLD
     - input
     - VDDD-level load strobe, sampled on TCK's rising edge
   * - RSTN
     - input
     - VDDD-level reset, asserted low, asynchronous
   * - TDO
     - output
     - VDDD-level serial data out, bit 0 of the chain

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
   * - Supply VDDD
     - 1.08 to 1.32 V (1.08 V at slow and slow_hot, 1.2 V at tt and the crossing, 1.32 V at
       fast), or absent; from a source of 10 Ohm with 100 pF in the testbenches
   * - TCK, TDI, TLD, RSTN
     - VSS or VDDD, 1 ns edges through 1 kOhm in the testbenches; TCK up to 10 MHz
   * - Trim code
     - written with EN low (section 11); the analog core's testbenches drive its code lines
       CODE0 to CODE6 from VSS or VDD through 10 kOhm, at code 64 unless a row names another
   * - Load on VREF
     - MOS gates only, no DC current; the testbenches load VREF with 2 pF
   * - Process corners
     - tt (3.3 V, 27 C), slow (ss MOS, wcs rppd, cap_cmim and npn13G2, 3.0 V, -40 C),
       fast (ff MOS, bcs passives and npn13G2, 3.6 V, 125 C), the crossing of tt MOS
       with bcs npn13G2 and wcs passives (3.3 V, 27 C), and slow_hot (as slow, at 125 C)

VREF is a divider tap. A DC load of 1 uA would move it by about 120 mV, so VREF must feed MOS
gates, such as a buffer's input, and nothing else.

3 Electrical characteristics
============================

Every row of the specification and the project's own rows of the untrimmed part are given below
with the limit, the worst figure over the corners and conditions at which the row is judged,
and where that worst figure occurred. Every one of them is judged untrimmed, at the middle
code. The rows marked *own* are the project's, and *stretch* rows gate nothing. The rows of the
trim are given in section 10, and the five rows of the trim register (its self-checking bench,
its reset test and the slack and violations of its routed flow) in section 11.4.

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
     - 31.0 ppm/C
     - crossing, 3.6 V
     - extracted core
     - drift
   * - Drift at tt (stretch)
     - at most 20 ppm/C
     - 4.1 ppm/C
     - tt
     - extracted core
     - drift
   * - 1-sigma spread of VREF at 27 C
     - at most 2%
     - 0.57%
     - tt, 40 samples
     - extracted core
     - vref27
   * - Wake, EN rising to VREF within 1%, code 44 through the register
     - at most 20 us
     - 13.6 us
     - slow_hot
     - extracted core
     - wake
   * - Supply current, VDD and VDDD
     - at most 70 uA
     - 67.2 uA
     - tt
     - extracted core
     - iq
   * - Disabled current at 125 C, VDD and VDDD (stretch)
     - at most 100 nA
     - 71.9 nA, met
     - fast, 125 C
     - extracted core
     - iq
   * - Output noise at 1 kHz
     - at most 250 nV/rtHz
     - 186 nV/rtHz
     - slow, 125 C
     - extracted core
     - noise
   * - PSRR at 100 Hz
     - at least 50 dB
     - 80.2 dB
     - fast
     - extracted core
     - psrr
   * - VREF after EN rises, tt, code 44
     - 0.25 to 0.60 V
     - 0.3939 V
     - tt
     - extracted core
     - wake
   * - VREF after EN rises, code 44
     - 0.25 to 0.60 V
     - 0.3896 to 0.3975 V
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
     - 79.8 deg
     - slow
     - extracted core
     - stability
   * - Phase margin, amp_sum loop
     - at least 45 deg
     - 65.2 deg
     - slow
     - extracted core
     - stability
   * - Phase margin, amp_sum loop at fast MOS and -40 C (own)
     - at least 45 deg
     - 61.0 deg
     - fast, -40 C
     - extracted core
     - stability
   * - Phase margin, gm_ref loop
     - at least 45 deg
     - 73.8 deg
     - slow
     - extracted core
     - stability
   * - Model against transistors, VREF from -40 to 125 C
     - at most 0.5 mV
     - 0.059 mV
     - fast
     - model and extracted core
     - model
   * - Drift over mismatch, every sample (own, stretch)
     - at most 50 ppm/C
     - 60.3 ppm/C, not met
     - crossing, sample 4 of 16
     - extracted core
     - trim, untrimmed run
   * - 1-sigma drift over mismatch (own, stretch)
     - at most 8 ppm/C
     - 17.1 ppm/C, not met
     - crossing, 16 samples
     - extracted core
     - trim, untrimmed run
   * - Wake after 1 us EN low (own)
     - at most 20 us
     - 11.9 us
     - slow_hot
     - extracted core
     - wake
   * - Wake after 10 us EN low (own)
     - at most 20 us
     - 13.6 us
     - slow_hot
     - extracted core
     - wake
   * - Lowest E1 after an EN edge (own)
     - at least -100 mV
     - -20.8 mV
     - fast
     - extracted core
     - wake
   * - Recovery after a 10 us supply ramp (own)
     - at most 20 us
     - 12.3 us
     - slow_hot
     - extracted core
     - supply
   * - Recovery after a dip to 1.0 V (own)
     - at most 20 us
     - 1.93 us
     - slow_hot
     - extracted core
     - supply
   * - BJT2 leakage at 125 C, share of IC2 at the corner's R5 (own)
     - at most 0.5%
     - 0.525%, not met
     - slow, slow_hot and the crossing
     - device bench
     - dev_leak

At the crossing the four loops have 72.9, 84.5, 68.0 and 76.5 degrees (PTAT, amp_vbe2, amp_sum
and gm_ref), none of them the worst.

The two supply-current rows count VDD and VDDD together. Their figures come from ``signoff
sim`` of the iq testbench at 4e2a665 at the five corners, after the VDDD power-on reset was
changed (section 11.3), and every other figure of the table from the run of 7af163b.

The drift rows over mismatch take the untrimmed run of the trim search, which is the drift
testbench with its check wakes at the middle code, over 16 samples at tt and 16 at the
crossing. Every drift sweep, at each corner and in each of the 32 samples, meets its settled
wakes at -40, 27 and 125 C within 0.00010 mV, and its largest second difference is 0.018 mV
against the project's bound of 0.1 mV. At tt every one of the 16 samples stays within 50 ppm/C
(worst 44.0 ppm/C, sample 7, sigma 11.6 ppm/C), and 2 of 16 at the crossing do not. The two
drift-over-mismatch rows stay unmet after three recorded trades of instance counts (*Derivation
of a2, the density ratio and VREF*, section 9). They are stretch rows of the untrimmed part,
and the trim of section 10 brings every sample within 4.9 ppm/C.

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
   * - VREF at the middle code, after a 1 ms VDD ramp (V)
     - 0.4002
     - 0.4021
     - 0.3984
     - 0.3968
     - 0.4031
   * - VREF at code 44, after the register's write and EN (V)
     - 0.3939
     - 0.3975
     - 0.3896
     - 0.3905
     - 0.3944
   * - Drift at 3.0 / 3.6 V, extracted core (ppm/C)
     - 4.0 / 4.2
     - 15.0 / 14.8
     - 13.7 / 13.9
     - 30.7 / 31.0
     - 15.0 / 14.8
   * - Drift at the corner's supply, model (ppm/C)
     - 3.7
     - 14.6
     - 13.8
     - 31.1
     - 14.6
   * - Model against extracted core (mV)
     - 0.050
     - 0.041
     - 0.060
     - 0.048
     - 0.041
   * - Wake at code 44 (us)
     - 10.0
     - 12.1
     - 7.1
     - 11.3
     - 13.6
   * - Noise at 1 kHz, 125 C (nV/rtHz)
     - 179
     - 186
     - 
     - 
     - 

The untrimmed drift over mismatch at each corner is given below, with the extracted core's 16
samples of the trim bench beside the model's 2000 draws. The samples run at tt and at the
crossing, and the model draws at every corner with the offset and area spreads that its own
mismatch runs measure there. The model's draws at slow_hot and fast are wider than at tt,
because the amplifier offsets, which the model measures at the corner's own temperature, grow
at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Figure
     - tt
     - slow
     - fast
     - crossing
     - slow_hot
   * - Extracted core, 16 samples: mean / sigma (ppm/C)
     - 16.5 / 11.6
     - 
     - 
     - 26.4 / 17.1
     - 
   * - Extracted core: worst, samples above 50 ppm/C
     - 44.0, 0 of 16
     - 
     - 
     - 60.3, 2 of 16
     - 
   * - Model, 2000 draws: mean / sigma (ppm/C)
     - 15.1 / 10.9
     - 17.0 / 11.5
     - 22.9 / 16.4
     - 31.9 / 16.8
     - 23.1 / 17.5
   * - Model: worst (ppm/C), share above 50 ppm/C
     - 66.7, 0.8%
     - 67.5, 1%
     - 83.5, 7.8%
     - 83.1, 15%
     - 111.1, 7.8%

The supply current across temperature is given below, from the operating points of the noise
and PSRR benches and the transients of the iq bench, extracted core. It follows the PTAT
currents, so it rises by about 70% from -40 to 125 C. The supply-current row judges tt at 27 C
only. The VDDD pin adds at most 0.08 uA to these figures (iq bench at 4e2a665, every corner).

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
     - 80.1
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
start-up off. The current of VDD and VDDD together at 125 C then falls to 21.4 to 71.9 nA, the
highest at fast (iq bench, ``signoff sim`` at 4e2a665), which meets the stretch row of 100 nA.
The VDDD power-on reset draws 19.8 to 60.0 nA of it whatever EN does, and the hold latches of
the trim code leak about 5 nA from VDD. Because E1 and BZ are discharged, a short EN-low pulse
leaves no charge that could hide the zero-current state from the start-up. The wake after 1 us and after 10 us of EN low is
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
     - 11.1
   * - I2 charges C2, B2 (VBE2) settled
     - 10.8
     - 12.3
   * - VREF settled
     - 12.1
     - 13.6

The first stage is the longest. After power-down the PTAT loop amplifier's output NB starts
from VSS and climbs to its working level through its 2.4 pF compensation, and the PTAT current
stays below its final value until it arrives (wake runs at slow outside CI). VREF overshoots
toward VBE1 while B2 is still low, to 0.57 V at tt and 0.60 V at slow at code 44, before it
settles. As
the start-up's kick turns the PTAT mirror on, a 0.1 pF capacitor from the kick line puts the
charge that the mirror's channels draw into E1, so E1 stays within 21 mV of VSS on every EN
edge at every corner (row e1_low). The last stage, from B2 settled to VREF settled, grew from
1.2 and 0.6 us to 1.4 and 1.3 us at slow and slow_hot when the tap wires were added and the
capacitor from VBG to X grew to 1.0 pF (clean-clone runs of a7b633b and 36bc76f), and is
1.3 us at both with code 44 written through the register. The wake curve below shows E1, B2
and VREF at slow: the record starts with EN high at code 44, EN falls, and the register's write
comes before the first rising edge.

.. image:: img/wake.png

6 Temperature behaviour
=======================

The curves below give VREF against temperature at tt, slow and fast, from the drift bench
(extracted core, solid) with the model's prediction over them (dashed). Each corner's curve is
mostly a tilt, set by the npn13G2 and rppd corners, with little curvature left.

.. image:: img/vref_temperature.png

BJT2 runs from 0.68 V at -40 C down to 0.37 V at 125 C (trim_range bench, extracted core, over
the five corners), below the VBE range of 0.65 to 0.96 V for which the kit's npn13G2 card is
fitted. Every untrimmed drift figure therefore rests on the card's XIS and EA extrapolated
outside the fit (*Derivation of a2, the density ratio and VREF*, section 6). Silicon may tilt
differently, which the trim of section 10 corrects, because it reads each part at 27 and 125 C.

The model solves the circuit's equations at each temperature. Its parameters come from its own
device and block sweeps at the same corner: the npn13G2 VBE equation fitted for each role (QY,
QZ, BJT2) with finite beta, QY's self-heating and BJT2's substrate leakage, r(T) of the rppd
unit and of the tap with TC1 and TC2, and the offsets and mirror ratios of the blocks. The
resistor ratios follow from the counts of units and taps with the fitted resistance of each,
and the block sweep confirms R4/R3 within 172 ppm and R1/R2 within 48.9 ppm over temperature at
every corner. The model meets the transistors within 0.040 to 0.059 mV from -40 to 125 C at
every corner. Two systematic terms are given below at tt, from the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Term (model, tt)
     - VREF
     - Box drift
   * - QY self-heating, 79 mK at 27 C
     - -0.11 mV at 27 C
     - +0.51 ppm/C
   * - BJT2 substrate leakage
     - +0.068 mV at 125 C
     - -0.12 ppm/C

7 Mismatch and yield
====================

The spread and the untrimmed drift over mismatch are given below, with the model's 2000 draws
beside the samples of the extracted core, 40 at tt for VREF (vref27 bench) and 16 at tt and 16
at the crossing for the drift (trim bench, untrimmed run). The model draws the area of every
npn13G2 instance, every rppd unit and tap, the offsets of amp_sum, of the PTAT loop amplifier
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
     - 400.85 mV
     - 400.24 mV
     -
     - 396.80 mV
   * - 1-sigma VREF at 27 C
     - 2.27 mV (0.57%)
     - 2.49 mV (0.62%)
     -
     - 2.47 mV (0.62%)
   * - Mean box drift
     - 16.5 ppm/C
     - 15.1 ppm/C
     - 26.4 ppm/C
     - 31.9 ppm/C
   * - 1-sigma box drift
     - 11.6 ppm/C
     - 10.9 ppm/C
     - 17.1 ppm/C
     - 16.8 ppm/C
   * - Worst box drift
     - 44.0 ppm/C (sample 7)
     - 66.7 ppm/C
     - 60.3 ppm/C (sample 4)
     - 83.1 ppm/C
   * - Share above 50 ppm/C
     - 0 of 16
     - 0.8%
     - 2 of 16
     - 15%

The two agree on the spread of VREF within 9%, inside the standard error of about 11% of a
40-sample sigma, and on the sigma of the drift within 6% at tt and 2% at the crossing, inside
the standard error of about 18% of a 16-sample sigma. The mean drift of the samples lies 1.4
ppm/C above the model's at tt and 5.4 ppm/C below it at the crossing, 0.5 and 1.3 times the
standard error of a 16-sample mean. The extracted core's mean VREF at tt lies 0.61 mV above the
model's, about 1.7 times the standard error of a 40-sample mean. The spread is taken at tt
only, as its row requires.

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
     - 11.2% an instance
     - 2.11
     - 17.7
   * - BJT2 area, 8 instances
     - 11.2% an instance
     - 0.59
     - 5.0
   * - QZ area, 8 instances
     - 11.2% an instance
     - 0.24
     - 2.0
   * - rppd units, every resistor
     - 0.23% a unit
     - 0.19
     - 0.7
   * - rppd taps of the fine segment
     - 0.73% a tap
     - 0.01
     - 0.1
   * - amp_sum offset
     - 1.01 mV
     - 0.98
     - 0.3
   * - PTAT loop amplifier offset
     - 2.27 mV
     - 0.52
     - 0.2
   * - gm_ref offset
     - 3.04 mV
     - 0.11
     - 0.9
   * - PTAT mirror, 24:1
     - 0.31%
     - 0.10
     - 0.8
   * - I2 mirror, 10:1
     - 0.55%
     - 0.08
     - 0.7

QY's area draw dominates both, as the architecture expected. Its VREF term is proportional to
temperature, so it is a drift slope that no corner run shows, and the trim of section 10
removes it part by part.

8 Noise and supply rejection
============================

The output noise density is shown below at tt and slow, at both ends of the temperature range.

.. image:: img/noise.png

The noise at 1 kHz by source is given below at tt and 27 C, at the middle code. The
extracted-core column groups the device contributions of the model bench's own .noise run, and
the model column gives the model's equation for each source it carries: 4kTR of each resistor
and the shot noise of each npn13G2, with the gains of the circuit's equations. The model counts
each tap of the fine segment with the string it belongs to at the middle code, so R3, R4 and
the taps share a row.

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
   * - R3, R4 and the taps of the fine segment
     - 42.9
     - 44.6
   * - BJT2 shot noise
     - 22.7
     - 23.4
   * - gm_ref
     - 19.0
     - not modelled
   * - trim tree
     - 14.2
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
     - 148
     -

The PSRR against frequency is shown below for tt, slow and fast. It is lowest at fast, 80.2 dB
at 100 Hz, and above 90 dB at the other corners.

.. image:: img/psrr.png

9 Layout and integration
========================

The two arrays of the core are drawn by layout/draw_core.py from the kit's own cells, each
common-centroid inside dummies and a substrate-tie ring, and each passes the kit's DRC and
matches its schematic in its own sign-off configuration. The trim tree is not drawn yet and is
simulated on its schematic, with estimated wires. Its floorplan places it in four quarters of 32
codes, one outside each corner of res_array where those taps leave the array, with the level 6
switches at the middle of the bottom and top edges and the last level and the code-line buffers
at the middle of the left side. The longest route that the floorplan allows to each tap net,
inner node and code line is carried as a capacitance (cells/gen_trim_tree.py): 4.0 to 11.5 fF a
tap net, 9.8 fF on each node of level 6 and 48 fF on each code line of bits 0 to 4. The tree
must be drawn with no longer routes.

.. list-table::
   :header-rows: 1
   :widths: 16 34 24

   * - Array
     - Devices
     - Size
   * - hbt_array
     - 3 QY, 8 QZ, 8 BJT2, 26 dummies
     - 71.30 by 42.95 um, 3062.3 um2
   * - res_array
     - 103 rppd units and 4 dummies, 128 taps and 8 tap dummies
     - 95.25 by 163.85 um, 15606 um2

res_array holds its 103 units in six strings between two bands of taps, one above and one below
the unit rows, each band turned by 180 degrees against the other. The taps leave the array on
Metal2 tracks at its sides, and no Metal3 runs over a film (*Tap exits beside the tap films of
res_array*, doc/failures).

Every ground return that carries signal current leaves its array on a port of its own. A drop
in a return moves VREF with the weight given below, and the resistance is the drawn figure that
layout/draw_core.py prints, with the kit's typical sheet and via resistances.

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
     - 9.3 Ohm
   * - VSSR2
     - R2's foot, res_array
     - 2.0 uA
     - 1
     - 6.9 Ohm
   * - VSSR5
     - R5's foot, res_array
     - 1.46 uA
     - below 0.05
     - 7.7 Ohm
   * - VSS
     - substrate-tie rings, dummies, substrate and bulk terminals
     -
     -
     -

The integrator joins the five return ports and VSS at one star point where VSS enters the
macro, with no other current on the wires from the star point to the arrays. The top level
cells/amber_ref.sp models those wires with estimated resistors of 0.31 Ohm for VSSQY and 1 to 3
Ohm for the others. With them the weighted drops add about 0.03 mV to VREF and change the drift
by less than 0.2 ppm/C, and ten times the resistance moves VREF by 0.33 mV (drift runs outside
CI before the fine segment was added, *Derivation of a2, the density ratio and VREF*, section
10). The sign-off's extraction gives the wiring of an npn13G2 no resistance, so
cells/amber_ref.sp adds hbt_array's drawn returns to its two resistors, and signoff/pending
lists the tool's gap.

.. image:: img/hbt_array.png

.. image:: img/res_array.png

10 Trim of a2
=============

A one-time trim of a2 sets the tilt of each part at test. The rows of sections 3 to 9 are
judged untrimmed at the middle code and do not rely on it. The trim removes what no instance
count can, the drift slope of QY's area draw and the tilt of the corners, and it measures the
part where the model only extrapolates the npn13G2 card.

10.1 Knob
---------

R3 and R4 meet in a fine segment of 128 taps, each an rppd 2 um wide and 2.75 um long, from
T128 at R3's end through T127 to T1 down to T0 at R4's end. The code c selects tap Tc, so R3
holds 14 units and 128 - c taps, and R4 holds 22 units and c taps. With ρ the resistance of a
tap over that of a unit,

.. math::

   k(c) = \frac{R_4}{R_3} = \frac{22 + c\,\rho}{14 + (128 - c)\,\rho}, \qquad
   a_2 = -\frac{k}{1 + k},

and the middle code 64 gives k = 1.5 for ρ = 1/32. A higher code raises k, VREF and the slope.
The model fits a tap of 390.4 Ohm at 27 C with a TC1 of 70 ppm/K, against 164 ppm/K of the
unit, so ρ is 0.031217 at 27 C (model bench, tt).

The selected tap reaches X, amp_sum's inverting input, through a binary tree of 254 sg13_hv
NMOS switches (w = 1 um, l = 0.45 um), seven in series on every selected path, bit 0 at the
taps and bit 6 at X. Each code pin drives an inverter, whose output and that of a second
inverter drive the switch gates. The path ends on a gate, so no switch carries DC current, and
the tree draws no static current.

10.2 Step and range
-------------------

The rows of the knob are given below, extracted core at 27 C. trim_step runs the codes on both
sides of every code carry (0 to 8, 15 and 16, 31 and 32, 63 to 65, 95 and 96, 126 and 127), 14
adjacent pairs, at tt only, because the order of the taps is set by wiring that no corner
changes. trim_range runs the end codes and the middle at every corner. Each VREF step at 27 C
is turned into a change of the end-to-end slope through the drift of VBE1 - VBE2 over
temperature, which the same benches sweep at the middle code.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14 14

   * - Row
     - Limit
     - Figure
     - Where
     - Bench
   * - Smallest VREF step between adjacent codes (trim_monotonic)
     - at least 0 mV
     - 0.266 mV
     - tt
     - trim_step
   * - Largest code step as a change of slope (trim_step)
     - at most 5 ppm/C
     - 4.31 ppm/C
     - tt
     - trim_step
   * - Slope range on either side of the middle code (trim_range)
     - at least 100 ppm/C
     - 143 ppm/C
     - slow
     - trim_range

The steps run from 0.266 to 0.423 mV, 0.301 mV on average, and a mean step changes the slope by
3.07 ppm/C. The step grows with the code, because k is not linear in the tap, and half of the
largest step leaves a mis-trim of at most 2.2 ppm/C. The tests of cells/trim_tree.sp follow
every one of the 128 codes to its tap, and the planted fault that swaps CODE0 and CODE1 at the
tree fails trim_monotonic.

VREF at the end codes and the slope that they add at each corner are given below (trim_range
bench, extracted core, 27 C, at the corner's supply).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - crossing
     - slow_hot
   * - VREF at code 0 / 64 / 127 (mV)
     - 381.2 / 400.2 / 423.9
     - 388.1 / 402.1 / 419.7
     - 372.0 / 398.4 / 431.3
     - 377.9 / 396.8 / 420.3
     - 377.0 / 403.1 / 435.5
   * - Slope change at code 0 / 127 (ppm/C)
     - -193 / +241
     - -143 / +178
     - -271 / +336
     - -194 / +241
     - -264 / +326

The range is narrowest at slow. The model at tt puts VREF at 381.3, 400.3 and 423.9 mV and the
least-squares slope at -195, -3.0 and +209 ppm/C at codes 0, 64 and 127. It meets the
transistors within 0.107 mV at code 0 and 0.076 mV at code 127 over -40 to 125 C at every
corner (model bench).

10.3 Procedure
--------------

The code is set from two readings at the middle code. With EN high, VDD at 3.3 V and the code
at 64, VREF is read after a soak at 27 C (V27) and after a soak at 125 C (V125). The code is

.. math::

   c = \mathrm{round}\; c\!\left(1.5 - \frac{(V_{125} - V_{27}) - 0.117\ \mathrm{mV}}
   {25.794\ \mathrm{mV}}\right), \qquad
   c(k) = \frac{k\,(14 + 128\,\rho) - 22}{(1 + k)\,\rho}, \qquad \rho = 0.031217,

rounded to the nearest integer and clipped to 0 to 127 (model/trim.py, two_temperature_code).
The constants are those of the model's nominal part at tt on the schematic (*Derivation of a2,
the density ratio and VREF*, section 11.2). A tester cannot know a part's corner, so the same
constants serve every corner. The test time is two soaks and two readings, with no reading at
another code. One code step is about 0.13 mV of the difference, so an error of 20 uV in the
difference costs about 0.5 ppm/C.

VREF has a source resistance of 120 kOhm, which rises by about 1.6% from 27 to 125 C, so the
meter's input resistance Rin loads the two readings unequally. The difference moves by about
0.4 V x 120 kOhm x 0.016 / Rin: 7.7 uV with 100 MOhm (0.06 of a step), 77 uV with 10 MOhm and
0.77 mV with 1 MOhm, six steps. VREF must therefore be read with a meter of at least 100 MOhm
input resistance or through a buffer of at least that input resistance and an offset that does
not change between the soaks (hand arithmetic, not simulated).

The code is written through the serial port with EN low, and EN is raised after it, so the part
wakes as in section 5 (section 11 gives the protocol). The macro takes the code on its VDD side
only while EN is low, so a write while it is enabled moves nothing.

A trim at 27 C alone (model/trim.py, one_temperature_code) is not used. It reads the offsets of
amp_sum and of the PTAT loop amplifier as tilt and leaves 28.1 to 33.5% of the model's draws
above 10 ppm/C (section 10.5).

10.4 Effects of the tree
------------------------

The effects of the tree are given below at the end codes, where they are largest.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 16 14 12

   * - Row
     - Limit
     - Figure
     - Where
     - Source
     - Bench
   * - Phase margin, amp_sum loop, codes 0 and 127 (pm_sum_trim)
     - at least 45 deg
     - 64.1 deg
     - slow, code 0
     - extracted core
     - stability_trim
   * - Phase margin, amp_sum loop, fast MOS and -40 C, middle code (pm_sum_cold)
     - at least 45 deg
     - 61.0 deg
     - fast, -40 C
     - extracted core
     - stability
   * - Phase margin, amp_sum loop, fast MOS and -40 C, codes 0 and 127 (pm_sum_trim_cold)
     - at least 45 deg
     - 60.3 deg
     - fast, -40 C, code 0
     - extracted core
     - stability_trim
   * - Noise at 1 kHz, codes 0 and 127 (noise_trim)
     - at most 250 nV/rtHz
     - 209 nV/rtHz
     - slow, 125 C, code 127
     - extracted core
     - noise
   * - X against its tap from the tree's leakage, codes 0, 64 and 127 (tree_leakage)
     - at most 100 uV
     - 2.1 uV
     - slow, 125 C
     - device bench
     - dev_tree
   * - Supply current by code
     -
     - 67.1 and 67.2 uA at codes 0 and 64
     - tt
     - extracted core
     - stability

The tree and the wires of its 128 tap nets hang about a picofarad on the string. The tap wires
are estimated from a floorplan of the tree in four quarters beside res_array's corners, where
the taps leave the array, at the kit's Metal2 capacitance and at least 4 fF a net
(cells/gen_trim_tree.py), and the tree's inner nodes and code lines carry theirs too. With the
0.25 pF capacitor from VBG to X of the first trim, that load left the amp_sum loop 38.6 degrees
at fast MOS and -40 C, where its gain-bandwidth is highest. A 1.0 pF cap_cmim from VBG to X
carries X along with VBG above the string's pole and leads it (*Tap wires and the amp_sum loop
in the cold*, doc/failures). With it the margin is 65.2 to 70.8 degrees at the middle code over
the five corners and 64.1 to 75.9 degrees at the end codes (bench stability_trim, the stability
bench with the amp_sum loop alone). The worst case lies at fast MOS and -40 C, which no corner
of the lock reaches, and two rows of the project's own hold it there: 61.0 degrees at the middle code and
60.3 degrees at code 0. In the crossing runs, 3.0 V in the cold gave about half a degree more
than 3.6 V (doc/crossings.rst).

An end code changes the weight of VBE1 and with it amp_sum's noise gain, so at slow and 125 C
the noise is 169 and 209 nV/rtHz at codes 0 and 127 against 186 nV/rtHz at the middle code. The
leakage of the switches at 125 C is the only current that the tree puts into the string. The
tree draws no static current, and the supply current moves with the code only because the
currents taken from VREF follow it.

10.5 Trimmed drift
------------------

The drift after trim is given below at every corner, the model's 2000 draws beside the
transistors. The model bench applies each procedure to its draws at the corner with each part's
own readings, taken as exact, and the constants of section 10.3, and it takes the box drift
from -40 to 125 C at the computed code. The model's untrimmed drift is given in section 4. The
trim search (trim bench) does the same on the extracted core for 16 mismatch samples at tt and
16 at the crossing. It reads each sample's untrimmed drift sweep at 27 and 125 C, at 3.3 V,
computes the code as model/trim.py does, and sweeps the sample again at that code. ``make
trim`` ran the same search over 40 samples at every corner outside CI, at a7b633b, and
recorded it in doc/trim.rst; its rows are the last three of the table. All 200 parts end
within 5.8 ppm/C, with codes 44 to 82, and 23 of them ran their sweeps or wakes again as
the trim search's fallbacks provide. slow and slow_hot differ only in the corner's
temperature, which the search sweeps, so they give the same parts.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - crossing
     - slow_hot
   * - Model, untrimmed: share above 10 ppm/C
     - 60%
     - 66.3%
     - 73.2%
     - 89.5%
     - 72.3%
   * - Model, 27 C only: mean / sigma (ppm/C)
     - 8.1 / 5.5
     - 7.7 / 5.3
     - 8.6 / 5.7
     - 8.4 / 5.4
     - 8.4 / 5.9
   * - Model, 27 C only: worst (ppm/C), share above 10 ppm/C
     - 32.9, 31.3%
     - 31.8, 28.1%
     - 33.2, 32.9%
     - 31.9, 31.6%
     - 35.5, 33.5%
   * - Model, 27 and 125 C: mean / sigma (ppm/C)
     - 2.4 / 0.4
     - 2.1 / 0.3
     - 2.5 / 0.5
     - 2.8 / 0.6
     - 2.2 / 0.4
   * - Model, 27 and 125 C: worst (ppm/C), share above 10 ppm/C
     - 4.2, 0%
     - 3.1, 0%
     - 7.0, 0%
     - 5.8, 0%
     - 6.8, 0%
   * - Model, 27 and 125 C: codes
     - 42 to 80
     - 42 to 72
     - 35 to 88
     - 51 to 88
     - 25 to 80
   * - Extracted core, CI, 16 samples: mean / sigma (ppm/C)
     - 3.3 / 0.8
     - not in CI
     - not in CI
     - 3.2 / 0.7
     - not in CI
   * - Extracted core, CI, 16 samples: worst (ppm/C), samples above 10 ppm/C
     - 4.7, 0 of 16
     - not in CI
     - not in CI
     - 4.9, 0 of 16
     - not in CI
   * - Extracted core, CI, 16 samples: codes
     - 49 to 73
     - not in CI
     - not in CI
     - 59 to 82
     - not in CI
   * - Extracted core, make trim, 40 samples: mean / sigma (ppm/C)
     - 3.1 / 0.7
     - 2.8 / 0.7
     - 3.0 / 0.7
     - 3.3 / 0.8
     - 2.8 / 0.7
   * - Extracted core, make trim, 40 samples: worst (ppm/C), samples above 10 ppm/C
     - 4.7, 0 of 40
     - 5.0, 0 of 40
     - 4.6, 0 of 40
     - 5.8, 0 of 40
     - 5.0, 0 of 40
   * - Extracted core, make trim, 40 samples: codes
     - 49 to 73
     - 44 to 68
     - 53 to 77
     - 59 to 82
     - 44 to 68

The rows of the trimmed part are given below, from the same 32 samples (trim bench, extracted
core). They judge the part after the procedure of section 10.3, and no row of section 3 depends
on them.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 20 14

   * - Row
     - Limit
     - Figure
     - Where
     - Bench
   * - Box drift after trim, every sample (trim_drift)
     - at most 10 ppm/C
     - 4.9 ppm/C
     - crossing, sample 2 of 16
     - trim
   * - Trim code of every sample (trim_code_margin)
     - 4 to 123
     - 49 to 82
     - tt and crossing
     - trim
   * - Largest second difference of the trimmed sweep (trim_smooth)
     - at most 0.1 mV
     - 0.019 mV
     - crossing, sample 3 of 16
     - trim

After trim the samples lie 2.1 to 4.9 ppm/C, against 2.8 to 60.3 ppm/C untrimmed. Their mean is
0.9 ppm/C above the model's at tt and 0.4 ppm/C above it at the crossing, and their sigma is
0.8 and 0.7 ppm/C against the model's 0.4 and 0.6 ppm/C. The codes stay at least 45 steps from
either end, so the range of section 10.2 leaves room for tilts well beyond those of the
samples.

The VREF of four parts before and after the two-temperature trim is shown below, samples 1 and
2 at tt and at the crossing (trim bench, extracted core).

.. image:: img/trim_temperature.png

11 Trim register
================

The trim code is written through a serial port on VDDD into the trim register, rtl/trim_reg.sv,
a seven-bit shift register (the chain) and a shadow register of the kit's standard cells. The
shadow register drives the code lines CODE0 to CODE6 at VDDD level. On the VDD side, each code
line enters a level-shifting latch (cells/level_up.sp, level_up_set.sp for bit 6), which takes
the line's level only while EN is low and holds it while EN is high. The latches drive the
tree, so the code in effect changes only while the macro is disabled. EN reaches the register
as EN_D through two sg13_hv inverters on VDDD (cells/level_down.sp), and a level detector on
VDDD (cells/por_vddd.sp) gives the register its power-on reset PORN.

11.1 Registers
--------------

The register's state is listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Register
     - Bits
     - Behaviour
   * - chain
     - 7
     - shifts toward bit 0 on every TCK rising edge with TLD low, taking TDI into bit 6;
       TDO is bit 0; cleared by RSTN low or PORN low
   * - shadow
     - 7
     - loads the chain on a TCK rising edge with TLD high and EN low; set to 64 by PORN low,
       and by RSTN low only while EN is low
   * - hold latches
     - 7
     - on VDD, take the shadow register's code while EN is low and VDDD is present; power up
       at 64 whatever VDDD does

11.2 Protocol
-------------

A code is written with EN low. RSTN is held high, the code is shifted in LSB first with seven
TCK rising edges, and TLD is held high over an eighth rising edge, which loads the shadow
register. The hold latches follow within 26 ns at the slowest corner (ss, 125 C, schematic), and
EN may rise from 100 ns after that edge. With EN high, TLD over a TCK rising edge does not load
the shadow register but captures it into the chain, whose bit 0 then appears on TDO, and six
more rising edges with TLD low shift bits 1 to 6 out. The chain's old contents also come out on
TDO while a new code is shifted in, so a host can check every write. RSTN with EN high clears
only the chain. The timing of the port is given below, for TCK at 10 MHz, the rate at which the
routed register is timed (section 11.4).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Parameter
     - Min
     - Max
   * - TCK period
     - 100 ns
     -
   * - TDI and TLD valid after a TCK rising edge, for the next edge
     -
     - 30 ns
   * - TDO valid after a TCK rising edge
     -
     - 70 ns
   * - TLD's load edge to EN rising
     - 100 ns
     -
   * - EN edge to a TLD edge of TCK
     - 1 us
     -

EN_D is not synchronised to TCK, so a TLD edge must keep 1 us from any EN edge. The diagram
below is drawn from the register's self-checking testbench: code 44 is shifted in, loaded with
EN_D low, and captured and read back with EN_D high.

.. image:: img/trim_reg_timing.png

11.3 Power-on and loss of VDDD
------------------------------

At VDD's power-up the hold latches take the middle code whatever VDDD does, because each latch
powers up in a set state (bit 6) or a clear one (bits 0 to 5) from two capacitors and a pair of
off devices, with no bias current. While VDDD is absent the latches hold, so the macro runs at
the code it holds. When VDDD comes up, the detector releases PORN at 0.58 to 0.97 V (rising),
over the corners and temperatures of the hold latch's runs (schematic, benches/trim_hold), and
the shadow register starts at 64. The falling threshold, 0.37 to 0.84 V over the same runs,
holds on a slow fall. Dips of VDDD to 0.3 to 0.45 V for 1 to 3 us asserted PORN at every one of
those corners, but the register's flip-flops were not simulated through them, and a reset
asserted while VDDD is that low need not leave them cleared. After any dip of VDDD below 1.08 V,
the host must therefore write the code again before EN next falls, as a digital side does when
it loads its trims at boot. Until then the code in effect stays, and at the next EN low the
latches take whatever the register holds. The detector senses with a short load while PORN is
low and with one six times longer once released, so it draws 20 to 46 nA from VDDD at 1.08 V and
34 to 74 nA at 1.32 V (por bench), and 19.8 to 60.0 nA in the macro at 125 C (iq bench). The VDD
side draws leakage only: 4.7 nA at ff and 125 C for the seven latches and the level-down at the
middle code, 9.2 nA at code 63, whose latches all hold the state opposite their preset.

The macro's own benches check these rules at every corner, with the register's RTL in ngspice
through d_cosim (Icarus) and its outputs bridged with 0.1 ns edges and 2 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 44 16 16 12

   * - Row
     - Limit
     - Figure
     - Bench
   * - Code after VDDD's power-on reset and RSTN (code_after_reset)
     - 64
     - 64
     - wake
   * - Code after code 44 is shifted in and loaded with EN low (code_written)
     - 44
     - 44
     - wake
   * - VREF at code 44 through the register against the operating point at code 44 (code_vref)
     - at most 0.1 mV
     - 0.00003 mV
     - wake
   * - VREF change while code 82 is shifted in and TLD pulsed with EN high (hold_tld)
     - at most 0.1 mV
     - 0.000001 mV
     - hold
   * - VREF change through an RSTN pulse with EN high (hold_rstn)
     - at most 0.1 mV
     - 0.0000001 mV
     - hold
   * - VREF change while VDDD is at 0 V for 10 us, EN high (hold_vddd_dip)
     - at most 0.1 mV
     - 0.000001 mV
     - hold
   * - VREF after a 10 us VDD ramp with EN high, VDDD at 0 V or 10 us late, against the middle
       code's (powerup_middle)
     - at most 0.1 mV
     - 0.00000002 mV
     - powerup

11.4 Logic and layout
---------------------

The register is checked by a self-checking testbench in Icarus around a reference model, with
directed, fixed-seed random and readback writes, TLD, RSTN and TCK activity while EN_D is high,
and RSTN in the middle of a shift (benches/trim_reg_tb.sv), and by a reset test that counts
unknown outputs after the resets and before any clock (benches/trim_reg_reset_tb.sv). A planted
fault, the shadow register obeying TLD while EN_D is high, fails the first. The kit's stock
OpenROAD flow places and routes it with TCK at 10 MHz and a 5% derate (flow/run_flow.sh). Its
figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 24

   * - Figure
     - Value
   * - Mismatches against the reference model (logic_bench)
     - 0
   * - Unknown outputs after reset (logic_reset)
     - 0
   * - Standard cells, of which flip-flops
     - 78, 14
   * - Cell area
     - 1302.7 um2
   * - Block size
     - 96.68 by 96.68 um
   * - Setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - 67.62 and 68.89 ns
   * - Hold slack, slow and fast
     - 0.400 and 0.134 ns
   * - Routing, DRC, antenna and timing violations (flow_violations)
     - 0

The kit's KLayout DRC of the block also flags 15 markers of its density and coverage rules,
which apply to a whole chip after its metal fill and not to a block of 97 um. The flow bench
prints their count (drc_density_markers) and does not add it to the violations, so those rules
are waived for the block and must be met at the chip level. The routed block is shown below.

.. image:: img/trim_reg_layout.png

12 Sources of the figures
=========================

The clean-clone CI run of 7af163b ran the CI job .ci/run in a fresh clone with an empty HOME on
8 cores on 2026-12-26. It took 1689 s (28.2 minutes), within the specification's 30 minutes,
and the sign-off's processes 11,040 CPU seconds. It ran every bench of signoff/amber_ref.toml
at tt, slow, fast, the crossing and slow_hot, with 40 fixed-seed mismatch samples at tt for the
spread, the trim search over 16 samples at tt and 16 at the crossing for the untrimmed and the
trimmed drift over mismatch, the model bench with its mismatch runs and 2000 draws at every
corner, the trim register's Icarus testbenches and the kit's OpenROAD flow on it. The wake,
hold, power-up, iq and startup testbenches run the macro with the register's RTL in ngspice
through d_cosim. ngspice ran under KLU with a 100 TOhm shunt from every node to ground, which
moves VREF by under 1 uV, except the noise bench and the model's noise deck, which need Sparse.
Where KLU still found no operating point, the trim search ran the part's sweeps again under
Sparse, as it did in four of its 32 parts, and the model bench would run its deck again, which
it needed nowhere in this run (*Operating points under KLU, and the time of the sign-off*, doc/failures). Both
arrays are extracted from the GDS of layout/draw_core.py there. res_array is simulated through
the project's netlist of its extraction, which moves each rppd film's capacitance onto its
unit's or tap's terminals and so counts the body capacitance twice, pessimistic for phase
margin by about 6 degrees and neutral for every DC figure (*Floating rppd films in the
extracted res_array*, doc/failures).

The run ended SIGNOFF OPEN for amber_ref: every row that gates the sign-off was met but
bjt2_leakage, which stands open in signoff/pending with the stretch rows, the four planted
faults were caught, and both array configurations, hbt_array and res_array, ended SIGNOFF PASS.
Only SIGNOFF PASS signs a configuration off, so the macro is not signed off. Figures that a row
names with another run, such as the crossings (doc/crossings.rst) and the long trim search
(doc/trim.rst), come from that run. The supply-current figures, VDD and VDDD together, come
from ``signoff sim`` of the iq testbench at 4e2a665, and the power-on reset's own figures from
``make trim_hold`` (benches/trim_hold/RESULTS.rst).

The curves were drawn from that run by doc/plot_curves.py and the layout images from the GDS by
doc/plot_layout.py and flow/plot_layout.py, the timing diagram from the register's testbench by
doc/plot_timing.py.
