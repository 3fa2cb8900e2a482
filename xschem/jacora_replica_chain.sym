v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=START dir=in}
L 7 -100 -40 -80 -40 {}
T {START} -75 -45 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SAE dir=out}
L 7 80 -40 100 -40 {}
T {SAE} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CD_END dir=out}
L 7 80 -20 100 -20 {}
T {CD_END} 75 -25 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 -80 0 -60 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 60 0 80 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -60 10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.25 0.25 {}
