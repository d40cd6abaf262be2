v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 560 0 1 {name=p1 lab=vss}
C {iopin.sym} 80 250 0 1 {name=p2 lab=inp}
C {iopin.sym} 720 250 0 0 {name=p3 lab=inn}
C {iopin.sym} 80 420 0 1 {name=p4 lab=tail}
C {iopin.sym} 1200 460 0 1 {name=p5 lab=clkb}
C {iopin.sym} 3700 220 0 0 {name=p6 lab=out}
C {lab_wire.sym} 180 190 0 0 {name=l1 sig_type=std_logic lab=pren}
C {lab_wire.sym} 620 190 0 0 {name=l2 sig_type=std_logic lab=prep}
C {lab_wire.sym} 400 320 0 0 {name=l3 sig_type=std_logic lab=source}
C {lab_pin.sym} 180 250 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 340 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 150 0 0 {name=l10 sig_type=std_logic lab=setb}
C {lab_wire.sym} 1540 190 0 0 {name=l11 sig_type=std_logic lab=resetb}
C {lab_wire.sym} 1300 280 0 0 {name=l12 sig_type=std_logic lab=drainp}
C {lab_wire.sym} 1540 280 0 0 {name=l13 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1340 340 0 1 {name=l14 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1500 340 0 0 {name=l15 sig_type=std_logic lab=pren}
C {lab_wire.sym} 1420 400 0 0 {name=l16 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1020 100 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 100 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 100 0 1 {name=l19 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2040 100 0 1 {name=l20 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2220 220 0 0 {name=l21 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2820 220 0 0 {name=l22 sig_type=std_logic lab=resetb}
C {lab_wire.sym} 2520 150 0 0 {name=l23 sig_type=std_logic lab=stackqb}
C {lab_pin.sym} 2520 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2680 270 0 0 {name=l25 sig_type=std_logic lab=qb}
C {lab_wire.sym} 2380 220 0 0 {name=l26 sig_type=std_logic lab=set}
C {lab_pin.sym} 2480 200 0 0 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 2640 340 0 0 {name=l28 sig_type=std_logic lab=q}
C {lab_wire.sym} 3120 150 0 0 {name=l29 sig_type=std_logic lab=stackq}
C {lab_pin.sym} 3120 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3280 270 0 0 {name=l31 sig_type=std_logic lab=q}
C {lab_wire.sym} 2980 220 0 0 {name=l32 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3080 200 0 0 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3240 340 0 0 {name=l34 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3420 220 0 0 {name=l35 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 250 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 250 0 1 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 420 0 0 {name=M3 l=12u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06}
C {sg13g2_pr/rppd.sym} 620 130 0 0 {name=R1 w=0.5u l=192.17u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 180 130 0 0 {name=R2 w=0.5u l=192.17u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 460 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 340 0 1 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 340 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 220 0 1 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 100 0 1 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 1 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 340 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 340 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 100 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 340 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 340 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 340 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 340 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 100 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 340 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {load} 280 100 0 0 0.15 0.15 {}
T {load, gain about 6} 720 100 0 0 0.15 0.15 {}
T {input pair, area for
offset} 250 220 0 0 0.15 0.15 {}
T {input pair} 550 220 0 1 0.15 0.15 {}
T {4 uA tail} 470 390 0 0 0.15 0.15 {}
T {cross-coupled pair} 1230 70 0 1 0.15 0.15 {}
T {cross-coupled pair} 1230 190 0 1 0.15 0.15 {}
T {latch input} 1230 310 0 1 0.15 0.15 {}
T {cross-coupled pair} 1610 70 0 0 0.15 0.15 {}
T {cross-coupled pair} 1610 190 0 0 0.15 0.15 {}
T {latch input} 1610 310 0 0 0.15 0.15 {}
T {latch tail} 1490 430 0 0 0.15 0.15 {}
T {precharge} 1010 40 0 0 0.15 0.15 {}
T {precharge} 790 40 0 0 0.15 0.15 {}
T {precharge} 1770 40 0 0 0.15 0.15 {}
T {precharge} 1990 40 0 0 0.15 0.15 {}
T {buffer} 2390 70 0 0 0.15 0.15 {}
T {buffer} 2390 310 0 0 0.15 0.15 {}
T {buffer} 2990 70 0 0 0.15 0.15 {}
T {buffer} 2990 310 0 0 0.15 0.15 {}
T {nor} 2590 70 0 0 0.15 0.15 {}
T {nor} 2590 170 0 0 0.15 0.15 {}
T {nor} 2590 310 0 0 0.15 0.15 {}
T {nor} 2750 310 0 0 0.15 0.15 {}
T {nor} 3190 70 0 0 0.15 0.15 {}
T {nor} 3190 170 0 0 0.15 0.15 {}
T {nor} 3190 310 0 0 0.15 0.15 {}
T {nor} 3350 310 0 0 0.15 0.15 {}
T {drives therm and the dac input} 3590 70 0 0 0.15 0.15 {}
T {output} 3590 310 0 0 0.15 0.15 {}
T {preamp} 80 -200 0 0 0.3 0.3 {}
T {track and latch, evaluates
while clkb is high} 1000 -200 0 0 0.3 0.3 {}
T {buffers keep the latch load
the same whatever the held
state} 2200 -200 0 0 0.3 0.3 {}
T {nor latch holds the decision
while the latch precharges} 2500 -200 0 0 0.3 0.3 {}
T {output} 3400 -200 0 0 0.3 0.3 {}
N 180 100 180 0 {lab=vdd}
N 620 100 620 0 {lab=vdd}
N 180 160 180 220 {lab=pren}
N 620 160 620 220 {lab=prep}
N 180 280 180 320 {lab=source}
N 180 320 620 320 {lab=source}
N 620 320 620 280 {lab=source}
N 400 320 400 390 {lab=source}
N 400 420 400 450 {lab=vss}
N 400 450 400 560 {lab=vss}
N 140 250 80 250 {lab=inp}
N 660 250 720 250 {lab=inn}
N 360 420 80 420 {lab=tail}
N 1300 130 1300 190 {lab=setb}
N 1300 250 1300 310 {lab=drainp}
N 1540 130 1540 190 {lab=resetb}
N 1540 250 1540 310 {lab=drainn}
N 1300 100 1300 70 {lab=vdd}
N 1300 70 1300 0 {lab=vdd}
N 1540 100 1540 70 {lab=vdd}
N 1540 70 1540 0 {lab=vdd}
N 1340 100 1360 100 {lab=resetb}
N 1360 100 1360 220 {lab=resetb}
N 1360 220 1340 220 {lab=resetb}
N 1500 100 1480 100 {lab=setb}
N 1480 100 1480 220 {lab=setb}
N 1480 220 1500 220 {lab=setb}
N 1540 150 1360 150 {lab=resetb}
N 1300 170 1480 170 {lab=setb}
N 1300 370 1300 400 {lab=foot}
N 1300 400 1540 400 {lab=foot}
N 1540 400 1540 370 {lab=foot}
N 1420 400 1420 430 {lab=foot}
N 1420 460 1420 490 {lab=vss}
N 1420 490 1420 560 {lab=vss}
N 1380 460 1200 460 {lab=clkb}
N 1060 100 1060 70 {lab=vdd}
N 1060 70 1060 0 {lab=vdd}
N 1060 130 1060 170 {lab=setb}
N 1060 170 1300 170 {lab=setb}
N 840 100 840 70 {lab=vdd}
N 840 70 840 0 {lab=vdd}
N 840 130 840 280 {lab=drainp}
N 840 280 1300 280 {lab=drainp}
N 1780 100 1780 70 {lab=vdd}
N 1780 70 1780 0 {lab=vdd}
N 1780 130 1780 150 {lab=resetb}
N 1780 150 1540 150 {lab=resetb}
N 2000 100 2000 70 {lab=vdd}
N 2000 70 2000 0 {lab=vdd}
N 2000 130 2000 280 {lab=drainn}
N 2000 280 1540 280 {lab=drainn}
N 2320 100 2320 70 {lab=vdd}
N 2320 70 2320 0 {lab=vdd}
N 2320 340 2320 370 {lab=vss}
N 2320 370 2320 560 {lab=vss}
N 2320 130 2320 310 {lab=set}
N 2280 100 2260 100 {lab=setb}
N 2260 100 2260 340 {lab=setb}
N 2260 340 2280 340 {lab=setb}
N 2260 220 2220 220 {lab=setb}
N 2920 100 2920 70 {lab=vdd}
N 2920 70 2920 0 {lab=vdd}
N 2920 340 2920 370 {lab=vss}
N 2920 370 2920 560 {lab=vss}
N 2920 130 2920 310 {lab=reset}
N 2880 100 2860 100 {lab=resetb}
N 2860 100 2860 340 {lab=resetb}
N 2860 340 2880 340 {lab=resetb}
N 2860 220 2820 220 {lab=resetb}
N 2520 100 2520 70 {lab=vdd}
N 2520 70 2520 0 {lab=vdd}
N 2520 130 2520 170 {lab=stackqb}
N 2520 230 2520 310 {lab=qb}
N 2520 270 2680 270 {lab=qb}
N 2680 270 2680 310 {lab=qb}
N 2520 340 2520 370 {lab=vss}
N 2520 370 2520 560 {lab=vss}
N 2680 340 2680 370 {lab=vss}
N 2680 370 2680 560 {lab=vss}
N 2480 100 2400 100 {lab=set}
N 2400 100 2400 340 {lab=set}
N 2400 340 2480 340 {lab=set}
N 2320 220 2400 220 {lab=set}
N 3120 100 3120 70 {lab=vdd}
N 3120 70 3120 0 {lab=vdd}
N 3120 130 3120 170 {lab=stackq}
N 3120 230 3120 310 {lab=q}
N 3120 270 3280 270 {lab=q}
N 3280 270 3280 310 {lab=q}
N 3120 340 3120 370 {lab=vss}
N 3120 370 3120 560 {lab=vss}
N 3280 340 3280 370 {lab=vss}
N 3280 370 3280 560 {lab=vss}
N 3080 100 3000 100 {lab=reset}
N 3000 100 3000 340 {lab=reset}
N 3000 340 3080 340 {lab=reset}
N 2920 220 3000 220 {lab=reset}
N 3520 100 3520 70 {lab=vdd}
N 3520 70 3520 0 {lab=vdd}
N 3520 340 3520 370 {lab=vss}
N 3520 370 3520 560 {lab=vss}
N 3520 130 3520 310 {lab=out}
N 3480 100 3460 100 {lab=qb}
N 3460 100 3460 340 {lab=qb}
N 3460 340 3480 340 {lab=qb}
N 3460 220 3420 220 {lab=qb}
N 3520 220 3700 220 {lab=out}
N 0 0 3600 0 {lab=vdd}
N 0 560 3600 560 {lab=vss}
