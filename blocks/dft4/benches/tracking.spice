sampler tracking from the opposite full scale, one cell for each direction

* cell xup tracks V_CM + V_FS/2 with both copies preset to V_CM - V_FS/2, and
* cell xdown the other way round. smp rises at 0 and bot falls at track, each
* naming the start of a 100 ps edge. The error is read across each copy as bot
* starts to fall, positive while the copy is short of its input. A reading at
* the middle of the edge would add the charge that the bottom switch injects
* while it opens, about 2 mV at tt, which is an offset and not a settling error.
.param vcm = 0.7
.param vfs = 0.2
.param track = 5n

.param cw = 6.03
.param cl = 6.03
.param wsn = 1
.param wsp = 2
.param ls = 0.15
.param wdn = 0.42
.param wdp = 0.84
.param ld = 0.15
.param wb = 2
.param lb = 0.15

vdd vdd 0 {vdd}
vup up 0 {vcm + vfs / 2}
vdown down 0 {vcm - vfs / 2}
vsmp smp 0 pulse(0 {vdd} 0 100p 100p {track + 0.1n} 1u)
vbot bot 0 pulse({vdd} 0 {track} 100p 100p 0.4n 1u)

* the timing and full scale reach the control block through these sources
vtrack track_v 0 {track}
vscale scale_v 0 {vfs}

xup up smp bot aup bup vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp}
+ ld={ld} wb={wb} lb={lb}
xdown down smp bot adown bdown vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp}
+ ld={ld} wb={wb} lb={lb}

.ic v(aup)={vcm - vfs / 2} v(bup)={vcm - vfs / 2} v(adown)={vcm + vfs / 2} v(bdown)={vcm + vfs / 2}

* errors down to 1e-6 of full scale must be resolved
.option reltol=1e-6 abstol=1e-13 vntol=1e-9

.control
set num_threads=1
op
set track = "$&v(track_v)"
let scale = v(scale_v)
let target_up = v(up)
let target_down = v(down)
set scale = "$&scale"
set target_up = "$&target_up"
set target_down = "$&target_down"
* the transient ends on the reading, whose last point keeps every digit that
* meas would round away
tran 5p $track 0 5p
let last = length(time) - 1
let up_a = v(aup)[last] - v(xup.bottom)[last]
let up_b = v(bup)[last] - v(xup.bottom)[last]
let down_a = v(adown)[last] - v(xdown.bottom)[last]
let down_b = v(bdown)[last] - v(xdown.bottom)[last]
let track_up_a_pct = 100 * ($target_up - up_a) / $scale
let track_up_b_pct = 100 * ($target_up - up_b) / $scale
let track_down_a_pct = 100 * (down_a - $target_down) / $scale
let track_down_b_pct = 100 * (down_b - $target_down) / $scale
print track_up_a_pct track_up_b_pct track_down_a_pct track_down_b_pct
.endc

.end
