* ---------------------------------------------------------------------------
* startup.sp    DC start-up of the PTAT core
* ---------------------------------------------------------------------------
* The sense device copies the mirror current. While it delivers less than the
* weak sink, SN stays low and the kick pulls PG down, so the zero-current
* state is no operating point. The sense reads current, not E1 or NB, because
* both also sit low when the core runs too hard.
.subckt startup PG E1 ENH ENB VDD VSS

* sense, 1 unit on PG
XMS   SN PG  VDD VDD sg13_hv_pmos w=4u   l=8u

* weak sink, 0.2 to 0.6 uA over corners, well below the unit current
* The long devices keep their gates at VDD and the switch sits at the foot.
* Gated by ENH, their large gate area lifted the floating inner nodes far
* above VDD on each EN edge and stalled the solver. In power-down the stack
* still stands at zero gate drive and its joints hang on leakage, and the
* solver still lifts them above VDD on an EN rise (see the failure notes).
XMW1  SN VDD W1  VSS sg13_hv_nmos w=0.3u l=50u
XMW2  W1 VDD W2  VSS sg13_hv_nmos w=0.3u l=50u
XMW3  W2 VDD W3  VSS sg13_hv_nmos w=0.3u l=50u
XMW4  W3 VDD W4  VSS sg13_hv_nmos w=0.3u l=50u
XMW5  W4 VDD W5  VSS sg13_hv_nmos w=0.3u l=50u
XMW6  W5 VDD W6  VSS sg13_hv_nmos w=0.3u l=50u
XMWS  W6 ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u   ; enable

* inverter and kick
XMIP  KB SN  VDD VDD sg13_hv_pmos w=1u   l=0.5u
XMIN  KB SN  VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMK   PG KB  VSS VSS sg13_hv_nmos w=0.5u l=2u

* E1 lift as the kick starts
* As the kick turns the 24 mirror devices on, their channels draw charge out of
* E1 faster than their drain current refills it, which pulled E1 to -0.58 V and
* forward-biased QY's collector junction. KB rising puts about 0.3 pC into E1
* first. A capacitor leaves the operating point alone, where a DC lift from VDD
* stalled QY's operating point at 125 C.
XCK   E1 KB  cap_cmim w=8u l=8u   ; 0.1 pF, top plate on E1

* power-down
XSSN  SN ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XSKB  KB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u

.ends startup
