Floating rppd films in the extracted res_array
==============================================

Magic leaves the resistor film of every rppd in res_array as a node of its own, because the
kit's Magic tech file counts the resistor layer in its poly capacitance rules and ext2spice
writes that node as no device terminal. The extracted array with its fine segment holds 243
such nodes, one for each of the 103 units, 4 unit dummies, 128 taps and 8 tap dummies, and
their capacitors add up to 920.0 fF. Before the segment the array held 111 films (107 units
and 4 dummies), each carrying about 9 fF: about 6 fF to VSS, about 1.5 fF to each neighbouring
film and a few tens of aF to the heads and the tracks that cross it. That breakdown has not
been taken again for the films of the present array. The sign-off tool holds each film to
ground through 1e15 Ohm. The nodes change no DC figure, but they
slow every run severalfold.

The fix is layout/film_caps.py, which ``make layout`` runs after ``signoff extract
signoff/res_array.toml res_array``. It finds the unit of each film, moves every capacitor of
the film half onto each of that unit's two terminals, and writes build/netlists/res_array.spice
without the 1e15 Ohm holds. A capacitor between two films becomes four quarters between the two
units' terminals, and a share that would join a node to itself is dropped. The unit is found by
the film's capacitance to the unit's terminal nets. A film couples to the heads at both ends of
its own unit, and other nets reach it only where their tracks cross, so the weaker own coupling
must be at least twice that of any other unit. A head on the substrate's net (a dummy, or a
foot on VSS) tells nothing, because every film couples to that net, and such units are placed
by their other terminal and by the count of films and units on each pair of nets, which must
agree. The script stops on any film it cannot place and on any line it does not read. Its
placement agrees with the device positions of Magic's own extraction for every unit. In the
clean-clone CI run of c3b8107 it placed all 243 films, moved 920.0 fF and dropped 232 shares
of 3.29 fF in all that would have joined a node to itself. The netlist matches the schematic
and keeps 1802.5 of the 1805.8 fF of Magic's extraction, so signoff accepts it through the
cell's extracted key.

The kit's rppd model already carries the body capacitance of each unit, and postsim=1 removes
only the heads' share, so the moved film capacitance counts the body twice. Before the segment
that was about 0.36 pF more on R3 and R4 together, and the figure has not been taken again for
R3, R4 and the segment. This is kept, because the extracted key requires at least half of
Magic's capacitance, and it changes no DC figure. It is pessimistic for the amp_sum loop,
which lost 5.8 deg of phase margin at tt against the extraction with the films held, in the
runs of the table below. The wake at tt came out 0.15 us shorter with the films moved, so the
double count is not pessimistic for the wake there.

The runs are ``signoff sim`` at tt (drift with ``--samples 0``) and are listed in the table
below. Every run in it was made on the array before its fine segment, and none was repeated
on the present array. The first three are from row RV-14 of the design review. The others were
made later, two at a time beside other work on the same machine, so their times compare only
with each other. The drift and VREF columns are the drift run's figures at tt. The rc
extraction, whose units carry postsim=1 and the straps' wire resistance, moves VREF by 0.03 mV and the
drift by 0.3 ppm/C against the schematic, with the films held or moved alike.

==================================  ========  =======  =========  =======  =======  =======  ==========
res_array as                        drift     wake     stability  drift    VREF     wake     PM amp_sum
                                    run       run      run        (ppm/C)  (V)      (us)     (deg)
==================================  ========  =======  =========  =======  =======  =======  ==========
schematic, RV-14                    66 s
extraction, films held, RV-14       560 s
films moved, RV-14                  86 s
schematic                           35.1 s    17.3 s   43.8 s     4.6861   0.40026  9.900    59.3
c extraction, films held            228.8 s   117.1 s             4.6861   0.40026  9.905
rc extraction, films held           299.7 s   149.8 s  451.1 s    4.9895   0.40023  9.918    58.5
rc extraction, films moved          66.7 s    32.6 s   103.1 s    4.9895   0.40023  9.765    52.7
==================================  ========  =======  =========  =======  =======  =======  ==========

In the clean-clone CI run of c3b8107, with the segment, the tree and the films moved, the
amp_sum loop has 50.5 deg of phase margin at tt and 49.1 deg at fast, its worst corner
(stability bench, extracted core, middle code). That run found no operating point at the
crossing, so the row gave no verdict there.
