* ---------------------------------------------------------------------------
* por_vddd.sp    power-on reset on VDDD, level detector
* ---------------------------------------------------------------------------
.subckt por_vddd VDDD VSS PORN

* While PORN is low, a short load senses against a short stack and sets the
* release at 0.58 to 0.97 V. Once released, the load is six times longer and
* the stack three times, which holds the static current near 60 nA at ff,
* 1.32 V and 125 C and re-asserts PORN 0.1 to 0.26 V below the release.

* sense stack, thick oxide
XNS1  SENSE  VDDD   S1     VSS    sg13_hv_nmos w=0.3u  l=5u
XNS2  S1     VDDD   S2     VSS    sg13_hv_nmos w=0.3u  l=5u
XNS3  S2     VDDD   S3     VSS    sg13_hv_nmos w=0.3u  l=10u
XNS4  S3     VDDD   VSS    VSS    sg13_hv_nmos w=0.3u  l=10u

* lower part shorted while in reset
* Thick oxide. A thin-oxide switch leaked enough at 125 C to short the lower
* part once released.
XNH   S2     PORNB  VSS    VSS    sg13_hv_nmos w=0.3u  l=0.45u

* load, upper part shorted while in reset
XPL1  LOAD1  VSS    VDDD   VDDD   sg13_lv_pmos w=0.15u l=10u
XPL2  LOAD2  VSS    LOAD1  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL3  LOAD3  VSS    LOAD2  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL4  LOAD4  VSS    LOAD3  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL5  LOAD5  VSS    LOAD4  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL6  LOAD6  VSS    LOAD5  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL7  LOAD7  VSS    LOAD6  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL8  LOAD8  VSS    LOAD7  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL9  LOAD9  VSS    LOAD8  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL10 LOAD10 VSS    LOAD9  VDDD   sg13_lv_pmos w=0.15u l=10u
XPL11 LOAD11 VSS    LOAD10 VDDD   sg13_lv_pmos w=0.15u l=10u
XPL12 LOAD12 VSS    LOAD11 VDDD   sg13_lv_pmos w=0.15u l=10u
XPL13 LOAD13 VSS    LOAD12 VDDD   sg13_lv_pmos w=0.15u l=6.4u
XPL14 LOAD14 VSS    LOAD13 VDDD   sg13_lv_pmos w=0.15u l=6.4u
XPL15 LOAD15 VSS    LOAD14 VDDD   sg13_lv_pmos w=0.15u l=6.4u
XPL16 SENSE  VSS    LOAD15 VDDD   sg13_lv_pmos w=0.15u l=6.4u
XPH   LOAD12 PORN   VDDD   VDDD   sg13_lv_pmos w=0.15u l=0.5u

* release filter
* An uncharged SENSE reads as released, so on a fast ramp READY must charge
* slowly through the long pair while the load lifts SENSE.
XPF1  FILTER SENSE  VDDD   VDDD   sg13_lv_pmos w=0.15u l=5u
XPF2  READY  SENSE  FILTER VDDD   sg13_lv_pmos w=0.15u l=5u
XCF   READY  VSS    cap_cmim w=5u l=5u

* READY discharge
* The long thin-oxide device sets the release and is switched out once
* released, because with SENSE at 50 mV it leaks about 60 nA at ff and 125 C.
* The minimum-length device, whose threshold is higher, re-asserts.
XNR   READY  SENSE  NR     VSS    sg13_lv_nmos w=0.3u  l=0.5u
XNG   NR     READYB VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u
XNT   READY  SENSE  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u

* READY discharge after a VDDD drop
* With VDDD gone, this device bleeds READY down to about one threshold, so a
* quick return of VDDD starts in reset. Its well is tied to READY.
XPD   VSS    VDDD   READY  READY  sg13_lv_pmos w=0.15u l=1u

* output
XPO1  READYB READY  VDDD   VDDD   sg13_lv_pmos w=0.3u  l=0.5u
XNO1  READYB READY  VSS    VSS    sg13_lv_nmos w=0.15u l=0.5u
XPO2  PORN   READYB VDDD   VDDD   sg13_lv_pmos w=0.6u  l=0.13u
XNO2  PORN   READYB VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u

* stack switch, slow to open
* PORNB falls over 0.2 to 0.4 us, so the stack is lengthened only after the
* load has settled. Lengthened at once, it lifted SENSE past the
* re-assertion in a mismatch sample at ff and -40 C, and PORN toggled every
* 80 ns.
XPO3  PORNB  PORN   VDDD   VDDD   sg13_lv_pmos w=0.15u l=1u
XNO3  PORNB  PORN   VSS    VSS    sg13_hv_nmos w=0.3u  l=10u
XCD   PORNB  VSS    cap_cmim w=7u l=7u

.ends por_vddd
