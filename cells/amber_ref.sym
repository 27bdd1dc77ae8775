v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* amber_ref.sym    xschem symbol of the amber_ref macro
* ---------------------------------------------------------------------------
* spice_primitive keeps the netlister from writing an empty .subckt amber_ref,
* because the deck includes cells/amber_ref.sp and its blocks instead.
}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@EN @@VREF @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VREF dir=out}
T {VDD} -10 -36 0 0 0.2 0.2 {}
T {VSS} -10 24 0 0 0.2 0.2 {}
T {EN} -55 -6 0 0 0.2 0.2 {}
T {VREF} 55 -6 0 1 0.2 0.2 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {@symname} 5 55 0 0 0.2 0.2 {}
