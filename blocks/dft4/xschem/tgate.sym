v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l wdn=@wdn wdp=@wdp ld=@ld"
template="name=x1 wn=0.42 wp=0.84 l=0.15 wdn=0.42 wdp=0.84 ld=0.15"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -30 -20 -10 -20 {}
L 4 10 -20 30 -20 {}
L 4 -10 -30 -10 -10 {}
L 4 10 -30 10 -10 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=b dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=phi dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -55 -27 0 0 0.2 0.2 {}
T {b} 55 -27 0 1 0.2 0.2 {}
T {phi} -55 13 0 0 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 42 0 0 0.2 0.2 {}
T {@name} -60 -56 0 0 0.2 0.2 {}
T {@symname} -60 44 0 0 0.2 0.2 {}
