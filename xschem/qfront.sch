v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias from the 10 uA pins} -400 -540 0 0 0.3 0.3 {}
T {sink cascode gate, one vgs above ibn} -400 -510 0 0 0.3 0.3 {}
T {follower cascode gate, puts qp and qn at the comparison common mode} -400 -480 0 0 0.3 0.3 {}
T {flipped follower at qp} -400 -450 0 0 0.3 0.3 {}
T {flipped follower at qn} -400 -420 0 0 0.3 0.3 {}
T {state copies at 1/3} -400 -390 0 0 0.3 0.3 {}
T {threshold sinks, 1.042 uA units, set by length because narrow widths differ in weak inversion} -400 -360 0 0 0.3 0.3 {}
T {comparison node loads to the common-mode level} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=qp}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=qn}
C {iopin.sym} -400 -170 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=ibp}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=tail}
C {iopin.sym} -400 -110 0 0 {name=p7 lab=cmp0p}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=cmp0n}
C {iopin.sym} -400 -70 0 0 {name=p9 lab=cmp1p}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=cmp1n}
C {iopin.sym} -400 -30 0 0 {name=p11 lab=cmp2p}
C {iopin.sym} -400 -10 0 0 {name=p12 lab=cmp2n}
C {iopin.sym} -400 10 0 0 {name=p13 lab=cmp3p}
C {iopin.sym} -400 30 0 0 {name=p14 lab=cmp3n}
C {iopin.sym} -400 50 0 0 {name=p15 lab=cmp4p}
C {iopin.sym} -400 70 0 0 {name=p16 lab=cmp4n}
C {iopin.sym} -400 90 0 0 {name=p17 lab=cmp5p}
C {iopin.sym} -400 110 0 0 {name=p18 lab=cmp5n}
C {iopin.sym} -400 130 0 0 {name=p19 lab=cmp6p}
C {iopin.sym} -400 150 0 0 {name=p20 lab=cmp6n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBN l=12u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {diode for ibn, eight 1 um by 12 um units of 1.25 uA, long for matching} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MBP l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 0 0 0 {name=l5 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 400 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {diode for ibp, wide to keep the pin above 0.35 V} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MLS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 780 30 0 1 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l9 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {5 uA into the tail line} 800 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MLD l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1160 -30 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 0 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {5 uA tail line, long against drain-voltage pull} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MKS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 30 0 1 {name=l16 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1500 0 0 0 {name=l17 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1540 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {one unit, 1.25 uA} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MKD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 20 190 0 1 {name=l20 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 20 250 0 1 {name=l22 sig_type=std_logic lab=replica}
C {lab_pin.sym} 20 220 0 1 {name=l23 sig_type=std_logic lab=vss}
T {replica of one cascode unit} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=MKR l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 190 0 1 {name=l24 sig_type=std_logic lab=replica}
C {lab_pin.sym} 360 220 0 0 {name=l25 sig_type=std_logic lab=replica}
C {lab_pin.sym} 400 250 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 220 0 1 {name=l27 sig_type=std_logic lab=vss}
T {one sink unit, sits at the ibn voltage so the sinks see the diode drain voltage} 420 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 220 0 0 {name=MRD l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 780 250 0 1 {name=l28 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 740 220 0 0 {name=l29 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 780 190 0 1 {name=l30 sig_type=std_logic lab=common}
C {lab_pin.sym} 780 220 0 1 {name=l31 sig_type=std_logic lab=common}
T {replica of the follower cascode, so the input devices and the copies see the same drain voltage; wide as the follower cascode} 800 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=MRJ l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1160 190 0 1 {name=l32 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1120 220 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 250 0 1 {name=l34 sig_type=std_logic lab=biasr}
C {lab_pin.sym} 1160 220 0 1 {name=l35 sig_type=std_logic lab=vss}
T {cascode as in the follower} 1180 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 220 0 0 {name=MRS l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1540 190 0 1 {name=l36 sig_type=std_logic lab=biasr}
C {lab_pin.sym} 1500 220 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 220 0 1 {name=l39 sig_type=std_logic lab=vss}
T {5 uA for the replica} 1560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MFP l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 20 470 0 1 {name=l40 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 440 0 0 {name=l41 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 410 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {1.875 uA, so the input device keeps a 3.1 uA bleed when integrator2 clips at zero} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 440 0 0 {name=M0P l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 400 470 0 1 {name=l44 sig_type=std_logic lab=qp}
C {lab_pin.sym} 360 440 0 0 {name=l45 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 400 410 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 440 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {input device, six 2 um units, copies take 1/3; wide for a low overdrive so the cascode keeps its drain room} 420 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 440 0 0 {name=MCP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 780 470 0 1 {name=l48 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 740 440 0 0 {name=l49 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 780 410 0 1 {name=l50 sig_type=std_logic lab=qp}
C {lab_pin.sym} 780 440 0 1 {name=l51 sig_type=std_logic lab=qp}
T {follower cascode, body on source, wide for a low saturation voltage} 800 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=MJP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1160 410 0 1 {name=l52 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1120 440 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 470 0 1 {name=l54 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 1160 440 0 1 {name=l55 sig_type=std_logic lab=vss}
T {cascode, stops the follower bias from following the gate and bending the copy gain} 1180 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 440 0 0 {name=MIP l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1540 410 0 1 {name=l56 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 1500 440 0 0 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 470 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 440 0 1 {name=l59 sig_type=std_logic lab=vss}
T {5 uA follower bias} 1560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MFN l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 20 690 0 1 {name=l60 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 660 0 0 {name=l61 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 630 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {1.875 uA, so the input device keeps a 3.1 uA bleed when integrator2 clips at zero} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 660 0 0 {name=M0N l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 400 690 0 1 {name=l64 sig_type=std_logic lab=qn}
C {lab_pin.sym} 360 660 0 0 {name=l65 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 400 630 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 660 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {input device, six 2 um units, copies take 1/3; wide for a low overdrive so the cascode keeps its drain room} 420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 660 0 0 {name=MCN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 780 690 0 1 {name=l68 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 740 660 0 0 {name=l69 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 780 630 0 1 {name=l70 sig_type=std_logic lab=qn}
C {lab_pin.sym} 780 660 0 1 {name=l71 sig_type=std_logic lab=qn}
T {follower cascode, body on source, wide for a low saturation voltage} 800 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 660 0 0 {name=MJN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1160 630 0 1 {name=l72 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1120 660 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 690 0 1 {name=l74 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 1160 660 0 1 {name=l75 sig_type=std_logic lab=vss}
T {cascode, stops the follower bias from following the gate and bending the copy gain} 1180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 660 0 0 {name=MIN l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1540 630 0 1 {name=l76 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 1500 660 0 0 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 690 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 660 0 1 {name=l79 sig_type=std_logic lab=vss}
T {5 uA follower bias} 1560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MY0P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 910 0 1 {name=l80 sig_type=std_logic lab=cmp0p}
C {lab_pin.sym} -20 880 0 0 {name=l81 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 20 850 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 880 0 0 {name=MY0N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 400 910 0 1 {name=l84 sig_type=std_logic lab=cmp0n}
C {lab_pin.sym} 360 880 0 0 {name=l85 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 400 850 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 880 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 420 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 880 0 0 {name=MY1P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 780 910 0 1 {name=l88 sig_type=std_logic lab=cmp1p}
C {lab_pin.sym} 740 880 0 0 {name=l89 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 780 850 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 880 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 800 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 880 0 0 {name=MY1N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1160 910 0 1 {name=l92 sig_type=std_logic lab=cmp1n}
C {lab_pin.sym} 1120 880 0 0 {name=l93 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1160 850 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 880 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 1180 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 880 0 0 {name=MY2P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1540 910 0 1 {name=l96 sig_type=std_logic lab=cmp2p}
C {lab_pin.sym} 1500 880 0 0 {name=l97 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1540 850 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 880 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 1560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MY2N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 1130 0 1 {name=l100 sig_type=std_logic lab=cmp2n}
C {lab_pin.sym} -20 1100 0 0 {name=l101 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 20 1070 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1100 0 0 {name=MY3P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 400 1130 0 1 {name=l104 sig_type=std_logic lab=cmp3p}
C {lab_pin.sym} 360 1100 0 0 {name=l105 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 400 1070 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1100 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 420 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1100 0 0 {name=MY3N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 780 1130 0 1 {name=l108 sig_type=std_logic lab=cmp3n}
C {lab_pin.sym} 740 1100 0 0 {name=l109 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 780 1070 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1100 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 800 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1100 0 0 {name=MY4P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1160 1130 0 1 {name=l112 sig_type=std_logic lab=cmp4p}
C {lab_pin.sym} 1120 1100 0 0 {name=l113 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1160 1070 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1100 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 1180 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1100 0 0 {name=MY4N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1540 1130 0 1 {name=l116 sig_type=std_logic lab=cmp4n}
C {lab_pin.sym} 1500 1100 0 0 {name=l117 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1540 1070 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1100 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 1560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MY5P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 1350 0 1 {name=l120 sig_type=std_logic lab=cmp5p}
C {lab_pin.sym} -20 1320 0 0 {name=l121 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 20 1290 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1320 0 0 {name=MY5N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 400 1350 0 1 {name=l124 sig_type=std_logic lab=cmp5n}
C {lab_pin.sym} 360 1320 0 0 {name=l125 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 400 1290 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1320 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 420 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1320 0 0 {name=MY6P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 780 1350 0 1 {name=l128 sig_type=std_logic lab=cmp6p}
C {lab_pin.sym} 740 1320 0 0 {name=l129 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 780 1290 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1320 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 800 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1320 0 0 {name=MY6N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1160 1350 0 1 {name=l132 sig_type=std_logic lab=cmp6n}
C {lab_pin.sym} 1120 1320 0 0 {name=l133 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1160 1290 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1320 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {state copy, two 2 um by 1 um units, 9.4 uA, own instance for its own mismatch} 1180 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1320 0 0 {name=MK0P l=0.5u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 1290 0 1 {name=l136 sig_type=std_logic lab=cmp0p}
C {lab_pin.sym} 1500 1320 0 0 {name=l137 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1540 1350 0 1 {name=l138 sig_type=std_logic lab=sink0p}
C {lab_pin.sym} 1540 1320 0 1 {name=l139 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 1560 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MS0P l=14.5u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 1510 0 1 {name=l140 sig_type=std_logic lab=sink0p}
C {lab_pin.sym} -20 1540 0 0 {name=l141 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 1570 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l143 sig_type=std_logic lab=vss}
T {6 units of 1 um by 14.5 um, threshold -3 lsb} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1540 0 0 {name=MK0N l=0.5u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 400 1510 0 1 {name=l144 sig_type=std_logic lab=cmp0n}
C {lab_pin.sym} 360 1540 0 0 {name=l145 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 400 1570 0 1 {name=l146 sig_type=std_logic lab=sink0n}
C {lab_pin.sym} 400 1540 0 1 {name=l147 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 420 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1540 0 0 {name=MS0N l=14.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 780 1510 0 1 {name=l148 sig_type=std_logic lab=sink0n}
C {lab_pin.sym} 740 1540 0 0 {name=l149 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 780 1570 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1540 0 1 {name=l151 sig_type=std_logic lab=vss}
T {12 units} 800 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1540 0 0 {name=MK1P l=0.5u w=0.5u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 1510 0 1 {name=l152 sig_type=std_logic lab=cmp1p}
C {lab_pin.sym} 1120 1540 0 0 {name=l153 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1160 1570 0 1 {name=l154 sig_type=std_logic lab=sink1p}
C {lab_pin.sym} 1160 1540 0 1 {name=l155 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 1180 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1540 0 0 {name=MS1P l=14.5u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 1510 0 1 {name=l156 sig_type=std_logic lab=sink1p}
C {lab_pin.sym} 1500 1540 0 0 {name=l157 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1540 1570 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1540 0 1 {name=l159 sig_type=std_logic lab=vss}
T {7 units of 1 um by 14.5 um, threshold -2 lsb} 1560 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MK1N l=0.5u w=0.5u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 20 1730 0 1 {name=l160 sig_type=std_logic lab=cmp1n}
C {lab_pin.sym} -20 1760 0 0 {name=l161 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 20 1790 0 1 {name=l162 sig_type=std_logic lab=sink1n}
C {lab_pin.sym} 20 1760 0 1 {name=l163 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 40 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1760 0 0 {name=MS1N l=14.5u w=1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 1730 0 1 {name=l164 sig_type=std_logic lab=sink1n}
C {lab_pin.sym} 360 1760 0 0 {name=l165 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 400 1790 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1760 0 1 {name=l167 sig_type=std_logic lab=vss}
T {11 units} 420 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1760 0 0 {name=MK2P l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 780 1730 0 1 {name=l168 sig_type=std_logic lab=cmp2p}
C {lab_pin.sym} 740 1760 0 0 {name=l169 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 780 1790 0 1 {name=l170 sig_type=std_logic lab=sink2p}
C {lab_pin.sym} 780 1760 0 1 {name=l171 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 800 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1760 0 0 {name=MS2P l=14.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1160 1730 0 1 {name=l172 sig_type=std_logic lab=sink2p}
C {lab_pin.sym} 1120 1760 0 0 {name=l173 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1160 1790 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1760 0 1 {name=l175 sig_type=std_logic lab=vss}
T {8 units of 1 um by 14.5 um, threshold -1 lsb} 1180 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1760 0 0 {name=MK2N l=0.5u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 1730 0 1 {name=l176 sig_type=std_logic lab=cmp2n}
C {lab_pin.sym} 1500 1760 0 0 {name=l177 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1540 1790 0 1 {name=l178 sig_type=std_logic lab=sink2n}
C {lab_pin.sym} 1540 1760 0 1 {name=l179 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 1560 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MS2N l=14.5u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 1950 0 1 {name=l180 sig_type=std_logic lab=sink2n}
C {lab_pin.sym} -20 1980 0 0 {name=l181 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 2010 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l183 sig_type=std_logic lab=vss}
T {10 units} 40 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1980 0 0 {name=MK3P l=0.5u w=0.5u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 400 1950 0 1 {name=l184 sig_type=std_logic lab=cmp3p}
C {lab_pin.sym} 360 1980 0 0 {name=l185 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 400 2010 0 1 {name=l186 sig_type=std_logic lab=sink3p}
C {lab_pin.sym} 400 1980 0 1 {name=l187 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 420 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1980 0 0 {name=MS3P l=14.5u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 780 1950 0 1 {name=l188 sig_type=std_logic lab=sink3p}
C {lab_pin.sym} 740 1980 0 0 {name=l189 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 780 2010 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1980 0 1 {name=l191 sig_type=std_logic lab=vss}
T {9 units of 1 um by 14.5 um, threshold 0 lsb} 800 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1980 0 0 {name=MK3N l=0.5u w=0.5u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 1950 0 1 {name=l192 sig_type=std_logic lab=cmp3n}
C {lab_pin.sym} 1120 1980 0 0 {name=l193 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1160 2010 0 1 {name=l194 sig_type=std_logic lab=sink3n}
C {lab_pin.sym} 1160 1980 0 1 {name=l195 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 1180 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1980 0 0 {name=MS3N l=14.5u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 1950 0 1 {name=l196 sig_type=std_logic lab=sink3n}
C {lab_pin.sym} 1500 1980 0 0 {name=l197 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1540 2010 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1980 0 1 {name=l199 sig_type=std_logic lab=vss}
T {9 units} 1560 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MK4P l=0.5u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 20 2170 0 1 {name=l200 sig_type=std_logic lab=cmp4p}
C {lab_pin.sym} -20 2200 0 0 {name=l201 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 20 2230 0 1 {name=l202 sig_type=std_logic lab=sink4p}
C {lab_pin.sym} 20 2200 0 1 {name=l203 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2200 0 0 {name=MS4P l=14.5u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 2170 0 1 {name=l204 sig_type=std_logic lab=sink4p}
C {lab_pin.sym} 360 2200 0 0 {name=l205 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 400 2230 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2200 0 1 {name=l207 sig_type=std_logic lab=vss}
T {10 units of 1 um by 14.5 um, threshold 1 lsb} 420 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2200 0 0 {name=MK4N l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 780 2170 0 1 {name=l208 sig_type=std_logic lab=cmp4n}
C {lab_pin.sym} 740 2200 0 0 {name=l209 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 780 2230 0 1 {name=l210 sig_type=std_logic lab=sink4n}
C {lab_pin.sym} 780 2200 0 1 {name=l211 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 800 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2200 0 0 {name=MS4N l=14.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1160 2170 0 1 {name=l212 sig_type=std_logic lab=sink4n}
C {lab_pin.sym} 1120 2200 0 0 {name=l213 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1160 2230 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2200 0 1 {name=l215 sig_type=std_logic lab=vss}
T {8 units} 1180 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2200 0 0 {name=MK5P l=0.5u w=0.5u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1540 2170 0 1 {name=l216 sig_type=std_logic lab=cmp5p}
C {lab_pin.sym} 1500 2200 0 0 {name=l217 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1540 2230 0 1 {name=l218 sig_type=std_logic lab=sink5p}
C {lab_pin.sym} 1540 2200 0 1 {name=l219 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 1560 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=MS5P l=14.5u w=1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 2390 0 1 {name=l220 sig_type=std_logic lab=sink5p}
C {lab_pin.sym} -20 2420 0 0 {name=l221 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 2450 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l223 sig_type=std_logic lab=vss}
T {11 units of 1 um by 14.5 um, threshold 2 lsb} 40 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2420 0 0 {name=MK5N l=0.5u w=0.5u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 400 2390 0 1 {name=l224 sig_type=std_logic lab=cmp5n}
C {lab_pin.sym} 360 2420 0 0 {name=l225 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 400 2450 0 1 {name=l226 sig_type=std_logic lab=sink5n}
C {lab_pin.sym} 400 2420 0 1 {name=l227 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 420 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2420 0 0 {name=MS5N l=14.5u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 780 2390 0 1 {name=l228 sig_type=std_logic lab=sink5n}
C {lab_pin.sym} 740 2420 0 0 {name=l229 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 780 2450 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 2420 0 1 {name=l231 sig_type=std_logic lab=vss}
T {7 units} 800 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2420 0 0 {name=MK6P l=0.5u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 2390 0 1 {name=l232 sig_type=std_logic lab=cmp6p}
C {lab_pin.sym} 1120 2420 0 0 {name=l233 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1160 2450 0 1 {name=l234 sig_type=std_logic lab=sink6p}
C {lab_pin.sym} 1160 2420 0 1 {name=l235 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 1180 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2420 0 0 {name=MS6P l=14.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 2390 0 1 {name=l236 sig_type=std_logic lab=sink6p}
C {lab_pin.sym} 1500 2420 0 0 {name=l237 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1540 2450 0 1 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 2420 0 1 {name=l239 sig_type=std_logic lab=vss}
T {12 units of 1 um by 14.5 um, threshold 3 lsb} 1560 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MK6N l=0.5u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 20 2610 0 1 {name=l240 sig_type=std_logic lab=cmp6n}
C {lab_pin.sym} -20 2640 0 0 {name=l241 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 20 2670 0 1 {name=l242 sig_type=std_logic lab=sink6n}
C {lab_pin.sym} 20 2640 0 1 {name=l243 sig_type=std_logic lab=vss}
T {cascode, small so the sink drain recovers fast after an overload} 40 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2640 0 0 {name=MS6N l=14.5u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 2610 0 1 {name=l244 sig_type=std_logic lab=sink6n}
C {lab_pin.sym} 360 2640 0 0 {name=l245 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 400 2670 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2640 0 1 {name=l247 sig_type=std_logic lab=vss}
T {6 units} 420 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 2640 0 0 {name=RL0P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 2610 0 1 {name=l248 sig_type=std_logic lab=cmp0p}
C {lab_pin.sym} 760 2670 0 1 {name=l249 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 800 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 2640 0 0 {name=RL0N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2610 0 1 {name=l250 sig_type=std_logic lab=cmp0n}
C {lab_pin.sym} 1140 2670 0 1 {name=l251 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 1180 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 2640 0 0 {name=RL1P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2610 0 1 {name=l252 sig_type=std_logic lab=cmp1p}
C {lab_pin.sym} 1520 2670 0 1 {name=l253 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 1560 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RL1N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l254 sig_type=std_logic lab=cmp1n}
C {lab_pin.sym} 0 2890 0 1 {name=l255 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 40 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 2860 0 0 {name=RL2P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 2830 0 1 {name=l256 sig_type=std_logic lab=cmp2p}
C {lab_pin.sym} 380 2890 0 1 {name=l257 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 420 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 2860 0 0 {name=RL2N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 2830 0 1 {name=l258 sig_type=std_logic lab=cmp2n}
C {lab_pin.sym} 760 2890 0 1 {name=l259 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 800 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 2860 0 0 {name=RL3P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2830 0 1 {name=l260 sig_type=std_logic lab=cmp3p}
C {lab_pin.sym} 1140 2890 0 1 {name=l261 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 1180 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 2860 0 0 {name=RL3N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l262 sig_type=std_logic lab=cmp3n}
C {lab_pin.sym} 1520 2890 0 1 {name=l263 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 1560 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3080 0 0 {name=RL4P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3050 0 1 {name=l264 sig_type=std_logic lab=cmp4p}
C {lab_pin.sym} 0 3110 0 1 {name=l265 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 40 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 3080 0 0 {name=RL4N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 3050 0 1 {name=l266 sig_type=std_logic lab=cmp4n}
C {lab_pin.sym} 380 3110 0 1 {name=l267 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 420 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 3080 0 0 {name=RL5P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 3050 0 1 {name=l268 sig_type=std_logic lab=cmp5p}
C {lab_pin.sym} 760 3110 0 1 {name=l269 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 800 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 3080 0 0 {name=RL5N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3050 0 1 {name=l270 sig_type=std_logic lab=cmp5n}
C {lab_pin.sym} 1140 3110 0 1 {name=l271 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 1180 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 3080 0 0 {name=RL6P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 3050 0 1 {name=l272 sig_type=std_logic lab=cmp6p}
C {lab_pin.sym} 1520 3110 0 1 {name=l273 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 1560 3120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RL6N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l274 sig_type=std_logic lab=cmp6n}
C {lab_pin.sym} 0 3330 0 1 {name=l275 sig_type=std_logic lab=common}
T {37 mV per lsb on each side, 2 ns with the node capacitance} 40 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 3300 0 0 {name=RT w=0.5u l=12u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 3270 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 3330 0 1 {name=l277 sig_type=std_logic lab=common}
T {divider, common about 0.85 vdd, so the follower cascode stays 0.1 V out of triode at the low end of the range} 420 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 3300 0 0 {name=RB w=0.5u l=100u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 3270 0 1 {name=l278 sig_type=std_logic lab=common}
C {lab_pin.sym} 760 3330 0 1 {name=l279 sig_type=std_logic lab=vss}
T {5.6 k source, about 1 ns with the load resistors, no capacitor} 800 3340 0 0 0.15 0.15 {}
