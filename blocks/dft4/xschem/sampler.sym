v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname cw=@cw cla=@cla clb=@clb wsn=@wsn wsp=@wsp ls=@ls wdn=@wdn wdp=@wdp ld=@ld wb=@wb lb=@lb"
template="name=x1 cw=6.03 cla=6.03 clb=6.03 wsn=1 wsp=2 ls=0.15 wdn=0.42 wdp=0.84 ld=0.15 wb=2 lb=0.15"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=smp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=bot dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=a dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=b dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -47 0 0 0.2 0.2 {}
T {smp} -55 -7 0 0 0.2 0.2 {}
T {bot} -55 33 0 0 0.2 0.2 {}
T {a} 55 -27 0 1 0.2 0.2 {}
T {b} 55 13 0 1 0.2 0.2 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
T {vss} 4 62 0 0 0.2 0.2 {}
T {@name} -60 -76 0 0 0.2 0.2 {}
T {@symname} -60 64 0 0 0.2 0.2 {}
