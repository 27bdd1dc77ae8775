Trapezoidal steps on EN edges
=============================

With self-heating on in every npn13G2, the -40 C wake of the drift bench stopped with
"timestep too small" in QY's thermal node 0.25 us after EN rose, at the slow corner with
3.6 V, and at the ss crossings with bcs passives at -40 C and with wcs passives at 125 C,
each at 3.6 V. The wake bench
stopped the same way at tt MOS with bcs HBTs and wcs resistors, just after EN rose from its
10 us low pulse.

Both benches now use Gear integration, as the start-up bench already did. The slow-corner
drift at 3.6 V then gives 13.7 ppm/C. Gear alone then stalled the wake bench at the fast corner,
in the start-up's sense node on the third EN edge, so the wake bench also holds its step to
20 ns. The wake then gives 9.9, 11.7 and 7.2 us at tt, slow and fast, and 11.1 us at the
crossing.

The start-up bench, which already used Gear with a 0.1 us step limit, stalled in a QZ thermal
node at 0.39 ms of its 1 ms supply ramp at tt MOS with bcs HBTs and wcs resistors. Its step
limit is now 50 ns, and it gives 0.3968 V there and runs at tt, slow, fast and the other
HBT/resistor crossing. That crossing is now a corner of the main sign-off configuration.

All runs are outside CI: the drift bench with `signoff sim` at slow, a whole sign-off run,
and the three benches in the crossing runs of benches/crossings.toml. The start-up failure and
the wake stall at fast were seen with hbt_array extracted, the others on the schematic.
