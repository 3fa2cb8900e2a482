v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SELA dir=in}
L 7 -100 -60 -80 -60 {}
T {SELA} -75 -65 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SELB dir=in}
L 7 -100 -40 -80 -40 {}
T {SELB} -75 -45 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WREN dir=in}
L 7 -100 -20 -80 -20 {}
T {WREN} -75 -25 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RDEN dir=in}
L 7 -100 0 -80 0 {}
T {RDEN} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CDEN dir=in}
L 7 -100 20 -80 20 {}
T {CDEN} -75 15 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=WWL dir=out}
L 7 80 -60 100 -60 {}
T {WWL} 75 -65 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=RWL dir=out}
L 7 80 -40 100 -40 {}
T {RWL} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CD dir=out}
L 7 80 -20 100 -20 {}
T {CD} 75 -25 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=CDB dir=out}
L 7 80 0 100 0 {}
T {CDB} 75 -5 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 80 0 100 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {@symname} -60 10 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.25 0.25 {}
