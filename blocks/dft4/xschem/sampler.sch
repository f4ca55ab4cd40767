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
C {swgroup.sym} 200 200 0 0 {name=x1 wsn="'wsn'" wsp="'wsp'" ls="'ls'" wb="'wb'" lb="'lb'"}
N 120 120 100 120 {lab=in}
C {devices/lab_pin.sym} 100 120 0 0 {name=l9 lab=in}
N 120 160 100 160 {lab=smp}
C {devices/lab_pin.sym} 100 160 0 0 {name=l10 lab=smp}
N 120 200 100 200 {lab=smpb1}
C {devices/lab_pin.sym} 100 200 0 0 {name=l11 lab=smpb1}
N 120 240 100 240 {lab=smpb2}
C {devices/lab_pin.sym} 100 240 0 0 {name=l12 lab=smpb2}
N 120 280 100 280 {lab=bot}
C {devices/lab_pin.sym} 100 280 0 0 {name=l13 lab=bot}
N 280 120 300 120 {lab=a}
C {devices/lab_pin.sym} 300 120 2 0 {name=l14 lab=a}
N 280 160 300 160 {lab=b}
C {devices/lab_pin.sym} 300 160 2 0 {name=l15 lab=b}
N 280 200 300 200 {lab=bottom}
C {devices/lab_pin.sym} 300 200 2 0 {name=l16 lab=bottom}
N 200 60 200 40 {lab=vdd}
C {devices/lab_pin.sym} 200 40 0 0 {name=l17 lab=vdd}
N 200 340 200 360 {lab=vss}
C {devices/lab_pin.sym} 200 360 0 0 {name=l18 lab=vss}
C {driver.sym} 600 200 0 0 {name=x2 wn="'wdn'" wp="'wdp'" l="'ld'"}
N 520 200 500 200 {lab=smp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l19 lab=smp}
N 680 200 700 200 {lab=smpb1}
C {devices/lab_pin.sym} 700 200 2 0 {name=l20 lab=smpb1}
N 600 140 600 120 {lab=vdd}
C {devices/lab_pin.sym} 600 120 0 0 {name=l21 lab=vdd}
N 600 260 600 280 {lab=vss}
C {devices/lab_pin.sym} 600 280 0 0 {name=l22 lab=vss}
C {driver.sym} 900 200 0 0 {name=x3 wn="'wdn'" wp="'wdp'" l="'ld'"}
N 820 200 800 200 {lab=smp}
C {devices/lab_pin.sym} 800 200 0 0 {name=l23 lab=smp}
N 980 200 1000 200 {lab=smpb2}
C {devices/lab_pin.sym} 1000 200 2 0 {name=l24 lab=smpb2}
N 900 140 900 120 {lab=vdd}
C {devices/lab_pin.sym} 900 120 0 0 {name=l25 lab=vdd}
N 900 260 900 280 {lab=vss}
C {devices/lab_pin.sym} 900 280 0 0 {name=l26 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=smp}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=bot}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=a}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=b}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vss}
