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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C5 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 400 -330 400 -350 {lab=b}
C {devices/lab_pin.sym} 400 -350 0 0 {name=lC5t lab=b}
N 400 -270 400 -250 {lab=vss}
C {devices/lab_pin.sym} 400 -250 0 0 {name=lC5b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C6 model=cap_mim_m3_1 W=6.55 L=6.55 MF=1 spiceprefix=X}
N 480 -330 480 -350 {lab=b}
C {devices/lab_pin.sym} 480 -350 0 0 {name=lC6t lab=b}
N 480 -270 480 -250 {lab=vss}
C {devices/lab_pin.sym} 480 -250 0 0 {name=lC6b lab=vss}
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
N 120 30 120 50 {lab=b}
C {devices/lab_pin.sym} 120 50 0 0 {name=lM1s lab=b}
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
N 120 130 120 110 {lab=b}
C {devices/lab_pin.sym} 120 110 0 0 {name=lM2d lab=b}
N 80 160 60 160 {lab=phib}
C {devices/lab_pin.sym} 60 160 0 0 {name=lM2g lab=phib}
N 120 190 120 210 {lab=a}
C {devices/lab_pin.sym} 120 210 0 0 {name=lM2s lab=a}
N 120 160 140 160 {lab=vdd}
C {devices/lab_pin.sym} 140 160 2 0 {name=lM2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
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
N 420 -30 420 -50 {lab=vdd}
C {devices/lab_pin.sym} 420 -50 0 0 {name=lM3d lab=vdd}
N 380 0 360 0 {lab=phi}
C {devices/lab_pin.sym} 360 0 0 0 {name=lM3g lab=phi}
N 420 30 420 50 {lab=phib}
C {devices/lab_pin.sym} 420 50 0 0 {name=lM3s lab=phib}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 2 0 {name=lM3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M4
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
N 420 130 420 110 {lab=phib}
C {devices/lab_pin.sym} 420 110 0 0 {name=lM4d lab=phib}
N 380 160 360 160 {lab=phi}
C {devices/lab_pin.sym} 360 160 0 0 {name=lM4g lab=phi}
N 420 190 420 210 {lab=vss}
C {devices/lab_pin.sym} 420 210 0 0 {name=lM4s lab=vss}
N 420 160 440 160 {lab=vss}
C {devices/lab_pin.sym} 440 160 2 0 {name=lM4b lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=phi}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vss}
