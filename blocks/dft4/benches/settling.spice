settling of a full-scale step, share2 and sharemul at five common-mode levels

* operands start at opposite full scale around each level, and the stealing
* capacitor of sharemul starts at the level itself. Each instance has its own
* phase, whose length in ns diasc check sets so that the model leaves 0.2 % of
* full scale; the defaults are for a run by hand.
.param fs = 0.4
.param level1 = 0.3
.param level2 = 0.55
.param level3 = 0.8
.param level4 = 1.05
.param level5 = 1.3

.param phase_sh1 = 3
.param phase_sh2 = 3
.param phase_sh3 = 3
.param phase_sh4 = 3
.param phase_sh5 = 3

.param phase_sm1 = 3
.param phase_sm2 = 3
.param phase_sm3 = 3
.param phase_sm4 = 3
.param phase_sm5 = 3

vdd vdd 0 {vdd}
vrst rst 0 0
vl1 l1 0 {level1}
vl2 l2 0 {level2}
vl3 l3 0 {level3}
vl4 l4 0 {level4}
vl5 l5 0 {level5}

* each phase rises at 1 ns over 100 ps and is high for its own length
vphi_sh1 phi_sh1 0 pulse(0 {vdd} 1n 100p 100p {phase_sh1*1e-9} 200n)
vphi_sh2 phi_sh2 0 pulse(0 {vdd} 1n 100p 100p {phase_sh2*1e-9} 200n)
vphi_sh3 phi_sh3 0 pulse(0 {vdd} 1n 100p 100p {phase_sh3*1e-9} 200n)
vphi_sh4 phi_sh4 0 pulse(0 {vdd} 1n 100p 100p {phase_sh4*1e-9} 200n)
vphi_sh5 phi_sh5 0 pulse(0 {vdd} 1n 100p 100p {phase_sh5*1e-9} 200n)
vphi_sm1 phi_sm1 0 pulse(0 {vdd} 1n 100p 100p {phase_sm1*1e-9} 200n)
vphi_sm2 phi_sm2 0 pulse(0 {vdd} 1n 100p 100p {phase_sm2*1e-9} 200n)
vphi_sm3 phi_sm3 0 pulse(0 {vdd} 1n 100p 100p {phase_sm3*1e-9} 200n)
vphi_sm4 phi_sm4 0 pulse(0 {vdd} 1n 100p 100p {phase_sm4*1e-9} 200n)
vphi_sm5 phi_sm5 0 pulse(0 {vdd} 1n 100p 100p {phase_sm5*1e-9} 200n)

xsh1 sh1a sh1b phi_sh1 vdd 0 share2
xsh2 sh2a sh2b phi_sh2 vdd 0 share2
xsh3 sh3a sh3b phi_sh3 vdd 0 share2
xsh4 sh4a sh4b phi_sh4 vdd 0 share2
xsh5 sh5a sh5b phi_sh5 vdd 0 share2
xsm1 sm1a sm1b sm1s l1 phi_sm1 rst vdd 0 sharemul
xsm2 sm2a sm2b sm2s l2 phi_sm2 rst vdd 0 sharemul
xsm3 sm3a sm3b sm3s l3 phi_sm3 rst vdd 0 sharemul
xsm4 sm4a sm4b sm4s l4 phi_sm4 rst vdd 0 sharemul
xsm5 sm5a sm5b sm5s l5 phi_sm5 rst vdd 0 sharemul

.ic v(sh1a)={level1+fs/2} v(sh1b)={level1-fs/2} v(sm1a)={level1+fs/2} v(sm1b)={level1-fs/2} v(sm1s)={level1}
.ic v(sh2a)={level2+fs/2} v(sh2b)={level2-fs/2} v(sm2a)={level2+fs/2} v(sm2b)={level2-fs/2} v(sm2s)={level2}
.ic v(sh3a)={level3+fs/2} v(sh3b)={level3-fs/2} v(sm3a)={level3+fs/2} v(sm3b)={level3-fs/2} v(sm3s)={level3}
.ic v(sh4a)={level4+fs/2} v(sh4b)={level4-fs/2} v(sm4a)={level4+fs/2} v(sm4b)={level4-fs/2} v(sm4s)={level4}
.ic v(sh5a)={level5+fs/2} v(sh5b)={level5-fs/2} v(sm5a)={level5+fs/2} v(sm5b)={level5-fs/2} v(sm5s)={level5}

* the model starts 200 ps after each rising edge, from the voltages read there,
* and runs to 50 ps before the falling edge
.meas tran start_sh1a find v(sh1a) at=1.3n
.meas tran start_sh1b find v(sh1b) at=1.3n
.meas tran end_sh1a find v(sh1a) at={1.05n+phase_sh1*1e-9}
.meas tran end_sh1b find v(sh1b) at={1.05n+phase_sh1*1e-9}
.meas tran start_sh2a find v(sh2a) at=1.3n
.meas tran start_sh2b find v(sh2b) at=1.3n
.meas tran end_sh2a find v(sh2a) at={1.05n+phase_sh2*1e-9}
.meas tran end_sh2b find v(sh2b) at={1.05n+phase_sh2*1e-9}
.meas tran start_sh3a find v(sh3a) at=1.3n
.meas tran start_sh3b find v(sh3b) at=1.3n
.meas tran end_sh3a find v(sh3a) at={1.05n+phase_sh3*1e-9}
.meas tran end_sh3b find v(sh3b) at={1.05n+phase_sh3*1e-9}
.meas tran start_sh4a find v(sh4a) at=1.3n
.meas tran start_sh4b find v(sh4b) at=1.3n
.meas tran end_sh4a find v(sh4a) at={1.05n+phase_sh4*1e-9}
.meas tran end_sh4b find v(sh4b) at={1.05n+phase_sh4*1e-9}
.meas tran start_sh5a find v(sh5a) at=1.3n
.meas tran start_sh5b find v(sh5b) at=1.3n
.meas tran end_sh5a find v(sh5a) at={1.05n+phase_sh5*1e-9}
.meas tran end_sh5b find v(sh5b) at={1.05n+phase_sh5*1e-9}
.meas tran start_sm1a find v(sm1a) at=1.3n
.meas tran start_sm1b find v(sm1b) at=1.3n
.meas tran start_sm1s find v(sm1s) at=1.3n
.meas tran end_sm1a find v(sm1a) at={1.05n+phase_sm1*1e-9}
.meas tran end_sm1b find v(sm1b) at={1.05n+phase_sm1*1e-9}
.meas tran end_sm1s find v(sm1s) at={1.05n+phase_sm1*1e-9}
.meas tran start_sm2a find v(sm2a) at=1.3n
.meas tran start_sm2b find v(sm2b) at=1.3n
.meas tran start_sm2s find v(sm2s) at=1.3n
.meas tran end_sm2a find v(sm2a) at={1.05n+phase_sm2*1e-9}
.meas tran end_sm2b find v(sm2b) at={1.05n+phase_sm2*1e-9}
.meas tran end_sm2s find v(sm2s) at={1.05n+phase_sm2*1e-9}
.meas tran start_sm3a find v(sm3a) at=1.3n
.meas tran start_sm3b find v(sm3b) at=1.3n
.meas tran start_sm3s find v(sm3s) at=1.3n
.meas tran end_sm3a find v(sm3a) at={1.05n+phase_sm3*1e-9}
.meas tran end_sm3b find v(sm3b) at={1.05n+phase_sm3*1e-9}
.meas tran end_sm3s find v(sm3s) at={1.05n+phase_sm3*1e-9}
.meas tran start_sm4a find v(sm4a) at=1.3n
.meas tran start_sm4b find v(sm4b) at=1.3n
.meas tran start_sm4s find v(sm4s) at=1.3n
.meas tran end_sm4a find v(sm4a) at={1.05n+phase_sm4*1e-9}
.meas tran end_sm4b find v(sm4b) at={1.05n+phase_sm4*1e-9}
.meas tran end_sm4s find v(sm4s) at={1.05n+phase_sm4*1e-9}
.meas tran start_sm5a find v(sm5a) at=1.3n
.meas tran start_sm5b find v(sm5b) at=1.3n
.meas tran start_sm5s find v(sm5s) at=1.3n
.meas tran end_sm5a find v(sm5a) at={1.05n+phase_sm5*1e-9}
.meas tran end_sm5b find v(sm5b) at={1.05n+phase_sm5*1e-9}
.meas tran end_sm5s find v(sm5s) at={1.05n+phase_sm5*1e-9}

* differences down to 0.1 mV must be resolved on levels near 1 V
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran 5p 60n
foreach inst sh1 sh2 sh3 sh4 sh5 sm1 sm2 sm3 sm4 sm5
  let pulse = @vphi_{$inst}[pulse]
  let span_{$inst}_ns = (pulse[5] - 0.25n) * 1e9
  print span_{$inst}_ns
end
.endc

.end
