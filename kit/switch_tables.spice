transmission-gate device tables, sky130 1.8 V nfet and pfet at L = 0.15 um

* every device carries the geometry that xschem gives a single-finger device,
* and each terminal of the chord and small-signal devices has its own ammeter
.subckt nswitch d s sp sm g gq c w=1
vd d dc 0
vs s sc 0
xchord dc g sc 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
vsp sp spc 0
vsm sm smc 0
xsmall spc g smc 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
vq gq gc 0
vt c ct 0
xcharge ct gc ct 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
.ends

* the pfet body sits on the gate supply, as in a T-gate whose driver runs from it
.subckt pswitch d s sp sm g gq c w=1
vd d dc 0
vs s sc 0
xchord dc 0 sc g sky130_fd_pr__pfet_01v8 w={w} l=0.15
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
vsp sp spc 0
vsm sm smc 0
xsmall spc 0 smc g sky130_fd_pr__pfet_01v8 w={w} l=0.15
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
vq gq gc 0
vt c ct 0
xcharge ct gc ct g sky130_fd_pr__pfet_01v8 w={w} l=0.15
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
.ends

* signoff runs only a deck that places one of the library's cells, so an idle
* share2 with its switch held open is placed
vdd vdd 0 {vdd}
xidle 0 0 0 vdd 0 share2

* gate supply, the corner's own
vgate g 0 {vdd}

* chord terminals, V_D swept inside V_S
vd d 0 0
vs s 0 0

* small-signal terminals, 0.5 mV apart around the source sweep
bsp sp 0 v = v(s) + 0.25m
bsm sm 0 v = v(s) - 0.25m

* gate ramp from 0 to the gate supply, and the channel voltage under it
vramp ramp 0 pwl(0 0 0.5n 0 1.5n 1)
bq gq 0 v = v(g) * v(ramp)
vch c 0 0

* widths in um, dense where the kit's models bend; each bin edge (0.55, 1, 3, 5
* and 7 um) appears twice, on it and 2 nm above, because the models step there
xn01 d s sp sm g gq c nswitch w=0.42
xn02 d s sp sm g gq c nswitch w=0.445
xn03 d s sp sm g gq c nswitch w=0.47
xn04 d s sp sm g gq c nswitch w=0.51
xn05 d s sp sm g gq c nswitch w=0.55
xn06 d s sp sm g gq c nswitch w=0.552
xn07 d s sp sm g gq c nswitch w=0.59
xn08 d s sp sm g gq c nswitch w=0.64
xn09 d s sp sm g gq c nswitch w=0.74
xn10 d s sp sm g gq c nswitch w=0.8
xn11 d s sp sm g gq c nswitch w=0.86
xn12 d s sp sm g gq c nswitch w=0.93
xn13 d s sp sm g gq c nswitch w=1.0
xn14 d s sp sm g gq c nswitch w=1.002
xn15 d s sp sm g gq c nswitch w=1.3
xn16 d s sp sm g gq c nswitch w=1.7
xn17 d s sp sm g gq c nswitch w=3.0
xn18 d s sp sm g gq c nswitch w=3.002
xn19 d s sp sm g gq c nswitch w=3.25
xn20 d s sp sm g gq c nswitch w=3.45
xn21 d s sp sm g gq c nswitch w=3.65
xn22 d s sp sm g gq c nswitch w=3.9
xn23 d s sp sm g gq c nswitch w=4.1
xn24 d s sp sm g gq c nswitch w=4.2
xn25 d s sp sm g gq c nswitch w=4.3
xn26 d s sp sm g gq c nswitch w=4.4
xn27 d s sp sm g gq c nswitch w=4.5
xn28 d s sp sm g gq c nswitch w=4.65
xn29 d s sp sm g gq c nswitch w=4.8
xn30 d s sp sm g gq c nswitch w=5.0
xn31 d s sp sm g gq c nswitch w=5.002
xn32 d s sp sm g gq c nswitch w=5.15
xn33 d s sp sm g gq c nswitch w=5.4
xn34 d s sp sm g gq c nswitch w=5.7
xn35 d s sp sm g gq c nswitch w=6.0
xn36 d s sp sm g gq c nswitch w=6.45
xn37 d s sp sm g gq c nswitch w=7.0
xn38 d s sp sm g gq c nswitch w=7.002
xn39 d s sp sm g gq c nswitch w=30

xp01 d s sp sm g gq c pswitch w=0.42
xp02 d s sp sm g gq c pswitch w=0.445
xp03 d s sp sm g gq c pswitch w=0.47
xp04 d s sp sm g gq c pswitch w=0.51
xp05 d s sp sm g gq c pswitch w=0.55
xp06 d s sp sm g gq c pswitch w=0.552
xp07 d s sp sm g gq c pswitch w=0.59
xp08 d s sp sm g gq c pswitch w=0.64
xp09 d s sp sm g gq c pswitch w=0.74
xp10 d s sp sm g gq c pswitch w=0.8
xp11 d s sp sm g gq c pswitch w=0.86
xp12 d s sp sm g gq c pswitch w=0.93
xp13 d s sp sm g gq c pswitch w=1.0
xp14 d s sp sm g gq c pswitch w=1.002
xp15 d s sp sm g gq c pswitch w=1.3
xp16 d s sp sm g gq c pswitch w=1.7
xp17 d s sp sm g gq c pswitch w=3.0
xp18 d s sp sm g gq c pswitch w=3.002
xp19 d s sp sm g gq c pswitch w=3.25
xp20 d s sp sm g gq c pswitch w=3.45
xp21 d s sp sm g gq c pswitch w=3.65
xp22 d s sp sm g gq c pswitch w=3.9
xp23 d s sp sm g gq c pswitch w=4.1
xp24 d s sp sm g gq c pswitch w=4.2
xp25 d s sp sm g gq c pswitch w=4.3
xp26 d s sp sm g gq c pswitch w=4.4
xp27 d s sp sm g gq c pswitch w=4.5
xp28 d s sp sm g gq c pswitch w=4.65
xp29 d s sp sm g gq c pswitch w=4.8
xp30 d s sp sm g gq c pswitch w=5.0
xp31 d s sp sm g gq c pswitch w=5.002
xp32 d s sp sm g gq c pswitch w=5.15
xp33 d s sp sm g gq c pswitch w=5.4
xp34 d s sp sm g gq c pswitch w=5.7
xp35 d s sp sm g gq c pswitch w=6.0
xp36 d s sp sm g gq c pswitch w=6.45
xp37 d s sp sm g gq c pswitch w=7.0
xp38 d s sp sm g gq c pswitch w=7.002
xp39 d s sp sm g gq c pswitch w=30

* the small-signal devices read 0.5 mV across a channel, so the tolerances are
* set far below the defaults, at which current noise alone can make an off
* device's small-signal conductance negative. Below about 1e-16 A the operating
* point no longer converges.
.option reltol=1e-6 abstol=1e-15 noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set instances = ( n01 n02 n03 n04 n05 n06 n07 n08 n09 n10 n11 n12 n13 n14 n15 n16 n17 n18
+ n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 p01
+ p02 p03 p04 p05 p06 p07 p08 p09 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23
+ p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39 )

* chord and small-signal currents of every instance
set columns = ( v(s) )
foreach inst $instances
  set columns = ( $columns v.x{$inst}.vd#branch v.x{$inst}.vs#branch v.x{$inst}.vsp#branch v.x{$inst}.vsm#branch )
end

* every gate runs from the corner's own supply, which signoff sets as vdd
op
let gate_supply = v(g)
set supply = "$&gate_supply"
dc vd 0 $supply 0.05 vs 0 $supply 0.05
wrdata conductance.txt $columns
let grid_points = length(v(s))
print grid_points

* charge drawn from the gate supply on the rising gate edge, and charge taken
* by the source and drain together, one transient for each channel voltage,
* 0.1 V apart and ending on the supply
echo supply channel $instances > charge.txt
echo supply channel $instances > terminal.txt
set done = 0
foreach grid 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2
  set chan = $grid
  if $grid > $supply - 0.001
    set chan = $supply
  end
  if $done = 0
    alter vch dc = $chan
    tran 20p 2.5n
    set row = ( $supply $chan )
    set terminal_row = ( $supply $chan )
    foreach inst $instances
      let charge = integ(i(v.x{$inst}.vq))
      let q = charge[length(charge) - 1]
      set row = ( $row "$&q" )
      let taken = integ(i(v.x{$inst}.vt))
      let q = taken[length(taken) - 1]
      set terminal_row = ( $terminal_row "$&q" )
    end
    echo $row >> charge.txt
    echo $terminal_row >> terminal.txt
    destroy
  end
  if $grid > $supply - 0.001
    set done = 1
  end
end
.endc

.end
