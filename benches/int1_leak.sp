int1_leak: pole and headroom of integrator1 loaded by integrator2
.param per=24.414n edge=0.15n gap=0.4n adv=0.3n vboost=1.5
.param tsettle={6*per}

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

* clock phases, ideal pulses through 50 ohm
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

* input: +FS for 4 periods (state 3.2 D), -FS for 2 (1.6 D), hold 8, -FS for 4 (-1.6 D), hold 8
* steps fall in phi2, so each pin sample sees a settled current
.param ts={tsettle+per-6n}
.tran 20p {ts+27*per}
iinp 0 inp pwl(0 0 {ts} 0 {ts+0.2n} 20u {ts+4*per} 20u {ts+4*per+0.2n} -20u {ts+6*per} -20u {ts+6*per+0.2n} 0
+ {ts+14*per} 0 {ts+14*per+0.2n} -20u {ts+18*per} -20u {ts+18*per+0.2n} 0)
iinn 0 inn pwl(0 0 {ts} 0 {ts+0.2n} -20u {ts+4*per} -20u {ts+4*per+0.2n} 20u {ts+6*per} 20u {ts+6*per+0.2n} 0
+ {ts+14*per} 0 {ts+14*per+0.2n} 20u {ts+18*per} 20u {ts+18*per+0.2n} 0)
rsp inp 0 1meg
csp inp 0 200f
rsn inn 0 1meg
csn inn 0 200f

* dac common mode of D per side, no differential step
idacp inp 0 25u
idacn inn 0 25u

xi1 vdd vss inp inn op on ibn1 ibp1 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h integrator1

* load: integrator2 with the dac's 12.5 uA common mode and a quantizer-like sink
vmp op op2 0
vmn on on2 0
xi2 vdd vss on2 op2 q2p q2n ibn2 ibp2 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h integrator2
id2p on2 0 12.5u
id2n op2 0 12.5u
vq2p q2p 0 0.7
vq2n q2n 0 0.7

.control
set num_threads=1
save i(vmp) i(vmn) @n.xi1.xmmap.nsg13_lv_nmos[vds] @n.xi1.xmmap.nsg13_lv_nmos[vdss] @n.xi1.xmmbp.nsg13_lv_nmos[vds] @n.xi1.xmmbp.nsg13_lv_nmos[vdss] @n.xi1.xmman.nsg13_lv_nmos[vds] @n.xi1.xmman.nsg13_lv_nmos[vdss] @n.xi1.xmmbn.nsg13_lv_nmos[vds] @n.xi1.xmmbn.nsg13_lv_nmos[vdss] @n.xi1.xmscp.nsg13_lv_nmos[vds] @n.xi1.xmscp.nsg13_lv_nmos[vdss] @n.xi1.xmscn.nsg13_lv_nmos[vds] @n.xi1.xmscn.nsg13_lv_nmos[vdss] @n.xi1.xmkp.nsg13_lv_nmos[vds] @n.xi1.xmkp.nsg13_lv_nmos[vdss] @n.xi1.xmkn.nsg13_lv_nmos[vds] @n.xi1.xmkn.nsg13_lv_nmos[vdss] @n.xi1.xmfp.nsg13_lv_pmos[vds] @n.xi1.xmfp.nsg13_lv_pmos[vdss] @n.xi1.xmfn.nsg13_lv_pmos[vds] @n.xi1.xmfn.nsg13_lv_pmos[vdss] @n.xi1.xmcp.nsg13_lv_pmos[vds] @n.xi1.xmcp.nsg13_lv_pmos[vdss] @n.xi1.xmcn.nsg13_lv_pmos[vds] @n.xi1.xmcn.nsg13_lv_pmos[vdss]
run

* state current of cell a: op sinks (J1 + s)/4, on sinks (J1 - s)/4
let per = 24.414e-9
let ts = 7*per - 6e-9
let state = 2*(i(vmn) - i(vmp))
let t1 = ts + 6*per + 5.5e-9
let t2 = ts + 14*per + 5.5e-9
let t3 = ts + 18*per + 5.5e-9
let t4 = ts + 26*per + 5.5e-9
meas tran s1 find state at=$&t1
meas tran s2 find state at=$&t2
meas tran s3 find state at=$&t3
meas tran s4 find state at=$&t4
let a1 = ((s2 - s4)/(s1 - s3))^(1/8)
let leak = 100*abs(1 - a1)
echo "leak_pct = $&leak"

* headroom at the 0 dBFS peak: a_p tracks 180 uA at the end of phi1, b_n in phi2
let th1 = ts + 4*per - 12.5e-9
let th2 = ts + 4*per - 0.6e-9
let worst = 1
let margin = abs(@n.xi1.xmmap.nsg13_lv_nmos[vds]) - @n.xi1.xmmap.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmmbp.nsg13_lv_nmos[vds]) - @n.xi1.xmmbp.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmman.nsg13_lv_nmos[vds]) - @n.xi1.xmman.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmmbn.nsg13_lv_nmos[vds]) - @n.xi1.xmmbn.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmscp.nsg13_lv_nmos[vds]) - @n.xi1.xmscp.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmscn.nsg13_lv_nmos[vds]) - @n.xi1.xmscn.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmkp.nsg13_lv_nmos[vds]) - @n.xi1.xmkp.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmkn.nsg13_lv_nmos[vds]) - @n.xi1.xmkn.nsg13_lv_nmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmfp.nsg13_lv_pmos[vds]) - @n.xi1.xmfp.nsg13_lv_pmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmfn.nsg13_lv_pmos[vds]) - @n.xi1.xmfn.nsg13_lv_pmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmcp.nsg13_lv_pmos[vds]) - @n.xi1.xmcp.nsg13_lv_pmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let margin = abs(@n.xi1.xmcn.nsg13_lv_pmos[vds]) - @n.xi1.xmcn.nsg13_lv_pmos[vdss]
meas tran m1 find margin at=$&th1
meas tran m2 find margin at=$&th2
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
let headroom = 1000*worst
echo "headroom_mv = $&headroom"
.endc
.end
