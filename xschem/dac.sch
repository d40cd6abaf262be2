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
C {lab_pin.sym} -40 0 0 0 {name=l0 sig_type=std_logic lab=d}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=d_n}
T {complement} 40 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 380 0 0 0 {name=Xtrue VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 0 0 0 {name=l2 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=d_p}
T {true phase, one gate later} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Mtail1_0 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {lab_pin.sym} 780 -30 0 1 {name=l4 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 740 0 0 0 {name=l5 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 780 30 0 1 {name=l6 sig_type=std_logic lab=mtail1_0_s}
C {lab_pin.sym} 780 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {50 uA tail, five d units, 0.1 % narrow to centre d at typ} 800 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=Rtail1_0 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l8 sig_type=std_logic lab=mtail1_0_s}
C {lab_pin.sym} 1140 30 0 1 {name=l9 sig_type=std_logic lab=vss}
T {d unit resistor} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=Mtail1_1 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {lab_pin.sym} 1540 -30 0 1 {name=l10 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 1500 0 0 0 {name=l11 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1540 30 0 1 {name=l12 sig_type=std_logic lab=mtail1_1_s}
C {lab_pin.sym} 1540 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=Rtail1_1 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l14 sig_type=std_logic lab=mtail1_1_s}
C {lab_pin.sym} 0 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=Mtail1_2 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {lab_pin.sym} 400 190 0 1 {name=l16 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 360 220 0 0 {name=l17 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 400 250 0 1 {name=l18 sig_type=std_logic lab=mtail1_2_s}
C {lab_pin.sym} 400 220 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 760 220 0 0 {name=Rtail1_2 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 190 0 1 {name=l20 sig_type=std_logic lab=mtail1_2_s}
C {lab_pin.sym} 760 250 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=Mtail1_3 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {lab_pin.sym} 1160 190 0 1 {name=l22 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 1120 220 0 0 {name=l23 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1160 250 0 1 {name=l24 sig_type=std_logic lab=mtail1_3_s}
C {lab_pin.sym} 1160 220 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1520 220 0 0 {name=Rtail1_3 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l26 sig_type=std_logic lab=mtail1_3_s}
C {lab_pin.sym} 1520 250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mtail1_4 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {lab_pin.sym} 20 410 0 1 {name=l28 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} -20 440 0 0 {name=l29 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 470 0 1 {name=l30 sig_type=std_logic lab=mtail1_4_s}
C {lab_pin.sym} 20 440 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 380 440 0 0 {name=Rtail1_4 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l32 sig_type=std_logic lab=mtail1_4_s}
C {lab_pin.sym} 380 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=Mcasc1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.496e-11 ad=1.496e-11 ps=9.174e-05 pd=9.174e-05}
C {lab_pin.sym} 780 410 0 1 {name=l34 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 740 440 0 0 {name=l35 sig_type=std_logic lab=casc}
C {lab_pin.sym} 780 470 0 1 {name=l36 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 780 440 0 1 {name=l37 sig_type=std_logic lab=vss}
T {holds the tail drain at the reference drain voltage} 800 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=Mbias_n l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {lab_pin.sym} 1160 410 0 1 {name=l38 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1120 440 0 0 {name=l39 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1160 470 0 1 {name=l40 sig_type=std_logic lab=mbias_n_s}
C {lab_pin.sym} 1160 440 0 1 {name=l41 sig_type=std_logic lab=vss}
T {one d unit, 10 uA for the cascode bias} 1180 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 440 0 0 {name=Rbias_n w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l42 sig_type=std_logic lab=mbias_n_s}
C {lab_pin.sym} 1520 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mbias_pd l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5e-12 ad=8.5e-12 ps=5.17e-05 pd=5.17e-05}
C {lab_pin.sym} 20 630 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l45 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 20 690 0 1 {name=l46 sig_type=std_logic lab=bias_pd}
C {lab_pin.sym} 20 660 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {small gate, so casc comes up with ibn} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 660 0 0 {name=Rbias w=1u l=38.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l48 sig_type=std_logic lab=bias_pd}
C {lab_pin.sym} 380 690 0 1 {name=l49 sig_type=std_logic lab=bias_p}
T {10 kOhm lowers the diode drain toward that of Mbias_p} 420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 660 0 0 {name=Mbias_p l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5e-12 ad=8.5e-12 ps=5.17e-05 pd=5.17e-05}
C {lab_pin.sym} 780 630 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l51 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 780 690 0 1 {name=l52 sig_type=std_logic lab=casc}
C {lab_pin.sym} 780 660 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {W/L 20 works with 0.2 V over casc at slow_cold} 800 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 660 0 0 {name=Rcasc w=1u l=35u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 630 0 1 {name=l54 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1140 690 0 1 {name=l55 sig_type=std_logic lab=rep}
T {9 kOhm as in the bias cell} 1180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 660 0 0 {name=Mrep_c l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.502e-05 pd=2.502e-05}
C {lab_pin.sym} 1540 630 0 1 {name=l56 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1500 660 0 0 {name=l57 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1540 690 0 1 {name=l58 sig_type=std_logic lab=rep_mid}
C {lab_pin.sym} 1540 660 0 1 {name=l59 sig_type=std_logic lab=vss}
T {replica of the reference cascode} 1560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Mrep l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {lab_pin.sym} 20 850 0 1 {name=l60 sig_type=std_logic lab=rep_mid}
C {lab_pin.sym} -20 880 0 0 {name=l61 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 910 0 1 {name=l62 sig_type=std_logic lab=mrep_s}
C {lab_pin.sym} 20 880 0 1 {name=l63 sig_type=std_logic lab=vss}
T {replica of the d reference, so casc sits where the reference cascode gate does} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 880 0 0 {name=Rrep w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l64 sig_type=std_logic lab=mrep_s}
C {lab_pin.sym} 380 910 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=Mtail2_0 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {lab_pin.sym} 780 850 0 1 {name=l66 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 740 880 0 0 {name=l67 sig_type=std_logic lab=rep}
C {lab_pin.sym} 780 910 0 1 {name=l68 sig_type=std_logic lab=mtail2_0_s}
C {lab_pin.sym} 780 880 0 1 {name=l69 sig_type=std_logic lab=vss}
T {25 uA tail, five half units on the replica} 800 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 880 0 0 {name=Rtail2_0 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 850 0 1 {name=l70 sig_type=std_logic lab=mtail2_0_s}
C {lab_pin.sym} 1140 910 0 1 {name=l71 sig_type=std_logic lab=vss}
T {60 kOhm, half width} 1180 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 880 0 0 {name=Mtail2_1 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {lab_pin.sym} 1540 850 0 1 {name=l72 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 1500 880 0 0 {name=l73 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1540 910 0 1 {name=l74 sig_type=std_logic lab=mtail2_1_s}
C {lab_pin.sym} 1540 880 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rtail2_1 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l76 sig_type=std_logic lab=mtail2_1_s}
C {lab_pin.sym} 0 1130 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1100 0 0 {name=Mtail2_2 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {lab_pin.sym} 400 1070 0 1 {name=l78 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 360 1100 0 0 {name=l79 sig_type=std_logic lab=rep}
C {lab_pin.sym} 400 1130 0 1 {name=l80 sig_type=std_logic lab=mtail2_2_s}
C {lab_pin.sym} 400 1100 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 760 1100 0 0 {name=Rtail2_2 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 1070 0 1 {name=l82 sig_type=std_logic lab=mtail2_2_s}
C {lab_pin.sym} 760 1130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=Mtail2_3 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {lab_pin.sym} 1160 1070 0 1 {name=l84 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 1120 1100 0 0 {name=l85 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1160 1130 0 1 {name=l86 sig_type=std_logic lab=mtail2_3_s}
C {lab_pin.sym} 1160 1100 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1520 1100 0 0 {name=Rtail2_3 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l88 sig_type=std_logic lab=mtail2_3_s}
C {lab_pin.sym} 1520 1130 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=Mtail2_4 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {lab_pin.sym} 20 1290 0 1 {name=l90 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} -20 1320 0 0 {name=l91 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 1350 0 1 {name=l92 sig_type=std_logic lab=mtail2_4_s}
C {lab_pin.sym} 20 1320 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 380 1320 0 0 {name=Rtail2_4 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l94 sig_type=std_logic lab=mtail2_4_s}
C {lab_pin.sym} 380 1350 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1320 0 0 {name=Mcasc2 l=0.5u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16e-12 ad=8.16e-12 ps=5.004e-05 pd=5.004e-05}
C {lab_pin.sym} 780 1290 0 1 {name=l96 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 740 1320 0 0 {name=l97 sig_type=std_logic lab=casc}
C {lab_pin.sym} 780 1350 0 1 {name=l98 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 780 1320 0 1 {name=l99 sig_type=std_logic lab=vss}
T {same density for the 25 uA tail} 800 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1320 0 0 {name=Msteer1p l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.17e-05 pd=2.17e-05}
C {lab_pin.sym} 1160 1290 0 1 {name=l100 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1120 1320 0 0 {name=l101 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1160 1350 0 1 {name=l102 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1160 1320 0 1 {name=l103 sig_type=std_logic lab=vss}
T {wide, so the tail cascode keeps 0.1 V at slow_hot} 1180 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1320 0 0 {name=Msteer1n l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.17e-05 pd=2.17e-05}
C {lab_pin.sym} 1540 1290 0 1 {name=l104 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1500 1320 0 0 {name=l105 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1540 1350 0 1 {name=l106 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1540 1320 0 1 {name=l107 sig_type=std_logic lab=vss}
T {matched switch} 1560 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=Msteer2p l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.302e-05 pd=1.302e-05}
C {lab_pin.sym} 20 1510 0 1 {name=l108 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -20 1540 0 0 {name=l109 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 20 1570 0 1 {name=l110 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 20 1540 0 1 {name=l111 sig_type=std_logic lab=vss}
T {half width for the 25 uA tail} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1540 0 0 {name=Msteer2n l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.302e-05 pd=1.302e-05}
C {lab_pin.sym} 400 1510 0 1 {name=l112 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 360 1540 0 0 {name=l113 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 400 1570 0 1 {name=l114 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 400 1540 0 1 {name=l115 sig_type=std_logic lab=vss}
T {matched switch} 420 1580 0 0 0.15 0.15 {}
