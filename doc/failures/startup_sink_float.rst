The start-up sink's floating stack
==================================

The weak sink of the start-up is a stack of six 0.3/50 um NMOS devices with their gates on VDD
and the enable switch at its foot. In power-down SN sits at VDD, so every device of the stack
stands at zero gate drive and its joints hang on subthreshold leakage, with nothing but the
devices' own junctions on them. On each EN edge the solver then put the joints far outside the
supplies: in the wake testbench at tt W5 reached 48.3 V and W4 14.0 V during the first EN rise,
and SN 3.68 V.

In the CI run of 84d8503 the wake testbench at tt stalled at 77.03 us, just after EN rises from
its 10 us low pulse, and the power-up testbench stalled at slow with VDDD late, at 11.9 us.
Neither had stalled in the clean-clone run of 6a84254 on the machine where the work is done.
The wake stall came back outside CI with glibc's FMA routines turned off
(``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA``), which moves ngspice's results in their last
digits: the solver stalled at 77.0344 us, with W4 swinging between 4.6 and 8.1 V over the last
five steps. wake.py's second attempt, with a 1 TOhm node shunt, ran, but signoff voids a run
whose output holds an ngspice error line, and the line that names the retry quotes it. The
power-up stall did not come back outside CI, with or without the FMA routines.

Four repairs of the stack were tried outside CI and dropped.

- The switch at the top of the stack, between SN and the first long device. In power-down the
  stack is then fully on and holds its joints at VSS; in the same wake testbench they stayed
  between -0.18 and 1.28 V, the sink current was the same to three digits (0.18 to 0.59 uA at
  SN = VDD over tt, ss and ff at -40 and 125 C, DC run of the sink alone), and the wake at tt
  ran with and without the FMA routines, in 8.46 us against 10.0 us. SN fell to 0.14 V within
  30 ns of each EN rise, by sharing its charge with the stack. Two testbenches then stalled
  that had run with the stack as it is: the start-up testbench at the crossing fast_cold at
  0.298 ms of its ramp, with VDD at 1.07 V, where the start-up kicks the core again and again
  until the amplifiers have headroom, and the drift testbench at slow and 3.6 V in its 125 C
  check wake at 6.83 us, as the kick let go. More Newton iterations a step (itl4=40 and 100)
  stalled at the same instants. A 0.1 us step limit, a 10 TOhm and a 1 TOhm shunt each ran the
  stalled start-up run and stalled at another of the ten corners of benches/crossings.toml,
  with or without the FMA routines, and Sparse stalled at fast_cold too, at 0.358 ms.
- The same, with the inverter that drives KB made of 4 um devices, for slower edges on KB. The
  drift deck above then ran, and so did the start-up testbench at the ten crossing corners and
  the drift testbench at its eleven sign-off runs. E1 dipped to -47, -38 and -52 mV on an EN
  rise at tt, slow and fast, against -21 mV at most before. A clean-clone CI run of that design,
  stopped before its end, had stalled in two vref27 samples at tt (29 and 35, at 7.0 and 7.1 us
  of the wake), in the trim search's sample 5 at tt (6.75 us) and in the operating point of the
  drift testbench at the crossing and 3.6 V.
- The stack as it is, with a 10 fF capacitor from each joint to VSS. The joints then reached
  6.2 V at most, against 23.6 V with 1 fF, and the wake at tt ran without the FMA routines.
  A clean-clone CI run, stopped before its end, lost the operating point of the PSRR testbench
  at slow_hot, where gmin stepping had passed before.
- The stack as it is, with a contacted diffusion of 5 um2 at either end of each device, about
  9 fF of junction at each joint at zero bias. W5 still reached 34.2 V and W1 to W4 4.75 V on
  the first EN rise at tt. A clean-clone CI run, stopped before its end, lost the operating
  point of the drift testbench at tt and 3.0 V, and the start-up testbench stalled at slow and
  at the crossing of the sign-off.

Each change to the start-up was followed by solver stalls in other runs. The place of a stall
moves with the last digits of the arithmetic, and the stack's joints are one of several places
where the solver strays. The stack is therefore as it was, and its joints still float in
power-down. The wake testbench, its operating point at code 44, and the power-up testbench now
run with a 1 TOhm shunt from every node to ground in place of the configuration's 100 TOhm,
which ran the stalled wake at tt without the FMA routines.

The clean-clone CI run of this state (3a7f08f) measured the wake and power-up rows at every
corner, but lost the operating points at slow_hot of the PSRR testbench, the trim range
testbench and the trim stability run at code 0, as the run with 10 fF at the joints had lost the
first; those decks and every cell they hold are those of 84d8503 but for comments. The extracted res_array netlist of that clone lists its
devices in another order than the checkout where the work is done (build/netlists/res_array.spice
differs between clones, and is the same on every ``make layout`` within one clone, whatever
PYTHONHASHSEED is). With the checkout's netlist the same PSRR run finds its operating point. So
every clean clone draws its own order, and with it its own set of solver stalls; what sets the
order was not found. The stalls of the three clean-clone runs above may therefore come from
their clones' orders as much as from the repairs; those of the first repair came from the
checkout's own order.

All runs are on the schematic of every block but the arrays, which are extracted, with
``signoff sim`` or with ngspice alone on a stalled run's deck.
