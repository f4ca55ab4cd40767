v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wsn=@wsn wsp=@wsp ls=@ls wb=@wb lb=@lb"
template="name=x1 wsn=2 wsp=4 ls=0.15 wb=4 lb=0.15"
}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L="'ls'"
W="'wsn'"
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
N 120 -30 120 -50 {lab=a}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l1 lab=a}
N 80 0 60 0 {lab=smp}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2 lab=smp}
N 120 30 120 50 {lab=in}
C {devices/lab_pin.sym} 120 50 0 0 {name=l3 lab=in}
N 120 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=M2
L="'ls'"
W="'wsp'"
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
N 120 130 120 110 {lab=in}
C {devices/lab_pin.sym} 120 110 0 0 {name=l5 lab=in}
N 80 160 60 160 {lab=smpb1}
C {devices/lab_pin.sym} 60 160 0 0 {name=l6 lab=smpb1}
N 120 190 120 210 {lab=a}
C {devices/lab_pin.sym} 120 210 0 0 {name=l7 lab=a}
N 120 160 140 160 {lab=vdd}
C {devices/lab_pin.sym} 140 160 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M3
L="'ls'"
W="'wsn'"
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
N 120 370 120 350 {lab=b}
C {devices/lab_pin.sym} 120 350 0 0 {name=l9 lab=b}
N 80 400 60 400 {lab=smp}
C {devices/lab_pin.sym} 60 400 0 0 {name=l10 lab=smp}
N 120 430 120 450 {lab=in}
C {devices/lab_pin.sym} 120 450 0 0 {name=l11 lab=in}
N 120 400 140 400 {lab=vss}
C {devices/lab_pin.sym} 140 400 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=M4
L="'ls'"
W="'wsp'"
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
N 120 530 120 510 {lab=in}
C {devices/lab_pin.sym} 120 510 0 0 {name=l13 lab=in}
N 80 560 60 560 {lab=smpb2}
C {devices/lab_pin.sym} 60 560 0 0 {name=l14 lab=smpb2}
N 120 590 120 610 {lab=b}
C {devices/lab_pin.sym} 120 610 0 0 {name=l15 lab=b}
N 120 560 140 560 {lab=vdd}
C {devices/lab_pin.sym} 140 560 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5
L="'lb'"
W="'wb'"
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
N 420 -30 420 -50 {lab=bottom}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l17 lab=bottom}
N 380 0 360 0 {lab=bot}
C {devices/lab_pin.sym} 360 0 0 0 {name=l18 lab=bot}
N 420 30 420 50 {lab=vss}
C {devices/lab_pin.sym} 420 50 0 0 {name=l19 lab=vss}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 2 0 {name=l20 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=smp}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=smpb1}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=smpb2}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=bot}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=bottom}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=a}
C {devices/iopin.sym} -200 180 0 0 {name=p8 lab=b}
C {devices/iopin.sym} -200 220 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 260 0 0 {name=p10 lab=vss}
