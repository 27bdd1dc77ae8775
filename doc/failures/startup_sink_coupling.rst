Start-up sink coupling
======================

The weak sink of the start-up was a stack of six long NMOS devices with their gates on ENH.
In power-down their inner nodes floated, and on each EN edge their 15 um2 gates coupled those
nodes up to 22 V in the wake bench at the slow corner, where the solver stalled.

The stack now keeps its gates at VDD, and a small switch at its foot takes ENH, so an EN edge
no longer reaches the inner nodes through the stack's gates. In power-down those nodes still
hang on leakage (*The start-up sink's floating stack*).

The 22 V figure comes from a wake run at the slow corner on the schematic, outside CI.
