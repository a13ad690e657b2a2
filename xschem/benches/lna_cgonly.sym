v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 100 -10 80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 10 80 10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IN dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {IN} -75 -16 0 0 0.2 0.2 {}
T {OUT} 75 -16 0 1 0.2 0.2 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
T {VSS} 75 4 0 1 0.2 0.2 {}
T {@symname} -75 35 0 0 0.3 0.3 {}
T {@name} -75 -55 0 0 0.3 0.3 {}
