Start-up kick below ground
==========================

Each wake dragged E1 to -0.58 V for about 20 ns at the slow corner, and -0.52 V at tt, which
forward-biased the collector-substrate junction of QY inside the precision array. The kick
pulls PG down from VDD, and as the 24 mirror devices of QY turn on, their channels draw
their charge partly from the drain. E1 sits near 0 V after power-down and carries nothing but
that drain current, so the channel charge outran the current and E1 fell until the junction
clamped it. A run with 1 pF more on E1 gave -0.11 V, which confirmed the charge, and a kick
ten times weaker still gave -0.12 V.

Two repairs that fed E1 at DC failed. Returning the kick's current into E1 instead of VSS held
E1 within 25 mV of VSS, but the operating point at the slow corner then failed (gmin and
source stepping both gave up at 25 C, and the drift bench wrote no sweep). A small PMOS on SN
that fed E1 from VDD while the kick acted kept the operating points of the whole circuit, but
two of the model bench's mismatch copies at the fast corner (seeds 12 and 16, 125 C) then
stalled in QY's self-heating. Each DC path into E1 changes the path that ngspice follows from
the zero state.

The start-up now puts the charge into E1 through a 0.1 pF cap_cmim from KB, which rises just
before the kick pulls PG down. The capacitor carries no DC current, so every operating point
is the one of the design without it. The power-down switches of the ptat_core and amp_sum
tails were also lengthened from 0.5 to 2 um, because on a falling EN edge their tails fell
fast enough to pull E1 to -0.10 V through the input pairs.

E1 now stays within 20 mV of VSS on every EN edge at the slow corner, against -0.58 V before,
and the wake there is unchanged at 11.7 us. These figures come from wake and operating-point
runs at slow, tt and fast outside CI (hbt_array extracted, every other block on its
schematic). The wake bench prints the lowest E1 after each EN edge, and the row e1_low holds
it at every corner.
