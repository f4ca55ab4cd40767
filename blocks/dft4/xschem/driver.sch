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
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
L="'l'"
W="'wp'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -30 120 -50 {lab=vdd}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l1 lab=vdd}
N 80 0 60 0 {lab=in}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2 lab=in}
N 120 30 120 50 {lab=out}
C {devices/lab_pin.sym} 120 50 0 0 {name=l3 lab=out}
N 120 0 140 0 {lab=vdd}
C {devices/lab_pin.sym} 140 0 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M2
L="'l'"
W="'wn'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 130 120 110 {lab=out}
C {devices/lab_pin.sym} 120 110 0 0 {name=l5 lab=out}
N 80 160 60 160 {lab=in}
C {devices/lab_pin.sym} 60 160 0 0 {name=l6 lab=in}
N 120 190 120 210 {lab=vss}
C {devices/lab_pin.sym} 120 210 0 0 {name=l7 lab=vss}
N 120 160 140 160 {lab=vss}
C {devices/lab_pin.sym} 140 160 2 0 {name=l8 lab=vss}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=vss}
