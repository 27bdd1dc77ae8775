VDDD reset that never released
==============================

The first sizing of por_vddd set one thick-oxide NMOS of w=0.3 um and l=10 um against three
thin-oxide PMOS loads of w=0.15 um and l=10 um in series. The sense device was too weak: at tt
and 27 C the sense node still sat at 0.88 V with VDDD at 1.3 V, PORN never went high, and the
first inverter drew 0.7 uA through its half-on pair.

A second sizing, two NMOS of l=6 um in series against four loads of l=8 um, released, but at
1.06 V on a slow ramp at sf and -40 C, too close to the 1.08 V at which the register must run.
The third sizing set two NMOS of w=0.3 um and l=5 um against five loads of w=0.15 um and
l=6.4 um, one of which was shorted while PORN was low. It released at 0.56 to 0.96 V over the
seven corners of the trim hold benches and drew at most 0.33 uA at 1.32 V. Its reset state is
the reset state of the present cell (*Static current of the VDDD reset*).

The runs were slow-ramp transients of the cell alone at nine MOS corners and temperatures,
outside CI.
