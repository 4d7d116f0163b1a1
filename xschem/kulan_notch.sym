v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist kulan_notch"
template="name=x1"
spice_sym_def="** kulan_notch: .subckt in cells/kulan_notch.spice, with its six leaf cells; the deck includes them"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 130 -130 130 130 {}
L 4 130 130 -130 130 {}
L 4 -130 130 -130 -130 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 130 -150 0 1 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=RFIN dir=in}
L 4 -150 -100 -130 -100 {}
T {RFIN} -125 -106 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=RFOUT dir=out}
L 4 130 -100 150 -100 {}
T {RFOUT} 125 -106 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=CLK2X dir=in}
L 4 -150 -60 -130 -60 {}
T {CLK2X} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=IBIAS dir=in}
L 4 -150 -20 -130 -20 {}
T {IBIAS} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSW dir=in}
L 4 -150 20 -130 20 {}
T {VSW} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VBN dir=in}
L 4 -150 60 -130 60 {}
T {VBN} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VBP dir=in}
L 4 -150 100 -130 100 {}
T {VBP} -125 94 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=LSH0 dir=inout}
L 4 130 -20 150 -20 {}
T {LSH0} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=LSH1 dir=inout}
L 4 130 20 150 20 {}
T {LSH1} 125 14 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=LSH2 dir=inout}
L 4 130 60 150 60 {}
T {LSH2} 125 54 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=LSH3 dir=inout}
L 4 130 100 150 100 {}
T {LSH3} 125 94 0 1 0.2 0.2 {}
B 5 -42.5 -152.5 -37.5 -147.5 {name=VDD dir=inout}
L 4 -40 -150 -40 -130 {}
T {VDD} -40 -126 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -152.5 42.5 -147.5 {name=VDDLO dir=inout}
L 4 40 -150 40 -130 {}
T {VDDLO} 40 -126 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
L 4 0 130 0 150 {}
T {VSS} 0 112 0 0 0.2 0.2 {hcenter=true}
