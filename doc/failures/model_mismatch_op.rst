Model mismatch copies at 125 C
==============================

The model bench draws 40 mismatch copies of the loop amplifiers at every corner. At the fast
corner one copy found no operating point straight at 125 C: gmin and source stepping failed
and the transient fallback stalled in QY's self-heating (seed 8, 12 or 16, as the other changes
of the day moved the draws). At tt, where the copies ran before, none had failed.

Each copy now sweeps the temperature from 25 C to the corner's temperature in steps of 5 C at
most and takes the last point, so the operating point is carried from 25 C, where it
converges. Every copy at every corner then gives its figures. The runs are the model bench at
fast and slow through ``signoff sim``, outside CI, on the extracted core.
