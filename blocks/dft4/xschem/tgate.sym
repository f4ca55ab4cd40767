v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=0.42 wp=0.84 l=0.15"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 80 -40 60 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=b dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=phi dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=phib dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {a} -55 -47 0 0 0.2 0.2 {}
T {phi} -55 -7 0 0 0.2 0.2 {}
T {phib} -55 33 0 0 0.2 0.2 {}
T {b} 55 -47 0 1 0.2 0.2 {}
T {vdd} 4 -96 0 0 0.2 0.2 {}
T {vss} 4 82 0 0 0.2 0.2 {}
T {@name} -60 -96 0 0 0.2 0.2 {}
T {@symname} -60 84 0 0 0.2 0.2 {}
