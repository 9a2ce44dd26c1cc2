v {xschem version=3.4.7 file_version=1.2 lna, written by yelmatch emit from design/gnss_l1.toml}
G {}
K {type=subcircuit
format="@name @@INP @@INN @@EP @@EN @@OUTP @@OUTN @@VDD @@VSS @@PD @symname"
template="name=X1"
spice_sym_def="tcleval(.include [file normalize [xschem get current_dirname]/../build/netlist/lna.spice])"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
T {INP} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
T {INN} -95 -6 0 0 0.2 0.2 {}
L 4 -40 100 -40 80 {}
B 5 -42.5 97.5 -37.5 102.5 {name=EP dir=inout}
T {EP} -52 64 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=EN dir=inout}
T {EN} -12 64 0 0 0.2 0.2 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
T {OUTN} 95 14 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} -12 -76 0 0 0.2 0.2 {}
L 4 40 100 40 80 {}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {VSS} 28 64 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
T {PD} -95 34 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
