VDDD reset released at once on fast ramps
=========================================

The level detector alone pulls its sense node low once VDDD passes the trip point, and a low
sense node means released. On a fast ramp the node starts at 0 V and the weak loads need the
better part of a microsecond to lift it, so the detector reads released before it has sensed
anything. On a 10 ns ramp PORN followed VDDD up and was high 9 to 14 ns after the ramp began
at every corner. On a 100 ns ramp it was released at 0.70 V at every corner but ss_cold, and on
a 1 us ramp at ff_hot at 0.46 V against 0.58 V on a slow ramp. The shadow register would then
power up without a reset.

READY, the output of the sense stage, now charges through two long PMOS into a 38 fF cap_cmim
and discharges at once through a short NMOS when the sense node rises. On a fast ramp the
loads lift the sense node before READY has charged, so the reset holds. A 10 ns ramp to 1.2 V
then kept PORN low for 49 to 120 ns after VDDD was up, and a step to 0.5 V kept it low. A PMOS
gated by VDDD bleeds READY after a drop of VDDD, so a quick return starts in reset.

The runs were ramps of 10 ns, 100 ns and 1 us on the cell alone at the seven corners of the
trim hold benches, outside CI. The figures of the present cell are in the por bench.
