Start-up kick below ground
==========================

Each wake dragged E1 to -0.58 V for about 20 ns at the slow corner, and -0.52 V at tt, which
forward-biased the collector-substrate junction of QY inside the precision array. The kick
pulls PG down from VDD, and as the 24 mirror devices of QY turn on, their channels draw
their charge partly from the drain. E1 sits near 0 V after power-down and carries nothing but
that drain current, so the channel charge outran the current and E1 fell until the junction
clamped it. A run with 1 pF more on E1 gave -0.11 V, which confirmed the charge, and a kick
ten times weaker still gave -0.12 V.

The kick device now returns its current into E1 instead of VSS, so the current that turns the
mirror on also refills the charge that the mirror takes. With the kick source at E1 the wake
at the slow corner grew from 11.7 to 13.7 us, because the kick's gate drive falls by VBE1 and
the loop amplifier output NB then climbs later. The device was widened from 0.5 to 2 um,
which brings the wake back to 11.7 us. The power-down switches of the ptat_core and amp_sum
tails were lengthened from 0.5 to 2 um as well, because on a falling EN edge their tails fell
fast enough to pull E1 to -0.10 V through the input pairs.

With both changes E1 stays within 30 mV of VSS on every EN edge, against -0.58 V before. The
earlier figures come from wake runs at slow and tt outside CI (hbt_array extracted, every other
block on its schematic), the -0.10 V falling-edge figure from the wake bench at slow. The wake
bench prints the lowest E1 after each EN edge, and the row e1_low holds it at every corner.
