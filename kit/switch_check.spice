T-gate chord resistance at off-grid widths and voltages, against the switch tables

* devices carry the geometry that xschem gives a single-finger device, as in the tables
.subckt chord_tgate a b g wn=0.42 wp=0.42
va a an 0
vb b bn 0
xn an g bn 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp an 0 bn g sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends

* signoff runs only a deck that places one of the library's cells, so an idle
* share2 with its switch held open is placed
vdd vdd 0 {vdd}
xidle 0 0 0 vdd 0 share2

vgate g 0 {vdd}

* terminal pairs, none on the 50 mV grid of the tables
va1 a1 0 0.12
vb1 b1 0 0.07
va2 a2 0 0.37
vb2 b2 0 0.43
va3 a3 0 0.62
vb3 b3 0 0.56
va4 a4 0 0.88
vb4 b4 0 0.93
va5 a5 0 1.23
vb5 b5 0 1.17
va6 a6 0 1.52
vb6 b6 0 1.47

xmin1 a1 b1 g chord_tgate wn=0.42 wp=0.42
xmin2 a2 b2 g chord_tgate wn=0.42 wp=0.42
xmin3 a3 b3 g chord_tgate wn=0.42 wp=0.42
xmin4 a4 b4 g chord_tgate wn=0.42 wp=0.42
xmin5 a5 b5 g chord_tgate wn=0.42 wp=0.42
xmin6 a6 b6 g chord_tgate wn=0.42 wp=0.42

* widths between grid points of the tables
xwide1 a1 b1 g chord_tgate wn=2.3 wp=4.6
xwide2 a2 b2 g chord_tgate wn=2.3 wp=4.6
xwide3 a3 b3 g chord_tgate wn=2.3 wp=4.6
xwide4 a4 b4 g chord_tgate wn=2.3 wp=4.6
xwide5 a5 b5 g chord_tgate wn=2.3 wp=4.6
xwide6 a6 b6 g chord_tgate wn=2.3 wp=4.6

.option reltol=1e-6

.control
set num_threads=1
op
* chord resistance from the mean of the two terminal currents
foreach gate min wide
  foreach pair 1 2 3 4 5 6
    let r_{$gate}_{$pair} = 2 * (v(a{$pair}) - v(b{$pair})) / (i(v.x{$gate}{$pair}.va) - i(v.x{$gate}{$pair}.vb))
    print r_{$gate}_{$pair}
  end
end
.endc

.end
