v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* amber_ref_top.sch    one amber_ref instance on labelled nets
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -60 {lab=vdd}
N -40 -100 0 -100 {lab=vdd}
N 0 60 0 100 {lab=vss}
N -40 100 0 100 {lab=vss}
N -120 0 -80 0 {lab=en}
N 80 0 120 0 {lab=vref}
C {cells/amber_ref.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -40 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 100 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p3 lab=en}
C {opin.sym} 120 0 0 0 {name=p4 lab=vref}
