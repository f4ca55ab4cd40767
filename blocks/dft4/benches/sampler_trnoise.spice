sampler copy a over 1200 samples, with the switch noise in series

* diasc check sets each density to 4kT times the on-resistance of its switch
* from its own tables, and the timing from the time constants that go with
* them. Each cycle starts with smp rising; bot falls at track, smp falls
* 0.2 ns later and bot rises 0.3 ns after that. Every edge lies half a hold off
* the grid of the noise samples, because the solver stops when two
* breakpoints meet, so hold must divide 100 ps and track and period must be
* whole numbers of holds. The sizes must equal those of release_noise.
.param vcm = 0.7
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
.param tgate_density = 2.6e-17
.param bottom_density = 7.6e-18
.param hold = 25p
.param track = 2n
.param period = 3n

vdd vdd 0 {vdd}
vin in 0 {vcm}
vsmp smp 0 pulse(0 {vdd} {hold/2} 100p 100p {track + 100p} {period})
vbot bot 0 pulse({vdd} 0 {hold/2 + track} 100p 100p 400p {period})
vhold timing 0 {hold}
vperiod span 0 {period}

xdut in smp bot a b vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp} ld={ld} wb={wb} lb={lb}
.ic v(a)={vcm} v(b)={vcm}

* Gaussian samples held for one hold, which repeat under signoff's seed,
* where trnoise draws anew on every run
vnoise_a noise_a 0 dc 0 trrandom(2 {hold} 0 {sqrt(tgate_density/(2*hold))} 0)
vnoise_b noise_b 0 dc 0 trrandom(2 {hold} 0 {sqrt(tgate_density/(2*hold))} 0)
vnoise_bottom noise_bottom 0 dc 0 trrandom(2 {hold} 0 {sqrt(bottom_density/(2*hold))} 0)

* A source in series with a switch inside the cell can't be placed from here.
* A replica of each switch carries it instead, with the noise on one terminal
* and the other held, and its current is copied across the switch of the cell
* under test. Each top-plate switch has a whole sampler as its replica, so
* that its driver and edges are the cell's own. The bottom-plate switch is
* gated by bot alone, so a lone nfet of the same size replicates it. The
* replicas' edge charge comes along too, but it is the same in every cycle,
* so it moves the mean and not the spread.
breplica_a input_a 0 v = v(in) + v(noise_a)
vheld_a held_a in 0
xreplica_a input_a smp bot held_a in vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp} ld={ld} wb={wb} lb={lb}
bcopy_a in a i = i(vheld_a)

breplica_b input_b 0 v = v(in) + v(noise_b)
vheld_b held_b in 0
xreplica_b input_b smp bot in held_b vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp} ld={ld} wb={wb} lb={lb}
bcopy_b in b i = i(vheld_b)

* The bottom-plate noise is copied only while smp is high. In the hold the
* closed bottom switch would add its own noise to the floating top plates
* without freezing any charge, while the event figures read the hold with the
* bottom plates on a noiseless ground. Through the track the gate is one, and
* the bottom switch is open before smp falls.
breplica_bottom input_bottom 0 v = v(noise_bottom)
vheld_bottom held_bottom 0 0
xreplica_bottom input_bottom bot held_bottom 0 sky130_fd_pr__nfet_01v8 L={lb} W={wb} nf=1
+ ad={wb*0.29} as={wb*0.29} pd={2*(wb+0.29)} ps={2*(wb+0.29)} nrd={0.29/wb} nrs={0.29/wb} sa=0 sb=0 sd=0 mult=1 m=1
bcopy_bottom 0 xdut.bottom i = i(vheld_bottom) * v(smp) / {vdd}

.option reltol=1e-4 vntol=1e-9 abstol=1e-12

.control
set num_threads=1
op
let hold = v(timing)
let period = v(span)
let stop = 1200 * period + hold / 2
tran $&period $&stop 0 $&hold
linearize v(a)
let held = v(a)[1, length(v(a)) - 1]
let samples = length(held)
let spread = held - mean(held)
let held_uv = sqrt(mean(spread * spread)) * 1e6
print samples held_uv
.endc

.end
