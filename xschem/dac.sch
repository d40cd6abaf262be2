v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -860 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -860 720 0 1 {name=p1 lab=vss}
C {iopin.sym} -860 260 0 1 {name=p2 lab=d}
C {iopin.sym} -100 500 0 1 {name=p3 lab=ibn}
C {iopin.sym} 1280 140 0 1 {name=p4 lab=o1p}
C {iopin.sym} 1600 140 0 0 {name=p5 lab=o1n}
C {iopin.sym} 2880 140 0 1 {name=p6 lab=o2p}
C {iopin.sym} 3200 140 0 0 {name=p7 lab=o2n}
C {lab_wire.sym} -610 260 0 0 {name=l1 sig_type=std_logic lab=d_n}
C {lab_pin.sym} -480 260 0 1 {name=l2 sig_type=std_logic lab=d_p}
C {lab_wire.sym} 20 160 0 0 {name=l3 sig_type=std_logic lab=bias_pd}
C {lab_wire.sym} 20 560 0 0 {name=l4 sig_type=std_logic lab=mbias_n_s}
C {lab_pin.sym} 20 500 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 340 0 0 {name=l6 sig_type=std_logic lab=bias_p}
C {lab_wire.sym} 420 440 0 0 {name=l7 sig_type=std_logic lab=rep_mid}
C {lab_wire.sym} 420 560 0 0 {name=l8 sig_type=std_logic lab=mrep_s}
C {lab_wire.sym} 420 160 0 0 {name=l9 sig_type=std_logic lab=casc}
C {lab_wire.sym} 420 300 0 0 {name=l10 sig_type=std_logic lab=rep}
C {lab_pin.sym} 420 380 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 920 560 0 0 {name=l13 sig_type=std_logic lab=mtail1_0_s}
C {lab_pin.sym} 920 500 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l15 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1180 560 0 0 {name=l16 sig_type=std_logic lab=mtail1_1_s}
C {lab_pin.sym} 1180 500 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 500 0 0 {name=l18 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1440 560 0 0 {name=l19 sig_type=std_logic lab=mtail1_2_s}
C {lab_pin.sym} 1440 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 500 0 0 {name=l21 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1700 560 0 0 {name=l22 sig_type=std_logic lab=mtail1_3_s}
C {lab_pin.sym} 1700 500 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 500 0 0 {name=l24 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1960 560 0 0 {name=l25 sig_type=std_logic lab=mtail1_4_s}
C {lab_pin.sym} 1960 500 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 500 0 0 {name=l27 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1440 440 0 0 {name=l28 sig_type=std_logic lab=tail1_mid}
C {lab_pin.sym} 1440 360 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 360 0 0 {name=l30 sig_type=std_logic lab=casc}
C {lab_wire.sym} 1440 290 0 0 {name=l31 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1340 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 220 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l34 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1580 220 0 1 {name=l35 sig_type=std_logic lab=d_n}
C {lab_wire.sym} 2520 560 0 0 {name=l36 sig_type=std_logic lab=mtail2_0_s}
C {lab_pin.sym} 2520 500 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 500 0 0 {name=l38 sig_type=std_logic lab=rep}
C {lab_wire.sym} 2780 560 0 0 {name=l39 sig_type=std_logic lab=mtail2_1_s}
C {lab_pin.sym} 2780 500 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 500 0 0 {name=l41 sig_type=std_logic lab=rep}
C {lab_wire.sym} 3040 560 0 0 {name=l42 sig_type=std_logic lab=mtail2_2_s}
C {lab_pin.sym} 3040 500 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 500 0 0 {name=l44 sig_type=std_logic lab=rep}
C {lab_wire.sym} 3300 560 0 0 {name=l45 sig_type=std_logic lab=mtail2_3_s}
C {lab_pin.sym} 3300 500 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 500 0 0 {name=l47 sig_type=std_logic lab=rep}
C {lab_wire.sym} 3560 560 0 0 {name=l48 sig_type=std_logic lab=mtail2_4_s}
C {lab_pin.sym} 3560 500 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 500 0 0 {name=l50 sig_type=std_logic lab=rep}
C {lab_wire.sym} 3040 440 0 0 {name=l51 sig_type=std_logic lab=tail2_mid}
C {lab_pin.sym} 3040 360 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 360 0 0 {name=l53 sig_type=std_logic lab=casc}
C {lab_wire.sym} 3040 290 0 0 {name=l54 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2940 220 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 220 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 220 0 0 {name=l57 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 3180 220 0 1 {name=l58 sig_type=std_logic lab=d_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -760 260 0 0 {name=Xin VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} -560 260 0 0 {name=Xtrue VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mtail1_0 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {sg13g2_pr/rppd.sym} 920 620 0 0 {name=Rtail1_0 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 500 0 0 {name=Mtail1_1 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {sg13g2_pr/rppd.sym} 1180 620 0 0 {name=Rtail1_1 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 500 0 0 {name=Mtail1_2 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {sg13g2_pr/rppd.sym} 1440 620 0 0 {name=Rtail1_2 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 500 0 0 {name=Mtail1_3 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {sg13g2_pr/rppd.sym} 1700 620 0 0 {name=Rtail1_3 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 500 0 0 {name=Mtail1_4 l=2.12u w=4.236u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-12 ad=1.44e-12 ps=9.152e-06 pd=9.152e-06}
C {sg13g2_pr/rppd.sym} 1960 620 0 0 {name=Rtail1_4 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 360 0 0 {name=Mcasc1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.496e-11 ad=1.496e-11 ps=9.174e-05 pd=9.174e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mbias_n l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {sg13g2_pr/rppd.sym} 20 620 0 0 {name=Rbias_n w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mbias_pd l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5e-12 ad=8.5e-12 ps=5.17e-05 pd=5.17e-05}
C {sg13g2_pr/rppd.sym} 20 220 0 0 {name=Rbias w=1u l=38.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Mbias_p l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5e-12 ad=8.5e-12 ps=5.17e-05 pd=5.17e-05}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=Rcasc w=1u l=35u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=Mrep_c l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.502e-05 pd=2.502e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Mrep l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {sg13g2_pr/rppd.sym} 420 620 0 0 {name=Rrep w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=Mtail2_0 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {sg13g2_pr/rppd.sym} 2520 620 0 0 {name=Rtail2_0 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 500 0 0 {name=Mtail2_1 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {sg13g2_pr/rppd.sym} 2780 620 0 0 {name=Rtail2_1 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 500 0 0 {name=Mtail2_2 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {sg13g2_pr/rppd.sym} 3040 620 0 0 {name=Rtail2_2 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 500 0 0 {name=Mtail2_3 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {sg13g2_pr/rppd.sym} 3300 620 0 0 {name=Rtail2_3 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 500 0 0 {name=Mtail2_4 l=2.12u w=2.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.208e-13 ad=7.208e-13 ps=4.92e-06 pd=4.92e-06}
C {sg13g2_pr/rppd.sym} 3560 620 0 0 {name=Rtail2_4 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 360 0 0 {name=Mcasc2 l=0.5u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16e-12 ad=8.16e-12 ps=5.004e-05 pd=5.004e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 220 0 0 {name=Msteer1p l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.17e-05 pd=2.17e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 1 {name=Msteer1n l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.17e-05 pd=2.17e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 220 0 0 {name=Msteer2p l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.302e-05 pd=1.302e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 220 0 1 {name=Msteer2n l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.302e-05 pd=1.302e-05}
T {complement} -800 210 0 0 0.15 0.15 {}
T {true phase, one gate later} -600 290 0 0 0.15 0.15 {}
T {small gate, so casc comes up
with ibn} 90 70 0 0 0.15 0.15 {}
T {10 kOhm lowers the diode drain
toward that of Mbias_p} 120 190 0 0 0.15 0.15 {}
T {one d unit, 10 uA for the
cascode bias} 90 470 0 0 0.15 0.15 {}
T {W/L 20 works with 0.2 V over
casc at slow_cold} 490 70 0 0 0.15 0.15 {}
T {9 kOhm as in the bias cell} 520 190 0 0 0.15 0.15 {}
T {replica of the reference
cascode} 490 350 0 0 0.15 0.15 {}
T {replica of the d reference, so
casc sits where the reference
cascode gate does} 490 470 0 0 0.15 0.15 {}
T {50 uA tail, five d
units, 0.1 % narrow to
centre d at typ} 990 470 0 0 0.15 0.15 {}
T {d unit resistor} 1020 590 0 0 0.15 0.15 {}
T {holds the tail drain at the
reference drain voltage} 1510 330 0 0 0.15 0.15 {}
T {wide, so the tail
cascode keeps 0.1 V at
slow_hot} 1280 260 0 1 0.15 0.15 {}
T {matched switch} 1600 260 0 0 0.15 0.15 {}
T {25 uA tail, five half
units on the replica} 2590 470 0 0 0.15 0.15 {}
T {60 kOhm, half width} 2620 590 0 0 0.15 0.15 {}
T {same density for the 25 uA
tail} 3110 330 0 0 0.15 0.15 {}
T {half width for the 25 uA
tail} 2880 260 0 1 0.15 0.15 {}
T {matched switch} 3200 260 0 0 0.15 0.15 {}
T {every tail unit is its own instance so that mismatch is drawn per unit} -860 -120 0 0 0.3 0.3 {}
N -720 260 -600 260 {lab=d_n}
N -800 260 -860 260 {lab=d}
N -520 260 -480 260 {lab=d_p}
N 20 100 20 70 {lab=vdd}
N 20 70 20 0 {lab=vdd}
N 20 130 20 190 {lab=bias_pd}
N 20 250 20 470 {lab=bias_p}
N 20 280 -40 280 {lab=bias_p}
N -40 280 -40 100 {lab=bias_p}
N -40 100 -20 100 {lab=bias_p}
N 20 530 20 590 {lab=mbias_n_s}
N 20 650 20 720 {lab=vss}
N -20 500 -100 500 {lab=ibn}
N 420 100 420 70 {lab=vdd}
N 420 70 420 0 {lab=vdd}
N 20 280 260 280 {lab=bias_p}
N 260 280 260 100 {lab=bias_p}
N 260 100 380 100 {lab=bias_p}
N 420 130 420 190 {lab=casc}
N 420 250 420 350 {lab=rep}
N 420 410 420 470 {lab=rep_mid}
N 420 530 420 590 {lab=mrep_s}
N 420 650 420 720 {lab=vss}
N 420 160 320 160 {lab=casc}
N 320 160 320 380 {lab=casc}
N 320 380 380 380 {lab=casc}
N 420 300 340 300 {lab=rep}
N 340 300 340 500 {lab=rep}
N 340 500 380 500 {lab=rep}
N 920 530 920 590 {lab=mtail1_0_s}
N 920 650 920 720 {lab=vss}
N 920 470 920 440 {lab=tail1_mid}
N 1180 530 1180 590 {lab=mtail1_1_s}
N 1180 650 1180 720 {lab=vss}
N 1180 470 1180 440 {lab=tail1_mid}
N 1440 530 1440 590 {lab=mtail1_2_s}
N 1440 650 1440 720 {lab=vss}
N 1440 470 1440 440 {lab=tail1_mid}
N 1700 530 1700 590 {lab=mtail1_3_s}
N 1700 650 1700 720 {lab=vss}
N 1700 470 1700 440 {lab=tail1_mid}
N 1960 530 1960 590 {lab=mtail1_4_s}
N 1960 650 1960 720 {lab=vss}
N 1960 470 1960 440 {lab=tail1_mid}
N 920 440 1960 440 {lab=tail1_mid}
N 1440 390 1440 440 {lab=tail1_mid}
N 1340 250 1340 290 {lab=tail1}
N 1340 290 1540 290 {lab=tail1}
N 1540 290 1540 250 {lab=tail1}
N 1440 290 1440 330 {lab=tail1}
N 1340 190 1340 140 {lab=o1p}
N 1340 140 1280 140 {lab=o1p}
N 1540 190 1540 140 {lab=o1n}
N 1540 140 1600 140 {lab=o1n}
N 2520 530 2520 590 {lab=mtail2_0_s}
N 2520 650 2520 720 {lab=vss}
N 2520 470 2520 440 {lab=tail2_mid}
N 2780 530 2780 590 {lab=mtail2_1_s}
N 2780 650 2780 720 {lab=vss}
N 2780 470 2780 440 {lab=tail2_mid}
N 3040 530 3040 590 {lab=mtail2_2_s}
N 3040 650 3040 720 {lab=vss}
N 3040 470 3040 440 {lab=tail2_mid}
N 3300 530 3300 590 {lab=mtail2_3_s}
N 3300 650 3300 720 {lab=vss}
N 3300 470 3300 440 {lab=tail2_mid}
N 3560 530 3560 590 {lab=mtail2_4_s}
N 3560 650 3560 720 {lab=vss}
N 3560 470 3560 440 {lab=tail2_mid}
N 2520 440 3560 440 {lab=tail2_mid}
N 3040 390 3040 440 {lab=tail2_mid}
N 2940 250 2940 290 {lab=tail2}
N 2940 290 3140 290 {lab=tail2}
N 3140 290 3140 250 {lab=tail2}
N 3040 290 3040 330 {lab=tail2}
N 2940 190 2940 140 {lab=o2p}
N 2940 140 2880 140 {lab=o2p}
N 3140 190 3140 140 {lab=o2n}
N 3140 140 3200 140 {lab=o2n}
N -860 0 3800 0 {lab=vdd}
N -860 720 3800 720 {lab=vss}
