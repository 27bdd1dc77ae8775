Tap exits beside the tap films of res_array
===========================================

The 128 taps of the trim segment in res_array are drawn in two bands of two rows, one above
and one below the unit rows, and each tap node leaves the array on a Metal2 track to the
nearer side. The tracks run in the channels between rows and never over a film. Metal3
stripes over the unit rows were not used, because the kit's Magic tech file gives 14.8
aF/um2 and 32.8 aF/um of fringe from Metal3 to poly. A 0.3 um stripe along a 48.4 um unit
then couples about 1 fF to its film, some twenty times the 40 to 50 aF that the film has to
its own heads, and layout/film_caps.py could no longer find the unit of any film under two
consecutive taps.

In the channels the coupling to the tap films is still large enough to matter. A tap film
couples about 71 aF to each of its own heads. It also couples to the tap beside it through
the turn that the two share, and where the track of that neighbour's other node runs along
the film, the neighbour becomes a rival for the film. The table below gives the lowest ratio
of own to rival coupling over the 128 tap films, which film_caps.py requires to be at least 2.

=============================================  ============  ===================================
Track order in the tap channels                Lowest ratio  Result
=============================================  ============  ===================================
first fit, every channel counted from below    2.3           placed, with little margin
band A's inner channel counted from the top    none          a dummy's film taken by T31 and T32
longest exit first, lower channels from top    7.2           placed
=============================================  ============  ===================================

In the first drawing, the left exit from nearest the middle took the track beside the outer
tap row and ran under the film of the next tap. With only band A's inner channel turned, its
long exits and those of the channel between band A and the units both ran along the inner
row, and film_caps.py stopped with "films and rppd units do not pair up: 12 on VSS take 11;
1 on T31 T32 (X132) take 2".

layout/draw_core.py now gives the longest of the tracks that start together the first track,
next to the inner tap row, and counts the tracks of every channel below the unit rows from
the top, so band A is wired as band B turned by 180 degrees. Every tap film was then checked
against the tap drawn at its place, from the corner that Magic writes into the film's node
name, and all 128 sit on their own taps.
