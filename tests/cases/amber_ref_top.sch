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
N 0 180 0 220 {lab=vss}
N -40 220 0 220 {lab=vss}
N -120 0 -80 0 {lab=en}
N 80 0 120 0 {lab=vref}
C {cells/amber_ref.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -40 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 220 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p3 lab=en}
C {opin.sym} 120 0 0 0 {name=p4 lab=vref}
N -120 20 -80 20 {lab=trim0}
N -120 40 -80 40 {lab=trim1}
N -120 60 -80 60 {lab=trim2}
N -120 80 -80 80 {lab=trim3}
N -120 100 -80 100 {lab=trim4}
N -120 120 -80 120 {lab=trim5}
N -120 140 -80 140 {lab=trim6}
C {ipin.sym} -120 20 0 0 {name=p5 lab=trim0}
C {ipin.sym} -120 40 0 0 {name=p6 lab=trim1}
C {ipin.sym} -120 60 0 0 {name=p7 lab=trim2}
C {ipin.sym} -120 80 0 0 {name=p8 lab=trim3}
C {ipin.sym} -120 100 0 0 {name=p9 lab=trim4}
C {ipin.sym} -120 120 0 0 {name=p10 lab=trim5}
C {ipin.sym} -120 140 0 0 {name=p11 lab=trim6}
