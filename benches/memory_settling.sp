memory_settling: integrator1 cell a, error 10 ns after a full-scale step
.param per=24.414n edge=0.15n gap=0.4n adv=0.3n vboost=1.5
.param nstep=12
.param tstep={nstep*per}
.param thold=60n
.tran 20p {tstep+thold+2n}

vdd vdd 0 {vdd}
vss vss 0 0

* bias, ideal 10 uA references
ibn1 vdd ibn1 10u
rbn1 vdd ibn1 100meg
ibp1 ibp1 0 10u
rbp1 ibp1 0 100meg
ibn2 vdd ibn2 10u
rbn2 vdd ibn2 100meg
ibp2 ibp2 0 10u
rbp2 ibp2 0 100meg
ibn3 vdd ibn3 10u
rbn3 vdd ibn3 100meg
ibp3 ibp3 0 10u
rbp3 ibp3 0 100meg
ibn4 vdd ibn4 10u
rbn4 vdd ibn4 100meg
ibp4 ibp4 0 10u
rbp4 ibp4 0 100meg

* clock phases of the cell under test, to be replaced by the clockgen cell
vp1 p1s 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-gap-edge} {per})
vp1b p1bs 0 pulse({vdd} 0 0 {edge} {edge} {per/2-gap-edge} {per})
vp2 p2s 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2-gap-edge} {per})
vp2b p2bs 0 pulse({vdd} 0 {per/2} {edge} {edge} {per/2-gap-edge} {per})
vp1a p1as 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-gap-edge-adv} {per})
vp1ab p1abs 0 pulse({vdd} 0 0 {edge} {edge} {per/2-gap-edge-adv} {per})
vp2a p2as 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2-gap-edge-adv} {per})
vp2ab p2abs 0 pulse({vdd} 0 {per/2} {edge} {edge} {per/2-gap-edge-adv} {per})
vp1ah p1ahs 0 pulse(0 {vboost} 0 {edge} {edge} {per/2-gap-edge-adv} {per})
vp2ah p2ahs 0 pulse(0 {vboost} {per/2} {edge} {edge} {per/2-gap-edge-adv} {per})
vp1h p1hs 0 pulse(0 {vboost} 0 {edge} {edge} {per/2-gap-edge} {per})
vp2h p2hs 0 pulse(0 {vboost} {per/2} {edge} {edge} {per/2-gap-edge} {per})
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp1a p1as p1a 50
rp1ab p1abs p1ab 50
rp2a p2as p2a 50
rp2ab p2abs p2ab 50
rp1ah p1ahs p1ah 50
rp2ah p2ahs p2ah 50
rp1h p1hs p1h 50
rp2h p2hs p2h 50

* reference phases: the same clock, but phi1 of the step period lasts thold, so the
* reference cell settles fully against the same held cell b
bq1 q1s 0 v = (time < {tstep} ? v(p1s) : (time < {tstep+thold} ? {vdd} : 0))
bq1b q1bs 0 v = {vdd} - (time < {tstep} ? v(p1s) : (time < {tstep+thold} ? {vdd} : 0))
bq2 q2s 0 v = (time < {tstep} ? v(p2s) : 0)
bq2b q2bs 0 v = {vdd} - (time < {tstep} ? v(p2s) : 0)
bq1a q1as 0 v = (time < {tstep} ? v(p1as) : (time < {tstep+thold} ? {vdd} : 0))
bq1ab q1abs 0 v = {vdd} - (time < {tstep} ? v(p1as) : (time < {tstep+thold} ? {vdd} : 0))
bq2a q2as 0 v = (time < {tstep} ? v(p2as) : 0)
bq2ab q2abs 0 v = {vdd} - (time < {tstep} ? v(p2as) : 0)
bq1ah q1ahs 0 v = (time < {tstep} ? v(p1ahs) : (time < {tstep+thold} ? {vboost} : 0))
bq2ah q2ahs 0 v = (time < {tstep} ? v(p2ahs) : 0)
bq1h q1hs 0 v = (time < {tstep} ? v(p1hs) : (time < {tstep+thold} ? {vboost} : 0))
bq2h q2hs 0 v = (time < {tstep} ? v(p2hs) : 0)
rq1 q1s q1 50
rq1b q1bs q1b 50
rq2 q2s q2 50
rq2b q2bs q2b 50
rq1a q1as q1a 50
rq1ab q1abs q1ab 50
rq2a q2as q2a 50
rq2ab q2abs q2ab 50
rq1ah q1ahs q1ah 50
rq2ah q2ahs q2ah 50
rq1h q1hs q1h 50
rq2h q2hs q2h 50

* input: +20 uA into inp and -20 uA into inn from the phi2 before the step period,
* so cell a sees the step when phi1 starts (p side to J1 + 20 uA, n side to J1 - 20 uA)
.param tin={tstep-6n}
iinp 0 inp pwl(0 0 {tin} 0 {tin+0.2n} 20u)
iinn 0 inn pwl(0 0 {tin} 0 {tin+0.2n} -20u)
rsp inp 0 1meg
csp inp 0 200f
rsn inn 0 1meg
csn inn 0 200f
idacp inp 0 25u
idacn inn 0 25u
iinrp 0 inrp pwl(0 0 {tin} 0 {tin+0.2n} 20u)
iinrn 0 inrn pwl(0 0 {tin} 0 {tin+0.2n} -20u)
rsrp inrp 0 1meg
csrp inrp 0 200f
rsrn inrn 0 1meg
csrn inrn 0 200f
idacrp inrp 0 25u
idacrn inrn 0 25u

* cell under test and its integrator2 load
xdut vdd vss inp inn op on ibn1 ibp1 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator1
xload vdd vss on op l2p l2n ibn2 ibp2 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator2
idlp on 0 12.5u
idln op 0 12.5u
vlp l2p 0 0.7
vln l2n 0 0.7

* reference copy and its load
xref vdd vss inrp inrn orp orn ibn3 ibp3 q1 q1b q2 q2b q1a q1ab q2a q2ab q1ah q2ah integrator1
xrload vdd vss orn orp lr2p lr2n ibn4 ibp4 q1 q1b q2 q2b q1a q1ab q2a q2ab q1ah q2ah integrator2
idrlp orn 0 12.5u
idrln orp 0 12.5u
vlrp lr2p 0 0.7
vlrn lr2n 0 0.7

.control
set num_threads=1
save @n.xdut.xmmap.nsg13_lv_nmos[ids] @n.xdut.xmman.nsg13_lv_nmos[ids]
+ @n.xref.xmmap.nsg13_lv_nmos[ids] @n.xref.xmman.nsg13_lv_nmos[ids]
run
let per = 24.414e-9
let tstep = 12*per
let tmeas = tstep + 0.15e-9 + 10e-9
let tfinal = tstep + 58e-9
let tbefore = tstep - 1e-9
meas tran ip find @n.xdut.xmmap.nsg13_lv_nmos[ids] at=$&tmeas
meas tran in find @n.xdut.xmman.nsg13_lv_nmos[ids] at=$&tmeas
meas tran ipf find @n.xref.xmmap.nsg13_lv_nmos[ids] at=$&tfinal
meas tran inf find @n.xref.xmman.nsg13_lv_nmos[ids] at=$&tfinal
meas tran ip0 find @n.xdut.xmmap.nsg13_lv_nmos[ids] at=$&tbefore
meas tran in0 find @n.xdut.xmman.nsg13_lv_nmos[ids] at=$&tbefore
* the cell pair stores the differential current, so the error is taken on ip - in
let dmeas = ip - in
let dfinal = ipf - inf
let dbefore = ip0 - in0
let err = 100*abs(dmeas - dfinal)/abs(dfinal - dbefore)
let errp = 100*abs(ip - ipf)/abs(ipf - ip0)
let errn = 100*abs(in - inf)/abs(inf - in0)
echo "side errors, common mode included: $&errp $&errn"
echo "error_pct = $&err"
.endc
.end
