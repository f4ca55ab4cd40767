sampler energy per sample, one cell at a DC input of V_CM

* the cell runs the sampling cycle for warmup periods and is measured over
* the next. Each phase source is priced as V_high (vdd) times the charge it
* delivers from the start of its rising edge to the start of its falling edge,
* because an ideal source with slow edges takes most of its gate charge back,
* so the integral of v times i would count only a part of it. vload drives a
* known capacitor through rload with the same edges, to hold the method to
* C V^2.
.param vcm = 0.7
.param track = 5n
.param period = 10n
.param warmup = 3
.param cload = 100f
.param rload = 100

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
vin in 0 {vcm}
vsmp smp 0 pulse(0 {vdd} 0 100p 100p {track + 0.1n} {period})
vbot bot 0 pulse({vdd} 0 {track} 100p 100p 0.4n {period})
vload load 0 pulse(0 {vdd} 0 100p 100p {period / 2 - 0.1n} {period})
rload load loaded {rload}
cload loaded 0 {cload}

* the timing reaches the control block through these sources
vtrack track_v 0 {track}
vperiod period_v 0 {period}
vwarmup warmup_v 0 {warmup}

xdut in smp bot a b vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp}
+ ld={ld} wb={wb} lb={lb}

.option reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
set num_threads=1
op
let start = v(warmup_v) * v(period_v)
let track = v(track_v)
let period = v(period_v)
let high = v(vdd)
let stop = start + period + track
set start = "$&start"
let smp_end = start + track + 0.2n
let bot_start = start + track + 0.5n
let cycle_end = start + period
let load_end = start + period / 2
set smp_end = "$&smp_end"
set bot_start = "$&bot_start"
set cycle_end = "$&cycle_end"
set load_end = "$&load_end"
set stop = "$&stop"
set high = "$&high"
tran 5p $stop 0 5p

* charge delivered by each source, which ngspice counts as flowing into it
meas tran drawn_vdd integ i(vdd) from=$start to=$cycle_end
meas tran drawn_smp integ i(vsmp) from=$start to=$smp_end
meas tran drawn_bot integ i(vbot) from=$bot_start to=$stop
meas tran drawn_load integ i(vload) from=$start to=$load_end
let energy_vdd_fj = -$high * drawn_vdd * 1e15
let energy_smp_fj = -$high * drawn_smp * 1e15
let energy_bot_fj = -$high * drawn_bot * 1e15
let energy_fj = energy_vdd_fj + energy_smp_fj + energy_bot_fj
let load_fj = -$high * drawn_load * 1e15
print energy_vdd_fj energy_smp_fj energy_bot_fj energy_fj load_fj
.endc

.end
