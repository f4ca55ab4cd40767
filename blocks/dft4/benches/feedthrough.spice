clock feedthrough residual of one full phase, share2, share2u and sharemul

* every operand starts at the same level, so what is left after the phase is
* the charge that the switch edges put on the nodes and did not take back
.param level1 = 0.5
.param level2 = 0.9
.param level3 = 1.3

vdd vdd 0 {vdd}
vphi phi 0 pulse(0 {vdd} 2n 100p 100p 20n 100n)
vrst rst 0 0

vl1 l1 0 {level1}
vl2 l2 0 {level2}
vl3 l3 0 {level3}

xeq1 eq1a eq1b phi vdd 0 share2
xeq2 eq2a eq2b phi vdd 0 share2
xeq3 eq3a eq3b phi vdd 0 share2
xun1 un1a un1b phi vdd 0 share2u
xun2 un2a un2b phi vdd 0 share2u
xun3 un3a un3b phi vdd 0 share2u
xsm1 sm1a sm1b sm1s l1 phi rst vdd 0 sharemul
xsm2 sm2a sm2b sm2s l2 phi rst vdd 0 sharemul
xsm3 sm3a sm3b sm3s l3 phi rst vdd 0 sharemul

.ic v(eq1a)={level1} v(eq1b)={level1} v(un1a)={level1} v(un1b)={level1}
.ic v(sm1a)={level1} v(sm1b)={level1} v(sm1s)={level1}
.ic v(eq2a)={level2} v(eq2b)={level2} v(un2a)={level2} v(un2b)={level2}
.ic v(sm2a)={level2} v(sm2b)={level2} v(sm2s)={level2}
.ic v(eq3a)={level3} v(eq3b)={level3} v(un3a)={level3} v(un3b)={level3}
.ic v(sm3a)={level3} v(sm3b)={level3} v(sm3s)={level3}

* a residual of 0.1 mV is a part in 10^4 of the level, under the default
* tolerances' error
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran 5p 26n
let kept = 1e3
foreach node eq1a eq1b eq2a eq2b eq3a eq3b un1a un1b un2a un2b un3a un3b sm1a sm1b sm1s sm2a sm2b sm2s sm3a sm3b sm3s
  meas tran before_$node find v($node) at=1.5n
  meas tran after_$node find v($node) at=25n
  let residual_mv_$node = (after_$node - before_$node) * 1e3
  print residual_mv_$node
end
let level_1 = 0.5
.endc

.end
