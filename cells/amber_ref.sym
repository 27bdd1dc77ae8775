v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* amber_ref.sym    xschem symbol of the amber_ref macro
* ---------------------------------------------------------------------------
* spice_primitive keeps the netlister from writing an empty .subckt amber_ref,
* because the deck includes cells/amber_ref.sp and its blocks instead.
}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@EN @@VREF @@TRIM0 @@TRIM1 @@TRIM2 @@TRIM3 @@TRIM4 @@TRIM5 @@TRIM6 @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 160 {}
L 4 -60 160 60 160 {}
L 4 -60 -40 -60 160 {}
L 4 0 -60 0 -40 {}
L 4 0 160 0 180 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VREF dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=TRIM3 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=TRIM4 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=TRIM5 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=TRIM6 dir=in}
T {VDD} -10 -36 0 0 0.2 0.2 {}
T {VSS} -10 144 0 0 0.2 0.2 {}
T {EN} -55 -6 0 0 0.2 0.2 {}
T {VREF} 55 -6 0 1 0.2 0.2 {}
T {TRIM0} -55 14 0 0 0.2 0.2 {}
T {TRIM1} -55 34 0 0 0.2 0.2 {}
T {TRIM2} -55 54 0 0 0.2 0.2 {}
T {TRIM3} -55 74 0 0 0.2 0.2 {}
T {TRIM4} -55 94 0 0 0.2 0.2 {}
T {TRIM5} -55 114 0 0 0.2 0.2 {}
T {TRIM6} -55 134 0 0 0.2 0.2 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {@symname} 5 175 0 0 0.2 0.2 {}
