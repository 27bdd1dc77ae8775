Static current of the VDDD reset
=================================

The disabled-current row counted only the current of VDD, while por_vddd drew its bias from
VDDD whatever EN did. With both pins counted, the iq testbench gave 343.7 nA at fast and 125 C
against the stretch row's 100 nA, 331.8 nA of it from VDDD (signoff sim at fast, extracted
core, before the detector was changed). Two paths made up the detector's current at ff, 1.32 V
and 125 C: the five-device load carried 202 nA into the sense pair, and the thin-oxide NMOS that
discharges READY leaked 119 nA with its gate on the sense node at 84 mV. A thin-oxide NMOS of
l=0.5 um leaks about 60 nA per um of width there even at zero gate voltage.

Three designs were tried and dropped, each on the cell alone with the por bench at the seven
corners of the trim hold runs, outside CI.

1. The load and the sense pair both made six times longer, with the READY discharge on a
   thick-oxide or minimum-length device. The current fell to 41 to 56 nA, but a weak detector
   sits deeper in weak inversion at its trip, so the release spread from 0.47 V (fs, 125 C) to
   1.08 V (sf, -40 C), the lowest VDDD at which the register must run, and a step of VDDD to
   0.5 V released it at fs and 125 C.
2. Two states, with the short load and pair of the old cell while in reset and a load eight
   times and a stack four times longer once released, both switched by the output. The release
   kept its old range, but the lengthened stack lifted the sense node before the load's long
   upper part had settled. In a mismatch sample at ff and -40 C, PORN toggled every 80 ns, and
   in one at sf and -40 C the cell stayed in a middle state with READY at 0.63 V, drawing
   10.7 uA.
3. The same two states with the stack's switch opened through a slow inverter. It drew 52 nA at
   ff, 1.32 V and 125 C, but the eighteen floating nodes of its long load made the solver stall
   at -40 C: in 11 of 30 mismatch samples of the por bench on its 10 ns steps of VDDD, and at
   ff and -40 C without mismatch once the inverter had two devices in series.

The kept design has the same two states with a load six and a stack three times longer once
released, twelve devices in the load's upper part, the stack's switch opened through a slow
inverter (PORNB falls over 0.2 to 0.4 us), the READY discharge of the release switched out once
released, and a minimum-length NMOS, whose threshold is higher, left to re-assert. It releases
at 0.58 to 0.97 V and re-asserts at 0.37 to 0.84 V over the seven corners, and draws 34 to
74 nA at 1.32 V (por bench, make trim_hold). In 70 mismatch samples of the same bench, ten at
each corner and run outside run.py, none toggled or stuck, one (sf, -40 C) stalled on the 10 ns
steps, and the largest current at ff and 125 C was 64.7 nA. With the macro's testbenches, the
disabled current at 125 C is 21.4 to 71.9 nA over the five corners of the sign-off, VDD and VDDD
together, of which the detector draws 19.8 to 60.0 nA (iq bench, signoff sim).

The iq testbench stalled in the solver on its VDDD ramp at -40 C with steps of up to 200 ns,
where the load's upper part turns on, and runs with steps of up to 100 ns. With them it ran at
every corner of the sign-off and every crossing, three of them at -40 C.
