v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {preamp} -400 -450 0 0 0.3 0.3 {}
T {track and latch, evaluates while clkb is high} -400 -420 0 0 0.3 0.3 {}
T {buffers keep the latch load the same whatever the held state} -400 -390 0 0 0.3 0.3 {}
T {nor latch holds the decision while the latch precharges} -400 -360 0 0 0.3 0.3 {}
T {output} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -170 0 0 {name=p4 lab=tail}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=clkb}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=pren}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {input pair, area for offset} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=prep}
C {lab_pin.sym} 360 0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 1 {name=l6 sig_type=std_logic lab=source}
C {lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {input pair} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M3 l=12u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06}
C {lab_pin.sym} 780 -30 0 1 {name=l8 sig_type=std_logic lab=source}
C {lab_pin.sym} 740 0 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {4 uA tail} 800 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=R1 w=0.5u l=192.17u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=l13 sig_type=std_logic lab=prep}
T {load, gain about 6} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=R2 w=0.5u l=192.17u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=pren}
T {load} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 190 0 1 {name=l16 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 220 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l19 sig_type=std_logic lab=vss}
T {latch tail} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 190 0 1 {name=l20 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 360 220 0 0 {name=l21 sig_type=std_logic lab=prep}
C {lab_pin.sym} 400 250 0 1 {name=l22 sig_type=std_logic lab=foot}
C {lab_pin.sym} 400 220 0 1 {name=l23 sig_type=std_logic lab=vss}
T {latch input} 420 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 780 190 0 1 {name=l24 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 740 220 0 0 {name=l25 sig_type=std_logic lab=pren}
C {lab_pin.sym} 780 250 0 1 {name=l26 sig_type=std_logic lab=foot}
C {lab_pin.sym} 780 220 0 1 {name=l27 sig_type=std_logic lab=vss}
T {latch input} 800 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1160 190 0 1 {name=l28 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1120 220 0 0 {name=l29 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1160 250 0 1 {name=l30 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 1160 220 0 1 {name=l31 sig_type=std_logic lab=vss}
T {cross-coupled pair} 1180 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 190 0 1 {name=l32 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1500 220 0 0 {name=l33 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1540 250 0 1 {name=l34 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1540 220 0 1 {name=l35 sig_type=std_logic lab=vss}
T {cross-coupled pair} 1560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 470 0 1 {name=l36 sig_type=std_logic lab=setb}
C {lab_pin.sym} -20 440 0 0 {name=l37 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 20 410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {cross-coupled pair} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 470 0 1 {name=l40 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 360 440 0 0 {name=l41 sig_type=std_logic lab=setb}
C {lab_pin.sym} 400 410 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 440 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {cross-coupled pair} 420 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 440 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 780 470 0 1 {name=l44 sig_type=std_logic lab=setb}
C {lab_pin.sym} 740 440 0 0 {name=l45 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 780 410 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 440 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {precharge} 800 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 440 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 470 0 1 {name=l48 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1120 440 0 0 {name=l49 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1160 410 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 440 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {precharge} 1180 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 440 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 470 0 1 {name=l52 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 1500 440 0 0 {name=l53 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1540 410 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 440 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {precharge} 1560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 20 690 0 1 {name=l56 sig_type=std_logic lab=drainn}
C {lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 630 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {precharge} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 660 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 400 690 0 1 {name=l60 sig_type=std_logic lab=set}
C {lab_pin.sym} 360 660 0 0 {name=l61 sig_type=std_logic lab=setb}
C {lab_pin.sym} 400 630 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 660 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {buffer} 420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 660 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 780 630 0 1 {name=l64 sig_type=std_logic lab=set}
C {lab_pin.sym} 740 660 0 0 {name=l65 sig_type=std_logic lab=setb}
C {lab_pin.sym} 780 690 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 660 0 1 {name=l67 sig_type=std_logic lab=vss}
T {buffer} 800 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 660 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 690 0 1 {name=l68 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1120 660 0 0 {name=l69 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1160 630 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 660 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {buffer} 1180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 660 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 1540 630 0 1 {name=l72 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1500 660 0 0 {name=l73 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1540 690 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 660 0 1 {name=l75 sig_type=std_logic lab=vss}
T {buffer} 1560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 910 0 1 {name=l76 sig_type=std_logic lab=stackq}
C {lab_pin.sym} -20 880 0 0 {name=l77 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 850 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {nor} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 880 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 910 0 1 {name=l80 sig_type=std_logic lab=q}
C {lab_pin.sym} 360 880 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 850 0 1 {name=l82 sig_type=std_logic lab=stackq}
C {lab_pin.sym} 400 880 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {nor} 420 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 780 850 0 1 {name=l84 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 880 0 0 {name=l85 sig_type=std_logic lab=reset}
C {lab_pin.sym} 780 910 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 880 0 1 {name=l87 sig_type=std_logic lab=vss}
T {nor} 800 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 850 0 1 {name=l88 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 880 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1160 910 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 880 0 1 {name=l91 sig_type=std_logic lab=vss}
T {nor} 1180 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 880 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 910 0 1 {name=l92 sig_type=std_logic lab=stackqb}
C {lab_pin.sym} 1500 880 0 0 {name=l93 sig_type=std_logic lab=set}
C {lab_pin.sym} 1540 850 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 880 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {nor} 1560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 1130 0 1 {name=l96 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1100 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1070 0 1 {name=l98 sig_type=std_logic lab=stackqb}
C {lab_pin.sym} 20 1100 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {nor} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1100 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 400 1070 0 1 {name=l100 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 1100 0 0 {name=l101 sig_type=std_logic lab=set}
C {lab_pin.sym} 400 1130 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1100 0 1 {name=l103 sig_type=std_logic lab=vss}
T {nor} 420 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 780 1070 0 1 {name=l104 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 1100 0 0 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 1130 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1100 0 1 {name=l107 sig_type=std_logic lab=vss}
T {nor} 800 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1100 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1160 1130 0 1 {name=l108 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 1100 0 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1160 1070 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1100 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {drives therm and the dac input} 1180 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1100 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 1070 0 1 {name=l112 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 1100 0 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540 1130 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1100 0 1 {name=l115 sig_type=std_logic lab=vss}
T {output} 1560 1140 0 0 0.15 0.15 {}
