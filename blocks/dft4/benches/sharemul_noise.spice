sharemul noise of its two release events, switches held static

* one instance with the reset switch closed, whose stealing node freezes at
* its release, and three with the share switches closed, one for each figure
.param vcm = {vdd/2}
.param rbias = 1e11

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcm cm 0 {vcm}

* the bias resistors only set the operating point: their corner with the
* least capacitance they see lies near 10 Hz, five decades below the sweep
xreset ar br s cm off on vdd 0 sharemul
rar ar cm {rbias}
rbr br cm {rbias}
ireset 0 s dc 0 ac 1

xoperand a1 b1 s1 cm on off vdd 0 sharemul
rs1 s1 cm {rbias}
ioperand 0 a1 dc 0 ac 1

xcopies a2 b2 s2 cm on off vdd 0 sharemul
rs2 s2 cm {rbias}
icopies b2 a2 dc 0 ac 1

xsteal a3 b3 s3 cm on off vdd 0 sharemul
rs3 s3 cm {rbias}
isteal 0 s3 dc 0 ac 1

btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1k

.control
op
let kelvin = v(kelvin)

* equilibrium noise, 4kT Re(Z) integrated over the sweep for each figure
ac dec 50 1e6 1e12
let f = real(frequency)
let n = length(f)
let step = f[1,n-1] - f[0,n-2]
let psd = 4 * boltz * op1.kelvin * real(v(s))
let area = step * (psd[0,n-2] + psd[1,n-1]) / 2
let reset_uv = sqrt(mean(area) * (n - 1)) * 1e6
let psd = 4 * boltz * op1.kelvin * real(v(a1))
let area = step * (psd[0,n-2] + psd[1,n-1]) / 2
let operand_uv = sqrt(mean(area) * (n - 1)) * 1e6
let psd = 4 * boltz * op1.kelvin * real(v(a2) - v(b2))
let area = step * (psd[0,n-2] + psd[1,n-1]) / 2
let copies_uv = sqrt(mean(area) * (n - 1)) * 1e6
let psd = 4 * boltz * op1.kelvin * real(v(s3))
let area = step * (psd[0,n-2] + psd[1,n-1]) / 2
let steal_uv = sqrt(mean(area) * (n - 1)) * 1e6
print reset_uv operand_uv copies_uv steal_uv
.endc

.end
