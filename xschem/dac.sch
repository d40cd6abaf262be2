v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {every tail unit is its own instance so that mismatch is drawn per unit} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=d}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=ibn}
C {iopin.sym} -400 -170 0 0 {name=p4 lab=o1p}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=o1n}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=o2p}
C {iopin.sym} -400 -110 0 0 {name=p7 lab=o2n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=Xin VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 0.0 0 0 {name=l0 sig_type=std_logic lab=d}
C {lab_pin.sym} 40.0 0.0 0 1 {name=l1 sig_type=std_logic lab=d_n}
T {complement} 40 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 380 0 0 0 {name=Xtrue VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 0.0 0 0 {name=l2 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 420.0 0.0 0 1 {name=l3 sig_type=std_logic lab=d_p}
T {true phase, one gate later} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=Rref w=0.5u l=52u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l4 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 760 30 0 1 {name=l5 sig_type=std_logic lab=mirror}
T {27 kOhm lifts the cascode gate 0.27 V above the mirror gate} 800 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=Mref_c l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 1160 -30 0 1 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1120 0 0 0 {name=l7 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1160 30 0 1 {name=l8 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1160 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {reference cascode, same density as the tail cascodes} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=Mref0 l=4u w=4.025u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1540 -30 0 1 {name=l10 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1500 0 0 0 {name=l11 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1540 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {5 uA unit, 16 um2 for matching, 0.6 % wide to centre D over the corners} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mref1 l=4u w=4.025u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 190 0 1 {name=l14 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -20 220 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=vss}
T {second reference unit, 0.6 % wide as the first} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=Mtail1_0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 190 0 1 {name=l18 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 360 220 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 400 250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 220 0 1 {name=l21 sig_type=std_logic lab=vss}
T {50 uA tail, ten units} 420 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 220 0 0 {name=Mtail1_1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 780 190 0 1 {name=l22 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 740 220 0 0 {name=l23 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 780 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 220 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=Mtail1_2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1160 190 0 1 {name=l26 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 1120 220 0 0 {name=l27 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1160 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 220 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 220 0 0 {name=Mtail1_3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1540 190 0 1 {name=l30 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 1500 220 0 0 {name=l31 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1540 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 220 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mtail1_4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 410 0 1 {name=l34 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} -20 440 0 0 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 470 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 440 0 0 {name=Mtail1_5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 410 0 1 {name=l38 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 360 440 0 0 {name=l39 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 400 470 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 440 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=Mtail1_6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 780 410 0 1 {name=l42 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 740 440 0 0 {name=l43 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 780 470 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 440 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=Mtail1_7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1160 410 0 1 {name=l46 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 1120 440 0 0 {name=l47 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1160 470 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 440 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 440 0 0 {name=Mtail1_8 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1540 410 0 1 {name=l50 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 1500 440 0 0 {name=l51 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1540 470 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 440 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mtail1_9 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 630 0 1 {name=l54 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} -20 660 0 0 {name=l55 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 690 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 660 0 0 {name=Mtail2_0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 630 0 1 {name=l58 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 360 660 0 0 {name=l59 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 400 690 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 660 0 1 {name=l61 sig_type=std_logic lab=vss}
T {25 uA tail, five units} 420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 660 0 0 {name=Mtail2_1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 780 630 0 1 {name=l62 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 740 660 0 0 {name=l63 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 780 690 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 660 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 660 0 0 {name=Mtail2_2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1160 630 0 1 {name=l66 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 1120 660 0 0 {name=l67 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1160 690 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 660 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 660 0 0 {name=Mtail2_3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1540 630 0 1 {name=l70 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 1500 660 0 0 {name=l71 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1540 690 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 660 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Mtail2_4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 850 0 1 {name=l74 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} -20 880 0 0 {name=l75 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 910 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 880 0 0 {name=Mcasc1 l=1u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-11 ad=1.36e-11 ps=8.34e-05 pd=8.34e-05}
C {lab_pin.sym} 400 850 0 1 {name=l78 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 360 880 0 0 {name=l79 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 400 910 0 1 {name=l80 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 400 880 0 1 {name=l81 sig_type=std_logic lab=vss}
T {holds the tail drain at the reference drain voltage} 420 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=Mcasc2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12 ad=6.8e-12 ps=4.136e-05 pd=4.136e-05}
C {lab_pin.sym} 780 850 0 1 {name=l82 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 740 880 0 0 {name=l83 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 780 910 0 1 {name=l84 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 780 880 0 1 {name=l85 sig_type=std_logic lab=vss}
T {same for the 25 uA tail} 800 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=Msteer1p l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05}
C {lab_pin.sym} 1160 850 0 1 {name=l86 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1120 880 0 0 {name=l87 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1160 910 0 1 {name=l88 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1160 880 0 1 {name=l89 sig_type=std_logic lab=vss}
T {wide, so it stays on with 0.55 V at the output at slow_cold} 1180 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 880 0 0 {name=Msteer1n l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05}
C {lab_pin.sym} 1540 850 0 1 {name=l90 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1500 880 0 0 {name=l91 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1540 910 0 1 {name=l92 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1540 880 0 1 {name=l93 sig_type=std_logic lab=vss}
T {matched switch} 1560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Msteer2p l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 1070 0 1 {name=l94 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -20 1100 0 0 {name=l95 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 20 1130 0 1 {name=l96 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 20 1100 0 1 {name=l97 sig_type=std_logic lab=vss}
T {half width for the 25 uA tail} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1100 0 0 {name=Msteer2n l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 1070 0 1 {name=l98 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 360 1100 0 0 {name=l99 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 400 1130 0 1 {name=l100 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 400 1100 0 1 {name=l101 sig_type=std_logic lab=vss}
T {matched switch} 420 1140 0 0 0.15 0.15 {}
