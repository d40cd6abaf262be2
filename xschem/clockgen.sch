v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {boosted phases swing 0 to vddh, which the pump holds near 1.54 V with a shunt regulator} -400 -360 0 0 0.3 0.3 {}
T {vddh is the boosted rail, the node to probe for its level} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=clk}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=p1}
C {iopin.sym} -400 -170 0 0 {name=p4 lab=p1b}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=p2}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=p2b}
C {iopin.sym} -400 -110 0 0 {name=p7 lab=p1a}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=p1ab}
C {iopin.sym} -400 -70 0 0 {name=p9 lab=p2a}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=p2ab}
C {iopin.sym} -400 -30 0 0 {name=p11 lab=p1ah}
C {iopin.sym} -400 -10 0 0 {name=p12 lab=p2ah}
C {iopin.sym} -400 10 0 0 {name=p13 lab=p1h}
C {iopin.sym} -400 30 0 0 {name=p14 lab=p2h}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=Xclk_in VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 0.0 0 0 {name=l0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40.0 0.0 0 1 {name=l1 sig_type=std_logic lab=clock_n}
T {input buffer} 40 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 0 0 0 {name=Xclk_buf VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 0.0 0 0 {name=l2 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 420.0 0.0 0 1 {name=l3 sig_type=std_logic lab=clock}
T {true clock for phase 2 gate} 420 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 760 0 0 0 {name=Xfb1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 0.0 0 0 {name=l4 sig_type=std_logic lab=p1}
C {lab_pin.sym} 800.0 0.0 0 1 {name=l5 sig_type=std_logic lab=p1_sense}
T {widens the non-overlap gap at fast_cold} 800 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1140 0 0 0 {name=Xfb2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100.0 0.0 0 0 {name=l6 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1180.0 0.0 0 1 {name=l7 sig_type=std_logic lab=p2_sense}
T {same for phase 2} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1520 0 0 0 {name=Xfb3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1480.0 0.0 0 0 {name=l8 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1560.0 0.0 0 1 {name=l9 sig_type=std_logic lab=p1h_sense}
T {boosted output sensed too} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 220 0 0 {name=Xfb4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 220.0 0 0 {name=l10 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 40.0 220.0 0 1 {name=l11 sig_type=std_logic lab=p2h_sense}
T {same for phase 2} 40 260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 380 220 0 0 {name=Xgate1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 320.0 180.0 0 0 {name=l12 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 320.0 220.0 0 0 {name=l13 sig_type=std_logic lab=p2_sense}
C {lab_pin.sym} 320.0 260.0 0 0 {name=l14 sig_type=std_logic lab=p2h_sense}
C {lab_pin.sym} 440.0 220.0 0 1 {name=l15 sig_type=std_logic lab=early1}
T {phase 1 waits for both phase 2 outputs} 420 260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 760 220 0 0 {name=Xgate2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 700.0 180.0 0 0 {name=l16 sig_type=std_logic lab=clock}
C {lab_pin.sym} 700.0 220.0 0 0 {name=l17 sig_type=std_logic lab=p1_sense}
C {lab_pin.sym} 700.0 260.0 0 0 {name=l18 sig_type=std_logic lab=p1h_sense}
C {lab_pin.sym} 820.0 220.0 0 1 {name=l19 sig_type=std_logic lab=early2}
T {phase 2 waits for both phase 1 outputs} 800 260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1140 220 0 0 {name=Xlag1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100.0 220.0 0 0 {name=l20 sig_type=std_logic lab=early1}
C {lab_pin.sym} 1180.0 220.0 0 1 {name=l21 sig_type=std_logic lab=early1_lag}
T {strong, so the RC and not the gate sets the delay} 1180 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 220 0 0 {name=Rlag1 w=0.5u l=21u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l22 sig_type=std_logic lab=early1_lag}
C {lab_pin.sym} 1520 250 0 1 {name=l23 sig_type=std_logic lab=early1_rc}
T {11 kOhm, the RC spreads less over the corners than gate delays} 1560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=Clag1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l24 sig_type=std_logic lab=early1_rc}
C {lab_pin.sym} 0 470 0 1 {name=l25 sig_type=std_logic lab=vss}
T {24 fF} 40 480 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 440 0 0 {name=Xlagout1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 440.0 0 0 {name=l26 sig_type=std_logic lab=early1_rc}
C {lab_pin.sym} 420.0 440.0 0 1 {name=l27 sig_type=std_logic lab=early1_late}
T {restores the edge} 420 480 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 760 440 0 0 {name=Xlag2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 440.0 0 0 {name=l28 sig_type=std_logic lab=early2}
C {lab_pin.sym} 800.0 440.0 0 1 {name=l29 sig_type=std_logic lab=early2_lag}
T {strong, so the RC and not the gate sets the delay} 800 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 440 0 0 {name=Rlag2 w=0.5u l=21u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 410 0 1 {name=l30 sig_type=std_logic lab=early2_lag}
C {lab_pin.sym} 1140 470 0 1 {name=l31 sig_type=std_logic lab=early2_rc}
T {11 kOhm, the RC spreads less over the corners than gate delays} 1180 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1520 440 0 0 {name=Clag2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l32 sig_type=std_logic lab=early2_rc}
C {lab_pin.sym} 1520 470 0 1 {name=l33 sig_type=std_logic lab=vss}
T {24 fF} 1560 480 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 660 0 0 {name=Xlagout2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 660.0 0 0 {name=l34 sig_type=std_logic lab=early2_rc}
C {lab_pin.sym} 40.0 660.0 0 1 {name=l35 sig_type=std_logic lab=early2_late}
T {restores the edge} 40 700 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 380 660 0 0 {name=Xmain1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 320.0 640.0 0 0 {name=l36 sig_type=std_logic lab=early1}
C {lab_pin.sym} 320.0 680.0 0 0 {name=l37 sig_type=std_logic lab=early1_late}
C {lab_pin.sym} 440.0 660.0 0 1 {name=l38 sig_type=std_logic lab=main1}
T {main phase holds on after the early one falls} 420 700 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 760 660 0 0 {name=Xmain2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 700.0 640.0 0 0 {name=l39 sig_type=std_logic lab=early2}
C {lab_pin.sym} 700.0 680.0 0 0 {name=l40 sig_type=std_logic lab=early2_late}
C {lab_pin.sym} 820.0 660.0 0 1 {name=l41 sig_type=std_logic lab=main2}
T {same for phase 2} 800 700 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1140 660 0 0 {name=Xmatch1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080.0 640.0 0 0 {name=l42 sig_type=std_logic lab=early1}
C {lab_pin.sym} 1080.0 680.0 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200.0 660.0 0 1 {name=l44 sig_type=std_logic lab=early1_out}
T {matches the delay of the main phase gate} 1180 700 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1520 660 0 0 {name=Xmatch2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460.0 640.0 0 0 {name=l45 sig_type=std_logic lab=early2}
C {lab_pin.sym} 1460.0 680.0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580.0 660.0 0 1 {name=l47 sig_type=std_logic lab=early2_out}
T {same for phase 2} 1560 700 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 880 0 0 {name=Xinv_early1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 880.0 0 0 {name=l48 sig_type=std_logic lab=early1_out}
C {lab_pin.sym} 40.0 880.0 0 1 {name=l49 sig_type=std_logic lab=early1_n}
T {complement for the level shifter} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 880 0 0 {name=Mearly1_ln l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 400 850 0 1 {name=l50 sig_type=std_logic lab=early1_hn}
C {lab_pin.sym} 360 880 0 0 {name=l51 sig_type=std_logic lab=early1_out}
C {lab_pin.sym} 400 910 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 880 0 1 {name=l53 sig_type=std_logic lab=vss}
T {level shifter pull-down} 420 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=Mearly1_lnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 780 850 0 1 {name=l54 sig_type=std_logic lab=early1_h}
C {lab_pin.sym} 740 880 0 0 {name=l55 sig_type=std_logic lab=early1_n}
C {lab_pin.sym} 780 910 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 880 0 1 {name=l57 sig_type=std_logic lab=vss}
T {level shifter pull-down} 800 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 880 0 0 {name=Mearly1_lp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 850 0 1 {name=l58 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1120 880 0 0 {name=l59 sig_type=std_logic lab=early1_h}
C {lab_pin.sym} 1160 910 0 1 {name=l60 sig_type=std_logic lab=early1_hn}
C {lab_pin.sym} 1160 880 0 1 {name=l61 sig_type=std_logic lab=vddh}
T {cross-coupled load, weak so the pull-down wins} 1180 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 880 0 0 {name=Mearly1_lpb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 850 0 1 {name=l62 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1500 880 0 0 {name=l63 sig_type=std_logic lab=early1_hn}
C {lab_pin.sym} 1540 910 0 1 {name=l64 sig_type=std_logic lab=early1_h}
C {lab_pin.sym} 1540 880 0 1 {name=l65 sig_type=std_logic lab=vddh}
T {cross-coupled load} 1560 920 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1100 0 0 {name=Xinv_main1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 1100.0 0 0 {name=l66 sig_type=std_logic lab=main1}
C {lab_pin.sym} 40.0 1100.0 0 1 {name=l67 sig_type=std_logic lab=main1_n}
T {complement for the level shifter} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1100 0 0 {name=Mmain1_ln l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 400 1070 0 1 {name=l68 sig_type=std_logic lab=main1_hn}
C {lab_pin.sym} 360 1100 0 0 {name=l69 sig_type=std_logic lab=main1}
C {lab_pin.sym} 400 1130 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1100 0 1 {name=l71 sig_type=std_logic lab=vss}
T {level shifter pull-down} 420 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1100 0 0 {name=Mmain1_lnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 780 1070 0 1 {name=l72 sig_type=std_logic lab=main1_h}
C {lab_pin.sym} 740 1100 0 0 {name=l73 sig_type=std_logic lab=main1_n}
C {lab_pin.sym} 780 1130 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1100 0 1 {name=l75 sig_type=std_logic lab=vss}
T {level shifter pull-down} 800 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1100 0 0 {name=Mmain1_lp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 1070 0 1 {name=l76 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1120 1100 0 0 {name=l77 sig_type=std_logic lab=main1_h}
C {lab_pin.sym} 1160 1130 0 1 {name=l78 sig_type=std_logic lab=main1_hn}
C {lab_pin.sym} 1160 1100 0 1 {name=l79 sig_type=std_logic lab=vddh}
T {cross-coupled load, weak so the pull-down wins} 1180 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1100 0 0 {name=Mmain1_lpb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 1070 0 1 {name=l80 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1500 1100 0 0 {name=l81 sig_type=std_logic lab=main1_hn}
C {lab_pin.sym} 1540 1130 0 1 {name=l82 sig_type=std_logic lab=main1_h}
C {lab_pin.sym} 1540 1100 0 1 {name=l83 sig_type=std_logic lab=vddh}
T {cross-coupled load} 1560 1140 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1320 0 0 {name=Xinv_early2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 1320.0 0 0 {name=l84 sig_type=std_logic lab=early2_out}
C {lab_pin.sym} 40.0 1320.0 0 1 {name=l85 sig_type=std_logic lab=early2_n}
T {complement for the level shifter} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1320 0 0 {name=Mearly2_ln l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 400 1290 0 1 {name=l86 sig_type=std_logic lab=early2_hn}
C {lab_pin.sym} 360 1320 0 0 {name=l87 sig_type=std_logic lab=early2_out}
C {lab_pin.sym} 400 1350 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1320 0 1 {name=l89 sig_type=std_logic lab=vss}
T {level shifter pull-down} 420 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1320 0 0 {name=Mearly2_lnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 780 1290 0 1 {name=l90 sig_type=std_logic lab=early2_h}
C {lab_pin.sym} 740 1320 0 0 {name=l91 sig_type=std_logic lab=early2_n}
C {lab_pin.sym} 780 1350 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1320 0 1 {name=l93 sig_type=std_logic lab=vss}
T {level shifter pull-down} 800 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1320 0 0 {name=Mearly2_lp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 1290 0 1 {name=l94 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1120 1320 0 0 {name=l95 sig_type=std_logic lab=early2_h}
C {lab_pin.sym} 1160 1350 0 1 {name=l96 sig_type=std_logic lab=early2_hn}
C {lab_pin.sym} 1160 1320 0 1 {name=l97 sig_type=std_logic lab=vddh}
T {cross-coupled load, weak so the pull-down wins} 1180 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1320 0 0 {name=Mearly2_lpb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 1290 0 1 {name=l98 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1500 1320 0 0 {name=l99 sig_type=std_logic lab=early2_hn}
C {lab_pin.sym} 1540 1350 0 1 {name=l100 sig_type=std_logic lab=early2_h}
C {lab_pin.sym} 1540 1320 0 1 {name=l101 sig_type=std_logic lab=vddh}
T {cross-coupled load} 1560 1360 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1540 0 0 {name=Xinv_main2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 1540.0 0 0 {name=l102 sig_type=std_logic lab=main2}
C {lab_pin.sym} 40.0 1540.0 0 1 {name=l103 sig_type=std_logic lab=main2_n}
T {complement for the level shifter} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1540 0 0 {name=Mmain2_ln l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 400 1510 0 1 {name=l104 sig_type=std_logic lab=main2_hn}
C {lab_pin.sym} 360 1540 0 0 {name=l105 sig_type=std_logic lab=main2}
C {lab_pin.sym} 400 1570 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1540 0 1 {name=l107 sig_type=std_logic lab=vss}
T {level shifter pull-down} 420 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1540 0 0 {name=Mmain2_lnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 780 1510 0 1 {name=l108 sig_type=std_logic lab=main2_h}
C {lab_pin.sym} 740 1540 0 0 {name=l109 sig_type=std_logic lab=main2_n}
C {lab_pin.sym} 780 1570 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1540 0 1 {name=l111 sig_type=std_logic lab=vss}
T {level shifter pull-down} 800 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1540 0 0 {name=Mmain2_lp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 1510 0 1 {name=l112 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1120 1540 0 0 {name=l113 sig_type=std_logic lab=main2_h}
C {lab_pin.sym} 1160 1570 0 1 {name=l114 sig_type=std_logic lab=main2_hn}
C {lab_pin.sym} 1160 1540 0 1 {name=l115 sig_type=std_logic lab=vddh}
T {cross-coupled load, weak so the pull-down wins} 1180 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1540 0 0 {name=Mmain2_lpb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 1510 0 1 {name=l116 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1500 1540 0 0 {name=l117 sig_type=std_logic lab=main2_hn}
C {lab_pin.sym} 1540 1570 0 1 {name=l118 sig_type=std_logic lab=main2_h}
C {lab_pin.sym} 1540 1540 0 1 {name=l119 sig_type=std_logic lab=vddh}
T {cross-coupled load} 1560 1580 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1760 0 0 {name=Xpre_p1a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 1760.0 0 0 {name=l120 sig_type=std_logic lab=early1_h}
C {lab_pin.sym} 40.0 1760.0 0 1 {name=l121 sig_type=std_logic lab=p1a_pre}
T {predriver} 40 1800 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 380 1760 0 0 {name=Xdrv_p1a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 1760.0 0 0 {name=l122 sig_type=std_logic lab=p1a_pre}
C {lab_pin.sym} 420.0 1760.0 0 1 {name=l123 sig_type=std_logic lab=p1a}
T {250 fF within 0.3 ns at slow_cold} 420 1800 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 1760 0 0 {name=Xpre_p1ab VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 1760.0 0 0 {name=l124 sig_type=std_logic lab=early1_hn}
C {lab_pin.sym} 800.0 1760.0 0 1 {name=l125 sig_type=std_logic lab=p1ab_pre}
T {predriver} 800 1800 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1140 1760 0 0 {name=Xdrv_p1ab VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100.0 1760.0 0 0 {name=l126 sig_type=std_logic lab=p1ab_pre}
C {lab_pin.sym} 1180.0 1760.0 0 1 {name=l127 sig_type=std_logic lab=p1ab}
T {250 fF within 0.3 ns at slow_cold} 1180 1800 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1520 1760 0 0 {name=Xpre_p1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1480.0 1760.0 0 0 {name=l128 sig_type=std_logic lab=main1_h}
C {lab_pin.sym} 1560.0 1760.0 0 1 {name=l129 sig_type=std_logic lab=p1_pre}
T {predriver} 1560 1800 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 1980 0 0 {name=Xdrv_p1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 1980.0 0 0 {name=l130 sig_type=std_logic lab=p1_pre}
C {lab_pin.sym} 40.0 1980.0 0 1 {name=l131 sig_type=std_logic lab=p1}
T {250 fF within 0.3 ns at slow_cold} 40 2020 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 380 1980 0 0 {name=Xpre_p1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 1980.0 0 0 {name=l132 sig_type=std_logic lab=main1_hn}
C {lab_pin.sym} 420.0 1980.0 0 1 {name=l133 sig_type=std_logic lab=p1b_pre}
T {predriver} 420 2020 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 760 1980 0 0 {name=Xdrv_p1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 1980.0 0 0 {name=l134 sig_type=std_logic lab=p1b_pre}
C {lab_pin.sym} 800.0 1980.0 0 1 {name=l135 sig_type=std_logic lab=p1b}
T {250 fF within 0.3 ns at slow_cold} 800 2020 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1140 1980 0 0 {name=Xpre_p1ah VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100.0 1980.0 0 0 {name=l136 sig_type=std_logic lab=early1_h}
C {lab_pin.sym} 1180.0 1980.0 0 1 {name=l137 sig_type=std_logic lab=p1ah_pre}
T {predriver} 1180 2020 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1520 1980 0 0 {name=Xdrv_p1ah VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1480.0 1980.0 0 0 {name=l138 sig_type=std_logic lab=p1ah_pre}
C {lab_pin.sym} 1560.0 1980.0 0 1 {name=l139 sig_type=std_logic lab=p1ah}
T {half the size of the vdd drivers, so both fall together at slow_cold} 1560 2020 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 2200 0 0 {name=Xpre_p1h VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 2200.0 0 0 {name=l140 sig_type=std_logic lab=main1_h}
C {lab_pin.sym} 40.0 2200.0 0 1 {name=l141 sig_type=std_logic lab=p1h_pre}
T {predriver} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 380 2200 0 0 {name=Xdrv_p1h VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 2200.0 0 0 {name=l142 sig_type=std_logic lab=p1h_pre}
C {lab_pin.sym} 420.0 2200.0 0 1 {name=l143 sig_type=std_logic lab=p1h}
T {half the size of the vdd drivers, so both fall together at slow_cold} 420 2240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 2200 0 0 {name=Xpre_p2a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 2200.0 0 0 {name=l144 sig_type=std_logic lab=early2_h}
C {lab_pin.sym} 800.0 2200.0 0 1 {name=l145 sig_type=std_logic lab=p2a_pre}
T {predriver} 800 2240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1140 2200 0 0 {name=Xdrv_p2a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100.0 2200.0 0 0 {name=l146 sig_type=std_logic lab=p2a_pre}
C {lab_pin.sym} 1180.0 2200.0 0 1 {name=l147 sig_type=std_logic lab=p2a}
T {250 fF within 0.3 ns at slow_cold} 1180 2240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1520 2200 0 0 {name=Xpre_p2ab VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1480.0 2200.0 0 0 {name=l148 sig_type=std_logic lab=early2_hn}
C {lab_pin.sym} 1560.0 2200.0 0 1 {name=l149 sig_type=std_logic lab=p2ab_pre}
T {predriver} 1560 2240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 2420 0 0 {name=Xdrv_p2ab VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 2420.0 0 0 {name=l150 sig_type=std_logic lab=p2ab_pre}
C {lab_pin.sym} 40.0 2420.0 0 1 {name=l151 sig_type=std_logic lab=p2ab}
T {250 fF within 0.3 ns at slow_cold} 40 2460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 380 2420 0 0 {name=Xpre_p2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 2420.0 0 0 {name=l152 sig_type=std_logic lab=main2_h}
C {lab_pin.sym} 420.0 2420.0 0 1 {name=l153 sig_type=std_logic lab=p2_pre}
T {predriver} 420 2460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 760 2420 0 0 {name=Xdrv_p2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 2420.0 0 0 {name=l154 sig_type=std_logic lab=p2_pre}
C {lab_pin.sym} 800.0 2420.0 0 1 {name=l155 sig_type=std_logic lab=p2}
T {250 fF within 0.3 ns at slow_cold} 800 2460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1140 2420 0 0 {name=Xpre_p2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100.0 2420.0 0 0 {name=l156 sig_type=std_logic lab=main2_hn}
C {lab_pin.sym} 1180.0 2420.0 0 1 {name=l157 sig_type=std_logic lab=p2b_pre}
T {predriver} 1180 2460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1520 2420 0 0 {name=Xdrv_p2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1480.0 2420.0 0 0 {name=l158 sig_type=std_logic lab=p2b_pre}
C {lab_pin.sym} 1560.0 2420.0 0 1 {name=l159 sig_type=std_logic lab=p2b}
T {250 fF within 0.3 ns at slow_cold} 1560 2460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 2640 0 0 {name=Xpre_p2ah VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 2640.0 0 0 {name=l160 sig_type=std_logic lab=early2_h}
C {lab_pin.sym} 40.0 2640.0 0 1 {name=l161 sig_type=std_logic lab=p2ah_pre}
T {predriver} 40 2680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 380 2640 0 0 {name=Xdrv_p2ah VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 2640.0 0 0 {name=l162 sig_type=std_logic lab=p2ah_pre}
C {lab_pin.sym} 420.0 2640.0 0 1 {name=l163 sig_type=std_logic lab=p2ah}
T {half the size of the vdd drivers, so both fall together at slow_cold} 420 2680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 2640 0 0 {name=Xpre_p2h VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 2640.0 0 0 {name=l164 sig_type=std_logic lab=main2_h}
C {lab_pin.sym} 800.0 2640.0 0 1 {name=l165 sig_type=std_logic lab=p2h_pre}
T {predriver} 800 2680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1140 2640 0 0 {name=Xdrv_p2h VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100.0 2640.0 0 0 {name=l166 sig_type=std_logic lab=p2h_pre}
C {lab_pin.sym} 1180.0 2640.0 0 1 {name=l167 sig_type=std_logic lab=p2h}
T {half the size of the vdd drivers, so both fall together at slow_cold} 1180 2680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1520 2640 0 0 {name=Xpump_gate1 VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1480.0 2640.0 0 0 {name=l168 sig_type=std_logic lab=main1_h}
C {lab_pin.sym} 1560.0 2640.0 0 1 {name=l169 sig_type=std_logic lab=pump_gate1}
T {low in phase 1, opens transfer 1 and precharge 2} 1560 2680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2860 0 0 {name=Xplate_pre1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40.0 2860.0 0 0 {name=l170 sig_type=std_logic lab=early1_h}
C {lab_pin.sym} 40.0 2860.0 0 1 {name=l171 sig_type=std_logic lab=plate1_n}
T {plate follows the early phase, so it falls before the transfer switch opens} 40 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2860 0 0 {name=Mplate_up1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 400 2830 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 2860 0 0 {name=l173 sig_type=std_logic lab=plate1_n}
C {lab_pin.sym} 400 2890 0 1 {name=l174 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 400 2860 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {weak pull-up, the slow rise keeps the top plate within 0.06 V of vddh} 420 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2860 0 0 {name=Mplate_down1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 780 2830 0 1 {name=l176 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 740 2860 0 0 {name=l177 sig_type=std_logic lab=plate1_n}
C {lab_pin.sym} 780 2890 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 2860 0 1 {name=l179 sig_type=std_logic lab=vss}
T {fast fall, before the transfer switch opens} 800 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2860 0 0 {name=Cfly1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2830 0 1 {name=l180 sig_type=std_logic lab=pump1}
C {lab_pin.sym} 1140 2890 0 1 {name=l181 sig_type=std_logic lab=plate1}
T {flying capacitor, sized for the load at slow_cold} 1180 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2860 0 0 {name=Mtransfer1 l=0.13u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632e-11 ad=1.632e-11 ps=9.872e-05 pd=9.872e-05}
C {lab_pin.sym} 1540 2830 0 1 {name=l182 sig_type=std_logic lab=pump1}
C {lab_pin.sym} 1500 2860 0 0 {name=l183 sig_type=std_logic lab=pump_gate1}
C {lab_pin.sym} 1540 2890 0 1 {name=l184 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1540 2860 0 1 {name=l185 sig_type=std_logic lab=vddh}
T {transfer switch into vddh, 35 Ohm} 1560 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=Mprecharge1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12 ad=6.8e-12 ps=4.136e-05 pd=4.136e-05}
C {lab_pin.sym} 20 3050 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3080 0 0 {name=l187 sig_type=std_logic lab=pump_gate2}
C {lab_pin.sym} 20 3110 0 1 {name=l188 sig_type=std_logic lab=pump1}
C {lab_pin.sym} 20 3080 0 1 {name=l189 sig_type=std_logic lab=vddh}
T {precharges the top plate to vdd} 40 3120 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 380 3080 0 0 {name=Xpump_gate2 VDD=vddh VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340.0 3080.0 0 0 {name=l190 sig_type=std_logic lab=main2_h}
C {lab_pin.sym} 420.0 3080.0 0 1 {name=l191 sig_type=std_logic lab=pump_gate2}
T {low in phase 2, opens transfer 2 and precharge 1} 420 3120 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 3080 0 0 {name=Xplate_pre2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720.0 3080.0 0 0 {name=l192 sig_type=std_logic lab=early2_h}
C {lab_pin.sym} 800.0 3080.0 0 1 {name=l193 sig_type=std_logic lab=plate2_n}
T {plate follows the early phase, so it falls before the transfer switch opens} 800 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3080 0 0 {name=Mplate_up2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1160 3050 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 3080 0 0 {name=l195 sig_type=std_logic lab=plate2_n}
C {lab_pin.sym} 1160 3110 0 1 {name=l196 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1160 3080 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {weak pull-up, the slow rise keeps the top plate within 0.06 V of vddh} 1180 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3080 0 0 {name=Mplate_down2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1540 3050 0 1 {name=l198 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1500 3080 0 0 {name=l199 sig_type=std_logic lab=plate2_n}
C {lab_pin.sym} 1540 3110 0 1 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 3080 0 1 {name=l201 sig_type=std_logic lab=vss}
T {fast fall, before the transfer switch opens} 1560 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=Cfly2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l202 sig_type=std_logic lab=pump2}
C {lab_pin.sym} 0 3330 0 1 {name=l203 sig_type=std_logic lab=plate2}
T {flying capacitor, sized for the load at slow_cold} 40 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3300 0 0 {name=Mtransfer2 l=0.13u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632e-11 ad=1.632e-11 ps=9.872e-05 pd=9.872e-05}
C {lab_pin.sym} 400 3270 0 1 {name=l204 sig_type=std_logic lab=pump2}
C {lab_pin.sym} 360 3300 0 0 {name=l205 sig_type=std_logic lab=pump_gate2}
C {lab_pin.sym} 400 3330 0 1 {name=l206 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 400 3300 0 1 {name=l207 sig_type=std_logic lab=vddh}
T {transfer switch into vddh, 35 Ohm} 420 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3300 0 0 {name=Mprecharge2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12 ad=6.8e-12 ps=4.136e-05 pd=4.136e-05}
C {lab_pin.sym} 780 3270 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 3300 0 0 {name=l209 sig_type=std_logic lab=pump_gate1}
C {lab_pin.sym} 780 3330 0 1 {name=l210 sig_type=std_logic lab=pump2}
C {lab_pin.sym} 780 3300 0 1 {name=l211 sig_type=std_logic lab=vddh}
T {precharges the top plate to vdd} 800 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 3300 0 0 {name=Cres model=cap_cmim w=100u l=100u m=3 spiceprefix=X}
C {lab_pin.sym} 1140 3270 0 1 {name=l212 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1140 3330 0 1 {name=l213 sig_type=std_logic lab=vss}
T {reservoir of 45 pF, keeps the ripple of vddh near 35 mV} 1180 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 3300 0 0 {name=Rsupply w=0.5u l=523u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 3330 0 1 {name=l215 sig_type=std_logic lab=sense}
T {sense gate at 0.067 of the supply, a slope that offsets part of the threshold spread between slow and fast} 1560 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3520 0 0 {name=Rlower w=0.5u l=37.3u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3490 0 1 {name=l216 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 3550 0 1 {name=l217 sig_type=std_logic lab=vss}
T {divider to ground} 40 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3520 0 0 {name=Mlevel l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 400 3490 0 1 {name=l218 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 360 3520 0 0 {name=l219 sig_type=std_logic lab=level}
C {lab_pin.sym} 400 3550 0 1 {name=l220 sig_type=std_logic lab=level}
C {lab_pin.sym} 400 3520 0 1 {name=l221 sig_type=std_logic lab=vddh}
T {diode, with the sense device two gate-source drops near the zero-temperature-coefficient density} 420 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3520 0 0 {name=Msense l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 780 3490 0 1 {name=l222 sig_type=std_logic lab=level}
C {lab_pin.sym} 740 3520 0 0 {name=l223 sig_type=std_logic lab=sense}
C {lab_pin.sym} 780 3550 0 1 {name=l224 sig_type=std_logic lab=error}
C {lab_pin.sym} 780 3520 0 1 {name=l225 sig_type=std_logic lab=level}
T {7 uA per square at the shunt onset, where the pair drifts up with temperature as much as the shunt onset drifts down} 800 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 3520 0 0 {name=Rerror w=0.5u l=58u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3490 0 1 {name=l226 sig_type=std_logic lab=error}
C {lab_pin.sym} 1140 3550 0 1 {name=l227 sig_type=std_logic lab=vss}
T {30 kOhm, error gain} 1180 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3520 0 0 {name=Mshunt l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12 ad=6.8e-12 ps=4.272e-05 pd=4.272e-05}
C {lab_pin.sym} 1540 3490 0 1 {name=l228 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1500 3520 0 0 {name=l229 sig_type=std_logic lab=error}
C {lab_pin.sym} 1540 3550 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 3520 0 1 {name=l231 sig_type=std_logic lab=vss}
T {shunt takes the excess pump current} 1560 3560 0 0 0.15 0.15 {}
