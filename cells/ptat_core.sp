* ---------------------------------------------------------------------------
* ptat_core.sp    delta-VBE core, 24:1 mirror and loop amplifier
* ---------------------------------------------------------------------------
* PG is the gate line of every PMOS unit source in the IP (w=4u l=8u, 1.75 uA
* at 27 C). DRIVE, the loop amplifier output, and PG are one net at the top
* level. They are separate ports so that the stability testbench can break
* the loop at the one point that both mirror paths share.
.subckt ptat_core E1 BZ DRIVE PG ENH ENB VDD VSS

* mirror, 24 units to QY, 14 uA for each of its three instances
XMY01 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u   ; long for rds and matching
XMY02 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY03 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY04 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY05 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY06 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY07 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY08 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY09 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY10 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY11 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY12 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY13 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY14 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY15 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY16 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY17 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY18 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY19 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY20 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY21 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY22 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY23 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMY24 E1 PG VDD VDD sg13_hv_pmos w=4u l=8u

* mirror, 1 unit to QZ and RPTAT
XMZ   BZ PG VDD VDD sg13_hv_pmos w=4u l=8u

* loop amplifier, PMOS pair; NB rises when E1 is above BZ
XMT   T  PG VDD VDD sg13_hv_pmos w=4u  l=8u   ; tail, 1 unit
XM1   D1 E1 T   T   sg13_hv_pmos w=20u l=2u   ; wide, weak inversion for headroom
XM2   NB BZ T   T   sg13_hv_pmos w=20u l=2u
XM3   D1 D1 VSS VSS sg13_hv_nmos w=2u  l=4u
XM4   NB D1 VSS VSS sg13_hv_nmos w=2u  l=4u

* second stage, sets PG through a unit diode
XM5A  DRIVE NB VSS VSS sg13_hv_nmos w=2u  l=4u   ; twice M4, so NB equals D1
XM5B  DRIVE NB VSS VSS sg13_hv_nmos w=2u  l=4u
XMD   PG PG VDD VDD sg13_hv_pmos w=4u  l=8u   ; diode, 1 unit

* dominant pole at NB
* The 150 kOhm in series with CNB puts a zero near the pole of PG, which
* carries the gates of every unit source in the IP.
XRZ01 NB   NR01 VSS rppd w=1u l=48.4u b=0
XRZ02 NR01 NR02 VSS rppd w=1u l=48.4u b=0
XRZ03 NR02 NR03 VSS rppd w=1u l=48.4u b=0
XRZ04 NR03 NR04 VSS rppd w=1u l=48.4u b=0
XRZ05 NR04 NR05 VSS rppd w=1u l=48.4u b=0
XRZ06 NR05 NR06 VSS rppd w=1u l=48.4u b=0
XRZ07 NR06 NR07 VSS rppd w=1u l=48.4u b=0
XRZ08 NR07 NR08 VSS rppd w=1u l=48.4u b=0
XRZ09 NR08 NR09 VSS rppd w=1u l=48.4u b=0
XRZ10 NR09 NR10 VSS rppd w=1u l=48.4u b=0
XRZ11 NR10 NR11 VSS rppd w=1u l=48.4u b=0
XRZ12 NR11 NC   VSS rppd w=1u l=48.4u b=0
XCNB  NC   VSS  cap_cmim w=40u l=40u   ; 2.4 pF

* power-down
XST   T  ENB VSS VSS sg13_hv_nmos w=0.5u l=2u     ; tail would float; long, to spare E1 the edge
XSPG  PG ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XSNB  NB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSD1  D1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSE1  E1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   ; E1 and BZ too, so a short EN-low pulse
XSBZ  BZ ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   ; leaves no charge behind

.ends ptat_core
