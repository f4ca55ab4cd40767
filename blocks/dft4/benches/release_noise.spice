sampler release events, each switch state held static

* One instance is held in each state of a sampling cycle: track (both
* phases high), between (bottom plate released), open (top plates released
* too) and hold (bottom plates grounded again). With event 0 the deck prints
* only the impedance matrices. diasc builds C and G of every state from them
* and passes the weights w = C_F^T g and the band of event 1 or 2, which then
* drive the state just before that event.
.param event = 0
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

* C = Im(Y) / omega holds at any frequency when every node is driven, so low
* and high need only resolve both parts of Y in the printed digits; diasc
* fails a state whose C moves by more than 0.1 % between them
.param low = 1e7
.param high = 1e8
.param start = 1e6
.param stop = 1e12
.param w_a = 0
.param w_b = 0
.param w_bottom = 0
.param w_smpb1 = 0
.param w_smpb2 = 0
.param drive_track = {event == 1 ? 1 : 0}
.param drive_between = {event == 2 ? 1 : 0}

* the bias paths only set the operating point of the floating nodes; diasc
* checks that their poles lie three decades under the band
.param rbias = 1e12
.param rhold = 1e9

vdd vdd 0 {vdd}
vin in 0 {vcm}

xtrack in vdd vdd track_a track_b vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp} ld={ld} wb={wb} lb={lb}
xbetween in vdd 0 between_a between_b vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp} ld={ld} wb={wb} lb={lb}
xopen in 0 0 open_a open_b vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp} ld={ld} wb={wb} lb={lb}
xhold in 0 vdd hold_a hold_b vdd 0 sampler cw={cw} cla={cl} clb={cl} wsn={wsn} wsp={wsp} ls={ls} wdn={wdn} wdp={wdp} ld={ld} wb={wb} lb={lb}

* top-level names for the inner nets, so that every node is driven and read alike
vtrack_bottom xtrack.bottom track_bottom 0
vtrack_smpb1 xtrack.smpb1 track_smpb1 0
vtrack_smpb2 xtrack.smpb2 track_smpb2 0
vbetween_bottom xbetween.bottom between_bottom 0
vbetween_smpb1 xbetween.smpb1 between_smpb1 0
vbetween_smpb2 xbetween.smpb2 between_smpb2 0
vopen_bottom xopen.bottom open_bottom 0
vopen_smpb1 xopen.smpb1 open_smpb1 0
vopen_smpb2 xopen.smpb2 open_smpb2 0
vhold_bottom xhold.bottom hold_bottom 0
vhold_smpb1 xhold.smpb1 hold_smpb1 0
vhold_smpb2 xhold.smpb2 hold_smpb2 0

rbetween_bottom between_bottom 0 {rbias}
ropen_a open_a in {rhold}
ropen_b open_b in {rhold}
ropen_bottom open_bottom 0 {rbias}
rhold_a hold_a in {rhold}
rhold_b hold_b in {rhold}

* drive currents: the weights of the chosen event, then unit columns
i_track_a 0 track_a dc 0 ac {drive_track * w_a}
i_track_b 0 track_b dc 0 ac {drive_track * w_b}
i_track_bottom 0 track_bottom dc 0 ac {drive_track * w_bottom}
i_track_smpb1 0 track_smpb1 dc 0 ac {drive_track * w_smpb1}
i_track_smpb2 0 track_smpb2 dc 0 ac {drive_track * w_smpb2}
i_between_a 0 between_a dc 0 ac {drive_between * w_a}
i_between_b 0 between_b dc 0 ac {drive_between * w_b}
i_between_bottom 0 between_bottom dc 0 ac {drive_between * w_bottom}
i_between_smpb1 0 between_smpb1 dc 0 ac {drive_between * w_smpb1}
i_between_smpb2 0 between_smpb2 dc 0 ac {drive_between * w_smpb2}
i_open_a 0 open_a dc 0 ac 0
i_open_b 0 open_b dc 0 ac 0
i_open_bottom 0 open_bottom dc 0 ac 0
i_open_smpb1 0 open_smpb1 dc 0 ac 0
i_open_smpb2 0 open_smpb2 dc 0 ac 0
i_hold_a 0 hold_a dc 0 ac 0
i_hold_b 0 hold_b dc 0 ac 0
i_hold_bottom 0 hold_bottom dc 0 ac 0
i_hold_smpb1 0 hold_smpb1 dc 0 ac 0
i_hold_smpb2 0 hold_smpb2 dc 0 ac 0

* the weighted sum w^T v of the driven state, the output of .noise
bsum sum 0 v = {drive_track} * ({w_a}*v(track_a) + {w_b}*v(track_b) + {w_bottom}*v(track_bottom)
+ + {w_smpb1}*v(track_smpb1) + {w_smpb2}*v(track_smpb2))
+ + {drive_between} * ({w_a}*v(between_a) + {w_b}*v(between_b) + {w_bottom}*v(between_bottom)
+ + {w_smpb1}*v(between_smpb1) + {w_smpb2}*v(between_smpb2))

* .noise needs an input source with an AC value, and vin must have none
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

vevent chosen 0 {event}
vlow lowest 0 {low}
vhigh highest 0 {high}
vstart first 0 {start}
vstop last 0 {stop}
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1k

.control
op
let event = v(chosen)
let kelvin = v(kelvin)
let value = v(lowest)
set low = $&value
let value = v(highest)
set high = $&value
let value = v(first)
set start = $&value
let value = v(last)
set stop = $&value

* the sweep stops three times over the highest pole, and the 1/f^2 tail above
* it is added as psd(stop) stop; diasc/events.py says why it stops there
if event > 0
  ac dec 50 $start $stop
  let f = real(frequency)
  let n = length(f)
  let step = f[1,n-1] - f[0,n-2]
  let psd = 4 * boltz * op1.kelvin * real(v(sum))
  let area = step * (psd[0,n-2] + psd[1,n-1]) / 2
  let event_uv = sqrt(mean(area) * (n - 1) + psd[n-1] * f[n-1]) * 1e6
  print event_uv
  noise v(sum) vreference dec 50 $start $stop
  setplot noise1
  let f = real(frequency)
  let n = length(f)
  let step = f[1,n-1] - f[0,n-2]
  let psd = onoise_spectrum * onoise_spectrum
  let area = step * (psd[0,n-2] + psd[1,n-1]) / 2
  let noise_uv = sqrt(mean(area) * (n - 1) + psd[n-1] * f[n-1]) * 1e6
  print noise_uv
end

* impedance columns: a unit current into one node of every state at once
foreach state track between open hold
  foreach node a b bottom smpb1 smpb2
    alter i_{$state}_{$node} acmag = 0
  end
end
foreach drive a b bottom smpb1 smpb2
  foreach state track between open hold
    alter i_{$state}_{$drive} acmag = 1
  end
  ac lin 1 $low $low
  foreach state track between open hold
    foreach node a b bottom smpb1 smpb2
      let z_{$state}_{$node}_{$drive}_low_re = real(v({$state}_{$node}))
      let z_{$state}_{$node}_{$drive}_low_im = imag(v({$state}_{$node}))
      print z_{$state}_{$node}_{$drive}_low_re z_{$state}_{$node}_{$drive}_low_im
    end
  end
  ac lin 1 $high $high
  foreach state track between open hold
    foreach node a b bottom smpb1 smpb2
      let z_{$state}_{$node}_{$drive}_high_re = real(v({$state}_{$node}))
      let z_{$state}_{$node}_{$drive}_high_im = imag(v({$state}_{$node}))
      print z_{$state}_{$node}_{$drive}_high_re z_{$state}_{$node}_{$drive}_high_im
    end
  end
  foreach state track between open hold
    alter i_{$state}_{$drive} acmag = 0
  end
end
.endc

.end
