* ---------------------------------------------------------------------------
* amp_sum.sp    summing amplifier, VBE1 in, VBG out
* ---------------------------------------------------------------------------
.subckt amp_sum INP INN OUT PB ENH ENB VDD VSS

* input pair, PMOS; OUT rises when INP is above INN
XMT   T   PB  VDD VDD sg13_hv_pmos w=4u  l=8u   ; tail, 1 unit
XM1   D1  INN T   T   sg13_hv_pmos w=40u l=4u   ; large for 1/f noise and offset
XM2   D2  INP T   T   sg13_hv_pmos w=40u l=4u
XM3   D1  D1  VSS VSS sg13_hv_nmos w=2u  l=8u   ; long, low gm keeps load noise small
XM4   D2  D1  VSS VSS sg13_hv_nmos w=2u  l=8u

* second stage, sources about 3 uA into R4 and R1 + R2
XML1  OUT PB  VDD VDD sg13_hv_pmos w=4u  l=8u   ; load, 4 units
XML2  OUT PB  VDD VDD sg13_hv_pmos w=4u  l=8u
XML3  OUT PB  VDD VDD sg13_hv_pmos w=4u  l=8u
XML4  OUT PB  VDD VDD sg13_hv_pmos w=4u  l=8u
XM6   OUT D2  VSS VSS sg13_hv_nmos w=4u  l=4u   ; twice M4 per unit of current

* Miller compensation
XCC   D2  OUT cap_cmim w=25.8u l=25.8u   ; 1 pF

* power-down, VBG pulled low here
XST   T   ENB VSS VSS sg13_hv_nmos w=0.5u l=2u     ; tail would float; long, to spare E1 the edge
XSD1  D1  ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSD2  D2  ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSO   OUT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u

.ends amp_sum
