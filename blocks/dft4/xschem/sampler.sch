v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname cw=@cw cla=@cla clb=@clb wsn=@wsn wsp=@wsp ls=@ls wdn=@wdn wdp=@wdp ld=@ld wb=@wb lb=@lb"
template="name=x1 cw=6.9 cla=6.9 clb=6.9 wsn=2 wsp=4 ls=0.15 wdn=0.42 wdp=0.84 ld=0.15 wb=4 lb=0.15"
}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W="'cw'" L="'cla'" MF=1 spiceprefix=X}
N 0 -330 0 -350 {lab=a}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l1 lab=a}
N 0 -270 0 -250 {lab=bottom}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l2 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -300 0 0 {name=C2 model=cap_mim_m3_1 W="'cw'" L="'cla'" MF=1 spiceprefix=X}
N 80 -330 80 -350 {lab=a}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l3 lab=a}
N 80 -270 80 -250 {lab=bottom}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l4 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C3 model=cap_mim_m3_1 W="'cw'" L="'clb'" MF=1 spiceprefix=X}
N 240 -330 240 -350 {lab=b}
C {devices/lab_pin.sym} 240 -350 0 0 {name=l5 lab=b}
N 240 -270 240 -250 {lab=bottom}
C {devices/lab_pin.sym} 240 -250 0 0 {name=l6 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C4 model=cap_mim_m3_1 W="'cw'" L="'clb'" MF=1 spiceprefix=X}
N 320 -330 320 -350 {lab=b}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l7 lab=b}
N 320 -270 320 -250 {lab=bottom}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l8 lab=bottom}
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
C {devices/lab_pin.sym} 120 -50 0 0 {name=l9 lab=a}
N 80 0 60 0 {lab=smp}
C {devices/lab_pin.sym} 60 0 0 0 {name=l10 lab=smp}
N 120 30 120 50 {lab=in}
C {devices/lab_pin.sym} 120 50 0 0 {name=l11 lab=in}
N 120 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 2 0 {name=l12 lab=vss}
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
C {devices/lab_pin.sym} 120 110 0 0 {name=l13 lab=in}
N 80 160 60 160 {lab=smpb1}
C {devices/lab_pin.sym} 60 160 0 0 {name=l14 lab=smpb1}
N 120 190 120 210 {lab=a}
C {devices/lab_pin.sym} 120 210 0 0 {name=l15 lab=a}
N 120 160 140 160 {lab=vdd}
C {devices/lab_pin.sym} 140 160 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
L="'ld'"
W="'wdp'"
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
N 420 -30 420 -50 {lab=smpb1}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l17 lab=smpb1}
N 380 0 360 0 {lab=smp}
C {devices/lab_pin.sym} 360 0 0 0 {name=l18 lab=smp}
N 420 30 420 50 {lab=vdd}
C {devices/lab_pin.sym} 420 50 0 0 {name=l19 lab=vdd}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M4
L="'ld'"
W="'wdn'"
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
N 420 130 420 110 {lab=smpb1}
C {devices/lab_pin.sym} 420 110 0 0 {name=l21 lab=smpb1}
N 380 160 360 160 {lab=smp}
C {devices/lab_pin.sym} 360 160 0 0 {name=l22 lab=smp}
N 420 190 420 210 {lab=vss}
C {devices/lab_pin.sym} 420 210 0 0 {name=l23 lab=vss}
N 420 160 440 160 {lab=vss}
C {devices/lab_pin.sym} 440 160 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M5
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
C {devices/lab_pin.sym} 120 350 0 0 {name=l25 lab=b}
N 80 400 60 400 {lab=smp}
C {devices/lab_pin.sym} 60 400 0 0 {name=l26 lab=smp}
N 120 430 120 450 {lab=in}
C {devices/lab_pin.sym} 120 450 0 0 {name=l27 lab=in}
N 120 400 140 400 {lab=vss}
C {devices/lab_pin.sym} 140 400 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=M6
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
C {devices/lab_pin.sym} 120 510 0 0 {name=l29 lab=in}
N 80 560 60 560 {lab=smpb2}
C {devices/lab_pin.sym} 60 560 0 0 {name=l30 lab=smpb2}
N 120 590 120 610 {lab=b}
C {devices/lab_pin.sym} 120 610 0 0 {name=l31 lab=b}
N 120 560 140 560 {lab=vdd}
C {devices/lab_pin.sym} 140 560 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M7
L="'ld'"
W="'wdp'"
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
N 420 370 420 350 {lab=smpb2}
C {devices/lab_pin.sym} 420 350 0 0 {name=l33 lab=smpb2}
N 380 400 360 400 {lab=smp}
C {devices/lab_pin.sym} 360 400 0 0 {name=l34 lab=smp}
N 420 430 420 450 {lab=vdd}
C {devices/lab_pin.sym} 420 450 0 0 {name=l35 lab=vdd}
N 420 400 440 400 {lab=vdd}
C {devices/lab_pin.sym} 440 400 2 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M8
L="'ld'"
W="'wdn'"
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
N 420 530 420 510 {lab=smpb2}
C {devices/lab_pin.sym} 420 510 0 0 {name=l37 lab=smpb2}
N 380 560 360 560 {lab=smp}
C {devices/lab_pin.sym} 360 560 0 0 {name=l38 lab=smp}
N 420 590 420 610 {lab=vss}
C {devices/lab_pin.sym} 420 610 0 0 {name=l39 lab=vss}
N 420 560 440 560 {lab=vss}
C {devices/lab_pin.sym} 440 560 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M9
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
N 720 -30 720 -50 {lab=bottom}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l41 lab=bottom}
N 680 0 660 0 {lab=bot}
C {devices/lab_pin.sym} 660 0 0 0 {name=l42 lab=bot}
N 720 30 720 50 {lab=vss}
C {devices/lab_pin.sym} 720 50 0 0 {name=l43 lab=vss}
N 720 0 740 0 {lab=vss}
C {devices/lab_pin.sym} 740 0 2 0 {name=l44 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=smp}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=bot}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=a}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=b}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vss}
