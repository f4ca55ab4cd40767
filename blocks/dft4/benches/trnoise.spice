share2 copy difference over 1200 share operations, with the switch noise in series

* diasc check sets density to 4kT times the switch's on-resistance from its
* own tables, and the timing from the time constant that goes with it. The
* switch is on for on in each period and off at every multiple of the period.
* Every edge lies half a hold off the grid of the noise samples, because the
* solver stops when two breakpoints meet, so hold must divide 100 ps and on
* and period must be whole numbers of holds.
.param vcm = 0.5
.param density = 2.6e-17
.param hold = 25p
.param on = 1n
.param period = 1.5n

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vphi phi 0 pulse(0 {vdd} {hold/2} 100p 100p {on} {period})
vhold timing 0 {hold}
vperiod span 0 {period}

* Gaussian samples held for one hold, which repeat under signoff's seed,
* where trnoise draws anew on every run
vnoise held 0 dc 0 trrandom(2 {hold} 0 {sqrt(density/(2*hold))} 0)

* A source in series with the switch inside the cell can't be placed from here.
* A replica carries it instead, with the noise on one terminal and the other
* held, and its switch current is copied between the operands. The replica's
* own edge charge comes along too, but it is the same in every period, so it
* moves the mean and not the spread.
breplica ap 0 v = v(cm) + v(held)
vheld bp cm 0
xreplica ap bp phi vdd 0 share2
bcopy a b i = i(vheld)

xdut a b phi vdd 0 share2
.ic v(a)={vcm} v(b)={vcm}

.option reltol=1e-4 vntol=1e-9 abstol=1e-12

.control
set num_threads=1
op
let hold = v(timing)
let period = v(span)
let stop = 1200 * period + hold / 2
tran $&period $&stop 0 $&hold
linearize v(a) v(b)
let difference = v(a) - v(b)
let frozen = difference[1, length(difference) - 1]
let operations = length(frozen)
let spread = frozen - mean(frozen)
let difference_uv = sqrt(mean(spread * spread)) * 1e6
print operations difference_uv
.endc

.end
