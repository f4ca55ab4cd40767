sampler linearity, a pseudo-differential pair of sampler cells on an off-bin tone at -1 dBFS

* every cycle starts with smp rising. bot falls at track, smp falls 0.2 ns
* later and bot rises 0.3 ns after that, each time naming the start of a
* 100 ps edge. The sampling instant is the middle of the bot falling edge, and
* each copy is read in the middle of its hold, once its bottom plates are
* grounded again. The tone runs cycles periods of its own over the record of
* samples, an odd count coprime to samples, so that no window is needed.
.param vcm = 0.7
.param vfs = 0.2
.param track = 5n
.param period = 10n
.param samples = 100
.param cycles = 47
.param warmup = 4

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

.param amplitude = {vfs * pow(10, -1 / 20)}
.param fin = {cycles / (samples * period)}
.param instant = {track + 50p}
.param read = {(track + 0.6n + period) / 2}

vdd vdd 0 {vdd}
vinp inp 0 sin({vcm} {amplitude / 2} {fin})
vinn inn 0 sin({vcm} {-amplitude / 2} {fin})
vsmp smp 0 pulse(0 {vdd} 0 100p 100p {track + 0.1n} {period})
vbot bot 0 pulse({vdd} 0 {track} 100p 100p 0.4n {period})

* the timing reaches the control block through these sources
vinstant instant_v 0 {instant}
vread read_v 0 {read}
vfin fin_v 0 {fin}
vamplitude amplitude_v 0 {amplitude}
vperiod period_v 0 {period}
vwarmup warmup_v 0 {warmup}
vsamples samples_v 0 {samples}

xp inp smp bot ap bp vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp}
+ ld={ld} wb={wb} lb={lb}
xn inn smp bot an bn vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp}
+ ld={ld} wb={wb} lb={lb}

* these tolerances hold SNDR to 0.1 dB up to about 60 dB and limit it near 88 dB,
* where ten times tighter ones, which take three times as long, read 95 dB
.option reltol=1e-5 abstol=1e-12 vntol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let first = v(warmup_v) * v(period_v) + v(read_v)
let stop = first + (v(samples_v) - 1) * v(period_v) + v(period_v) / 4
let most = v(period_v) / 200
set period = "$&v(period_v)"
tran $period $&stop $&first $&most

* linearize keeps the time points from the first read on, one period apart.
* The timing sources go along as vectors, because a control variable would
* round the tone frequency to six digits and spoil its coherence.
linearize v(ap) v(an) v(bp) v(bn) v(instant_v) v(read_v) v(fin_v) v(amplitude_v)
let held_a = v(ap) - v(an)
let held_b = v(bp) - v(bn)
let sampled = time + v(instant_v) - v(read_v)
let ideal = v(amplitude_v) * sin(2 * pi * v(fin_v) * sampled)
let quadrature = v(amplitude_v) * cos(2 * pi * v(fin_v) * sampled)
let samples = length(held_a)
wrdata sampler.txt sampled ideal quadrature held_a held_b
print samples
.endc

.end
