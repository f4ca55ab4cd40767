v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 0 -330 0 -350 {lab=a}
C {devices/lab_pin.sym} 0 -350 0 0 {name=lC1t lab=a}
N 0 -270 0 -250 {lab=vss}
C {devices/lab_pin.sym} 0 -250 0 0 {name=lC1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -300 0 0 {name=C2 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 80 -330 80 -350 {lab=a}
C {devices/lab_pin.sym} 80 -350 0 0 {name=lC2t lab=a}
N 80 -270 80 -250 {lab=vss}
C {devices/lab_pin.sym} 80 -250 0 0 {name=lC2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C3 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 240 -330 240 -350 {lab=b}
C {devices/lab_pin.sym} 240 -350 0 0 {name=lC3t lab=b}
N 240 -270 240 -250 {lab=vss}
C {devices/lab_pin.sym} 240 -250 0 0 {name=lC3b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C4 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 320 -330 320 -350 {lab=b}
C {devices/lab_pin.sym} 320 -350 0 0 {name=lC4t lab=b}
N 320 -270 320 -250 {lab=vss}
C {devices/lab_pin.sym} 320 -250 0 0 {name=lC4b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C5 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 480 -330 480 -350 {lab=s}
C {devices/lab_pin.sym} 480 -350 0 0 {name=lC5t lab=s}
N 480 -270 480 -250 {lab=vss}
C {devices/lab_pin.sym} 480 -250 0 0 {name=lC5b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -300 0 0 {name=C6 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 560 -330 560 -350 {lab=s}
C {devices/lab_pin.sym} 560 -350 0 0 {name=lC6t lab=s}
N 560 -270 560 -250 {lab=vss}
C {devices/lab_pin.sym} 560 -250 0 0 {name=lC6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=0.15
W=1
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
C {devices/lab_pin.sym} 120 -50 0 0 {name=lM1d lab=a}
N 80 0 60 0 {lab=phi}
C {devices/lab_pin.sym} 60 0 0 0 {name=lM1g lab=phi}
N 120 30 120 50 {lab=s}
C {devices/lab_pin.sym} 120 50 0 0 {name=lM1s lab=s}
N 120 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 2 0 {name=lM1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=M2
L=0.15
W=2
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
N 120 130 120 110 {lab=s}
C {devices/lab_pin.sym} 120 110 0 0 {name=lM2d lab=s}
N 80 160 60 160 {lab=phib1}
C {devices/lab_pin.sym} 60 160 0 0 {name=lM2g lab=phib1}
N 120 190 120 210 {lab=a}
C {devices/lab_pin.sym} 120 210 0 0 {name=lM2s lab=a}
N 120 160 140 160 {lab=vdd}
C {devices/lab_pin.sym} 140 160 2 0 {name=lM2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3
L=0.15
W=1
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
N 320 -30 320 -50 {lab=b}
C {devices/lab_pin.sym} 320 -50 0 0 {name=lM3d lab=b}
N 280 0 260 0 {lab=phi}
C {devices/lab_pin.sym} 260 0 0 0 {name=lM3g lab=phi}
N 320 30 320 50 {lab=s}
C {devices/lab_pin.sym} 320 50 0 0 {name=lM3s lab=s}
N 320 0 340 0 {lab=vss}
C {devices/lab_pin.sym} 340 0 2 0 {name=lM3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=M4
L=0.15
W=2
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
N 320 130 320 110 {lab=s}
C {devices/lab_pin.sym} 320 110 0 0 {name=lM4d lab=s}
N 280 160 260 160 {lab=phib2}
C {devices/lab_pin.sym} 260 160 0 0 {name=lM4g lab=phib2}
N 320 190 320 210 {lab=b}
C {devices/lab_pin.sym} 320 210 0 0 {name=lM4s lab=b}
N 320 160 340 160 {lab=vdd}
C {devices/lab_pin.sym} 340 160 2 0 {name=lM4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5
L=0.15
W=1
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
N 520 -30 520 -50 {lab=s}
C {devices/lab_pin.sym} 520 -50 0 0 {name=lM5d lab=s}
N 480 0 460 0 {lab=rst}
C {devices/lab_pin.sym} 460 0 0 0 {name=lM5g lab=rst}
N 520 30 520 50 {lab=vr}
C {devices/lab_pin.sym} 520 50 0 0 {name=lM5s lab=vr}
N 520 0 540 0 {lab=vss}
C {devices/lab_pin.sym} 540 0 2 0 {name=lM5b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=M6
L=0.15
W=2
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
N 520 130 520 110 {lab=vr}
C {devices/lab_pin.sym} 520 110 0 0 {name=lM6d lab=vr}
N 480 160 460 160 {lab=rstb}
C {devices/lab_pin.sym} 460 160 0 0 {name=lM6g lab=rstb}
N 520 190 520 210 {lab=s}
C {devices/lab_pin.sym} 520 210 0 0 {name=lM6s lab=s}
N 520 160 540 160 {lab=vdd}
C {devices/lab_pin.sym} 540 160 2 0 {name=lM6b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M7
L=0.15
W=0.84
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
N 120 370 120 350 {lab=vdd}
C {devices/lab_pin.sym} 120 350 0 0 {name=lM7d lab=vdd}
N 80 400 60 400 {lab=phi}
C {devices/lab_pin.sym} 60 400 0 0 {name=lM7g lab=phi}
N 120 430 120 450 {lab=phib1}
C {devices/lab_pin.sym} 120 450 0 0 {name=lM7s lab=phib1}
N 120 400 140 400 {lab=vdd}
C {devices/lab_pin.sym} 140 400 2 0 {name=lM7b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=M8
L=0.15
W=0.42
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
N 120 530 120 510 {lab=phib1}
C {devices/lab_pin.sym} 120 510 0 0 {name=lM8d lab=phib1}
N 80 560 60 560 {lab=phi}
C {devices/lab_pin.sym} 60 560 0 0 {name=lM8g lab=phi}
N 120 590 120 610 {lab=vss}
C {devices/lab_pin.sym} 120 610 0 0 {name=lM8s lab=vss}
N 120 560 140 560 {lab=vss}
C {devices/lab_pin.sym} 140 560 2 0 {name=lM8b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M9
L=0.15
W=0.84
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
N 320 370 320 350 {lab=vdd}
C {devices/lab_pin.sym} 320 350 0 0 {name=lM9d lab=vdd}
N 280 400 260 400 {lab=phi}
C {devices/lab_pin.sym} 260 400 0 0 {name=lM9g lab=phi}
N 320 430 320 450 {lab=phib2}
C {devices/lab_pin.sym} 320 450 0 0 {name=lM9s lab=phib2}
N 320 400 340 400 {lab=vdd}
C {devices/lab_pin.sym} 340 400 2 0 {name=lM9b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=M10
L=0.15
W=0.42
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
N 320 530 320 510 {lab=phib2}
C {devices/lab_pin.sym} 320 510 0 0 {name=lM10d lab=phib2}
N 280 560 260 560 {lab=phi}
C {devices/lab_pin.sym} 260 560 0 0 {name=lM10g lab=phi}
N 320 590 320 610 {lab=vss}
C {devices/lab_pin.sym} 320 610 0 0 {name=lM10s lab=vss}
N 320 560 340 560 {lab=vss}
C {devices/lab_pin.sym} 340 560 2 0 {name=lM10b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M11
L=0.15
W=0.84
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
N 520 370 520 350 {lab=vdd}
C {devices/lab_pin.sym} 520 350 0 0 {name=lM11d lab=vdd}
N 480 400 460 400 {lab=rst}
C {devices/lab_pin.sym} 460 400 0 0 {name=lM11g lab=rst}
N 520 430 520 450 {lab=rstb}
C {devices/lab_pin.sym} 520 450 0 0 {name=lM11s lab=rstb}
N 520 400 540 400 {lab=vdd}
C {devices/lab_pin.sym} 540 400 2 0 {name=lM11b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=M12
L=0.15
W=0.42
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
N 520 530 520 510 {lab=rstb}
C {devices/lab_pin.sym} 520 510 0 0 {name=lM12d lab=rstb}
N 480 560 460 560 {lab=rst}
C {devices/lab_pin.sym} 460 560 0 0 {name=lM12g lab=rst}
N 520 590 520 610 {lab=vss}
C {devices/lab_pin.sym} 520 610 0 0 {name=lM12s lab=vss}
N 520 560 540 560 {lab=vss}
C {devices/lab_pin.sym} 540 560 2 0 {name=lM12b lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=s}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=vr}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=phi}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=rst}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p8 lab=vss}
