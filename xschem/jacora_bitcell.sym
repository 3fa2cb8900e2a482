v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WWL dir=in}
L 7 -100 -100 -80 -100 {}
T {WWL} -75 -105 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RWL dir=in}
L 7 -100 -80 -80 -80 {}
T {RWL} -75 -85 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CD dir=in}
L 7 -100 -60 -80 -60 {}
T {CD} -75 -65 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CDB dir=in}
L 7 -100 -40 -80 -40 {}
T {CDB} -75 -45 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=WBL dir=inout}
L 7 80 -100 100 -100 {}
T {WBL} 75 -105 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=WBLB dir=inout}
L 7 80 -80 100 -80 {}
T {WBLB} 75 -85 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=RBL dir=inout}
L 7 80 -60 100 -60 {}
T {RBL} 75 -65 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=RBLB dir=inout}
L 7 80 -40 100 -40 {}
T {RBLB} 75 -45 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 7 0 -140 0 -120 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 7 0 120 0 140 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {@symname} -60 60 0 0 0.25 0.25 {}
T {@name} 85 -140 0 0 0.25 0.25 {}
