* ---------------------------------------------------------------------------
* hbt_array.sp    npn13G2 array, QY, QZ, BJT2 and dummies
* ---------------------------------------------------------------------------
.subckt hbt_array E1 BZ EZ C2 B2 VSSQY VSSQ2 VSS

* QY and BJT2 return their emitter currents on ports of their own, which the
* top level joins to VSS at one star point. VSS holds the tie ring, the
* dummies and every substrate terminal.

* QY, diode at the PTAT current, three instances for the area draw
XQY1 E1 E1 VSSQY VSS npn13G2 Nx=1
XQY2 E1 E1 VSSQY VSS npn13G2 Nx=1
XQY3 E1 E1 VSSQY VSS npn13G2 Nx=1

* Every device keeps the kit's self-heating, as in the extracted netlist.
* With selft=0 a thermal node floats, and the operating point fails at 125 C
* and in some mismatch samples.

* QZ, eight instances, density 1/64 of QY
XQZ1 BZ BZ EZ VSS npn13G2 Nx=1
XQZ2 BZ BZ EZ VSS npn13G2 Nx=1
XQZ3 BZ BZ EZ VSS npn13G2 Nx=1
XQZ4 BZ BZ EZ VSS npn13G2 Nx=1
XQZ5 BZ BZ EZ VSS npn13G2 Nx=1
XQZ6 BZ BZ EZ VSS npn13G2 Nx=1
XQZ7 BZ BZ EZ VSS npn13G2 Nx=1
XQZ8 BZ BZ EZ VSS npn13G2 Nx=1

* BJT2, eight instances near 19 nA each, VCB held at zero by amp_vbe2
XQ21 C2 B2 VSSQ2 VSS npn13G2 Nx=1
XQ22 C2 B2 VSSQ2 VSS npn13G2 Nx=1
XQ23 C2 B2 VSSQ2 VSS npn13G2 Nx=1
XQ24 C2 B2 VSSQ2 VSS npn13G2 Nx=1
XQ25 C2 B2 VSSQ2 VSS npn13G2 Nx=1
XQ26 C2 B2 VSSQ2 VSS npn13G2 Nx=1
XQ27 C2 B2 VSSQ2 VSS npn13G2 Nx=1
XQ28 C2 B2 VSSQ2 VSS npn13G2 Nx=1

* dummies, the border and the spare cells of the drawn array
XQD1 VSS VSS VSS VSS npn13G2 Nx=1
XQD2 VSS VSS VSS VSS npn13G2 Nx=1
XQD3 VSS VSS VSS VSS npn13G2 Nx=1
XQD4 VSS VSS VSS VSS npn13G2 Nx=1
XQD5 VSS VSS VSS VSS npn13G2 Nx=1
XQD6 VSS VSS VSS VSS npn13G2 Nx=1
XQD7 VSS VSS VSS VSS npn13G2 Nx=1
XQD8 VSS VSS VSS VSS npn13G2 Nx=1
XQD9 VSS VSS VSS VSS npn13G2 Nx=1
XQD10 VSS VSS VSS VSS npn13G2 Nx=1
XQD11 VSS VSS VSS VSS npn13G2 Nx=1
XQD12 VSS VSS VSS VSS npn13G2 Nx=1
XQD13 VSS VSS VSS VSS npn13G2 Nx=1
XQD14 VSS VSS VSS VSS npn13G2 Nx=1
XQD15 VSS VSS VSS VSS npn13G2 Nx=1
XQD16 VSS VSS VSS VSS npn13G2 Nx=1
XQD17 VSS VSS VSS VSS npn13G2 Nx=1
XQD18 VSS VSS VSS VSS npn13G2 Nx=1
XQD19 VSS VSS VSS VSS npn13G2 Nx=1
XQD20 VSS VSS VSS VSS npn13G2 Nx=1
XQD21 VSS VSS VSS VSS npn13G2 Nx=1
XQD22 VSS VSS VSS VSS npn13G2 Nx=1
XQD23 VSS VSS VSS VSS npn13G2 Nx=1
XQD24 VSS VSS VSS VSS npn13G2 Nx=1
XQD25 VSS VSS VSS VSS npn13G2 Nx=1
XQD26 VSS VSS VSS VSS npn13G2 Nx=1

.ends hbt_array
