v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wsn=@wsn wsp=@wsp ls=@ls wb=@wb lb=@lb"
template="name=x1 wsn=1 wsp=2 ls=0.15 wb=2 lb=0.15"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 80 -80 60 -80 {}
L 4 80 -40 60 -40 {}
L 4 80 0 60 0 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=in dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=smp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=smpb1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=smpb2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=bot dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=bottom dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=a dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=b dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {in} -55 -87 0 0 0.2 0.2 {}
T {smp} -55 -47 0 0 0.2 0.2 {}
T {smpb1} -55 -7 0 0 0.2 0.2 {}
T {smpb2} -55 33 0 0 0.2 0.2 {}
T {bot} -55 73 0 0 0.2 0.2 {}
T {a} 55 -87 0 1 0.2 0.2 {}
T {b} 55 -47 0 1 0.2 0.2 {}
T {bottom} 55 -7 0 1 0.2 0.2 {}
T {vdd} 4 -136 0 0 0.2 0.2 {}
T {vss} 4 122 0 0 0.2 0.2 {}
T {@name} -60 -136 0 0 0.2 0.2 {}
T {@symname} -60 124 0 0 0.2 0.2 {}
