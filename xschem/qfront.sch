v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -100 560 0 1 {name=p1 lab=vss}
C {iopin.sym} 3640 160 0 0 {name=p2 lab=qp}
C {iopin.sym} 3760 160 0 1 {name=p3 lab=qn}
C {iopin.sym} 1400 360 0 1 {name=p4 lab=ibn}
C {iopin.sym} -100 160 0 1 {name=p5 lab=ibp}
C {iopin.sym} 340 250 0 0 {name=p6 lab=tail}
C {iopin.sym} 3300 160 0 0 {name=p7 lab=cmp0p}
C {iopin.sym} 4100 160 0 1 {name=p8 lab=cmp0n}
C {iopin.sym} 3060 160 0 0 {name=p9 lab=cmp1p}
C {iopin.sym} 4340 160 0 1 {name=p10 lab=cmp1n}
C {iopin.sym} 2820 160 0 0 {name=p11 lab=cmp2p}
C {iopin.sym} 4580 160 0 1 {name=p12 lab=cmp2n}
C {iopin.sym} 2580 160 0 0 {name=p13 lab=cmp3p}
C {iopin.sym} 4820 160 0 1 {name=p14 lab=cmp3n}
C {iopin.sym} 2340 160 0 0 {name=p15 lab=cmp4p}
C {iopin.sym} 5060 160 0 1 {name=p16 lab=cmp4n}
C {iopin.sym} 2100 160 0 0 {name=p17 lab=cmp5p}
C {iopin.sym} 5300 160 0 1 {name=p18 lab=cmp5n}
C {iopin.sym} 1860 160 0 0 {name=p19 lab=cmp6p}
C {iopin.sym} 5540 160 0 1 {name=p20 lab=cmp6n}
C {lab_wire.sym} 540 200 0 0 {name=l1 sig_type=std_logic lab=sinkgate}
C {lab_wire.sym} 540 360 0 0 {name=l2 sig_type=std_logic lab=replica}
C {lab_pin.sym} 540 300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 400 0 0 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 340 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 400 0 0 {name=l6 sig_type=std_logic lab=biasr}
C {lab_wire.sym} 1120 160 0 0 {name=l7 sig_type=std_logic lab=common}
C {lab_wire.sym} 860 280 0 0 {name=l8 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 3520 100 0 0 {name=l9 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 3380 220 0 0 {name=l10 sig_type=std_logic lab=cascode}
C {lab_wire.sym} 3420 280 0 0 {name=l11 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 3320 400 0 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_wire.sym} 3420 400 0 0 {name=l13 sig_type=std_logic lab=biasp}
C {lab_pin.sym} 3420 340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 250 0 0 {name=l15 sig_type=std_logic lab=common}
C {lab_pin.sym} 3120 300 0 0 {name=l16 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 3120 420 0 0 {name=l17 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 3160 360 0 0 {name=l18 sig_type=std_logic lab=sink0p}
C {lab_pin.sym} 3160 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3010 250 0 0 {name=l20 sig_type=std_logic lab=common}
C {lab_pin.sym} 2880 300 0 0 {name=l21 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 2880 420 0 0 {name=l22 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 2920 360 0 0 {name=l23 sig_type=std_logic lab=sink1p}
C {lab_pin.sym} 2920 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 250 0 0 {name=l25 sig_type=std_logic lab=common}
C {lab_pin.sym} 2640 300 0 0 {name=l26 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 2640 420 0 0 {name=l27 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 2680 360 0 0 {name=l28 sig_type=std_logic lab=sink2p}
C {lab_pin.sym} 2680 300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2530 250 0 0 {name=l30 sig_type=std_logic lab=common}
C {lab_pin.sym} 2400 300 0 0 {name=l31 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 2400 420 0 0 {name=l32 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 2440 360 0 0 {name=l33 sig_type=std_logic lab=sink3p}
C {lab_pin.sym} 2440 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 250 0 0 {name=l35 sig_type=std_logic lab=common}
C {lab_pin.sym} 2160 300 0 0 {name=l36 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 2160 420 0 0 {name=l37 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 2200 360 0 0 {name=l38 sig_type=std_logic lab=sink4p}
C {lab_pin.sym} 2200 300 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 250 0 0 {name=l40 sig_type=std_logic lab=common}
C {lab_pin.sym} 1920 300 0 0 {name=l41 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1920 420 0 0 {name=l42 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1960 360 0 0 {name=l43 sig_type=std_logic lab=sink5p}
C {lab_pin.sym} 1960 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 250 0 0 {name=l45 sig_type=std_logic lab=common}
C {lab_pin.sym} 1680 300 0 0 {name=l46 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 1680 420 0 0 {name=l47 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1720 360 0 0 {name=l48 sig_type=std_logic lab=sink6p}
C {lab_pin.sym} 1720 300 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 100 0 1 {name=l50 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 4020 220 0 1 {name=l51 sig_type=std_logic lab=cascode}
C {lab_wire.sym} 3980 280 0 1 {name=l52 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 4080 400 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_wire.sym} 3980 400 0 1 {name=l54 sig_type=std_logic lab=biasn}
C {lab_pin.sym} 3980 340 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4150 250 0 1 {name=l56 sig_type=std_logic lab=common}
C {lab_pin.sym} 4280 300 0 1 {name=l57 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 4280 420 0 1 {name=l58 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 4240 360 0 1 {name=l59 sig_type=std_logic lab=sink0n}
C {lab_pin.sym} 4240 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4390 250 0 1 {name=l61 sig_type=std_logic lab=common}
C {lab_pin.sym} 4520 300 0 1 {name=l62 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 4520 420 0 1 {name=l63 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 4480 360 0 1 {name=l64 sig_type=std_logic lab=sink1n}
C {lab_pin.sym} 4480 300 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4630 250 0 1 {name=l66 sig_type=std_logic lab=common}
C {lab_pin.sym} 4760 300 0 1 {name=l67 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 4760 420 0 1 {name=l68 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 4720 360 0 1 {name=l69 sig_type=std_logic lab=sink2n}
C {lab_pin.sym} 4720 300 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4870 250 0 1 {name=l71 sig_type=std_logic lab=common}
C {lab_pin.sym} 5000 300 0 1 {name=l72 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 5000 420 0 1 {name=l73 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 4960 360 0 1 {name=l74 sig_type=std_logic lab=sink3n}
C {lab_pin.sym} 4960 300 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5110 250 0 1 {name=l76 sig_type=std_logic lab=common}
C {lab_pin.sym} 5240 300 0 1 {name=l77 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 5240 420 0 1 {name=l78 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 5200 360 0 1 {name=l79 sig_type=std_logic lab=sink4n}
C {lab_pin.sym} 5200 300 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5350 250 0 1 {name=l81 sig_type=std_logic lab=common}
C {lab_pin.sym} 5480 300 0 1 {name=l82 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 5480 420 0 1 {name=l83 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 5440 360 0 1 {name=l84 sig_type=std_logic lab=sink5n}
C {lab_pin.sym} 5440 300 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5590 250 0 1 {name=l86 sig_type=std_logic lab=common}
C {lab_pin.sym} 5720 300 0 1 {name=l87 sig_type=std_logic lab=sinkgate}
C {lab_pin.sym} 5720 420 0 1 {name=l88 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 5680 360 0 1 {name=l89 sig_type=std_logic lab=sink6n}
C {lab_pin.sym} 5680 300 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MBN l=12u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MBP l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 100 0 0 {name=MLS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 420 0 0 {name=MLD l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MKS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MKD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=MKR l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MRD l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=MRJ l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 460 0 0 {name=MRS l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 100 0 0 {name=MFP l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=M0P l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 220 0 0 {name=MCP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 340 0 0 {name=MJP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 460 0 0 {name=MIP l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 100 0 1 {name=MFN l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 100 0 1 {name=M0N l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 220 0 1 {name=MCN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 340 0 1 {name=MJN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 460 0 1 {name=MIN l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 100 0 0 {name=MY0P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 100 0 1 {name=MY0N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 100 0 0 {name=MY1P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 100 0 1 {name=MY1N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 100 0 0 {name=MY2P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 100 0 1 {name=MY2N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 100 0 0 {name=MY3P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 100 0 1 {name=MY3N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 100 0 0 {name=MY4P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 100 0 1 {name=MY4N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 100 0 0 {name=MY5P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 100 0 1 {name=MY5N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MY6P l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 100 0 1 {name=MY6N l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 300 0 0 {name=MK0P l=0.5u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 420 0 0 {name=MS0P l=14.5u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 300 0 1 {name=MK0N l=0.5u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 420 0 1 {name=MS0N l=14.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MK1P l=0.5u w=0.5u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 420 0 0 {name=MS1P l=14.5u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 300 0 1 {name=MK1N l=0.5u w=0.5u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 420 0 1 {name=MS1N l=14.5u w=1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 300 0 0 {name=MK2P l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 420 0 0 {name=MS2P l=14.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 300 0 1 {name=MK2N l=0.5u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 420 0 1 {name=MS2N l=14.5u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 300 0 0 {name=MK3P l=0.5u w=0.5u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 420 0 0 {name=MS3P l=14.5u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 300 0 1 {name=MK3N l=0.5u w=0.5u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 420 0 1 {name=MS3N l=14.5u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 300 0 0 {name=MK4P l=0.5u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 420 0 0 {name=MS4P l=14.5u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 300 0 1 {name=MK4N l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 420 0 1 {name=MS4N l=14.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 300 0 0 {name=MK5P l=0.5u w=0.5u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 420 0 0 {name=MS5P l=14.5u w=1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 300 0 1 {name=MK5N l=0.5u w=0.5u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 420 0 1 {name=MS5N l=14.5u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MK6P l=0.5u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=MS6P l=14.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 300 0 1 {name=MK6N l=0.5u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 420 0 1 {name=MS6N l=14.5u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/rppd.sym} 3250 220 0 0 {name=RL0P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4150 220 0 1 {name=RL0N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3010 220 0 0 {name=RL1P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4390 220 0 1 {name=RL1N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2770 220 0 0 {name=RL2P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4630 220 0 1 {name=RL2N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2530 220 0 0 {name=RL3P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4870 220 0 1 {name=RL3N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2290 220 0 0 {name=RL4P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5110 220 0 1 {name=RL4N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2050 220 0 0 {name=RL5P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5350 220 0 1 {name=RL5N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1810 220 0 0 {name=RL6P w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5590 220 0 1 {name=RL6N w=0.5u l=115.25u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 100 0 0 {name=RT w=0.5u l=12u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 460 0 0 {name=RB w=0.5u l=100u model=rppd body=vss b=0 m=1 spiceprefix=X}
T {diode for ibp, wide to keep
the pin above 0.35 V} 90 70 0 0 0.15 0.15 {}
T {5 uA into the tail line} 350 70 0 0 0.15 0.15 {}
T {5 uA tail line, long against
drain-voltage pull} 350 390 0 0 0.15 0.15 {}
T {one unit, 1.25 uA} 610 70 0 0 0.15 0.15 {}
T {replica of one cascode unit} 610 270 0 0 0.15 0.15 {}
T {one sink unit, sits at the ibn
voltage so the sinks see the
diode drain voltage} 610 390 0 0 0.15 0.15 {}
T {divider, common about 0.85
vdd, so the follower cascode
stays 0.1 V out of triode at
the low end of the range} 960 70 0 0 0.15 0.15 {}
T {replica of the follower
cascode, so the input devices
and the copies see the same
drain voltage; wide as the
follower cascode} 930 190 0 0 0.15 0.15 {}
T {cascode as in the follower} 930 310 0 0 0.15 0.15 {}
T {5 uA for the replica} 930 430 0 0 0.15 0.15 {}
T {5.6 k source, about 1 ns with
the load resistors, no
capacitor} 1220 430 0 0 0.15 0.15 {}
T {diode for ibn, eight 1 um by
12 um units of 1.25 uA, long
for matching} 1590 390 0 0 0.15 0.15 {}
T {input device, six 2 um units,
copies take 1/3; wide for a low
overdrive so the cascode keeps its
drain room} 3340 -70 0 0 0.15 0.15 {}
T {1.875 uA, so the input
device keeps a 3.1 uA bleed
when integrator2 clips at
zero} 3580 -70 0 0 0.15 0.15 {}
T {follower cascode, body on
source, wide for a low
saturation voltage} 3490 190 0 0 0.15 0.15 {}
T {cascode, stops the follower
bias from following the gate
and bending the copy gain} 3490 310 0 0 0.15 0.15 {}
T {5 uA follower bias} 3490 430 0 0 0.15 0.15 {}
T {6 units of 1 um by
14.5 um, threshold
-3 lsb} 3170 465 0 0 0.15 0.15 {}
T {7 units of 1 um by
14.5 um, threshold
-2 lsb} 2930 465 0 0 0.15 0.15 {}
T {8 units of 1 um by
14.5 um, threshold
-1 lsb} 2690 465 0 0 0.15 0.15 {}
T {9 units of 1 um by
14.5 um, threshold 0
lsb} 2450 465 0 0 0.15 0.15 {}
T {10 units of 1 um by
14.5 um, threshold 1
lsb} 2210 465 0 0 0.15 0.15 {}
T {11 units of 1 um by
14.5 um, threshold 2
lsb} 1970 465 0 0 0.15 0.15 {}
T {state copy, two 2 um by
1 um units, 9.4 uA, own
instance for its own
mismatch} 1640 70 0 1 0.15 0.15 {}
T {cascode, small so the
sink drain recovers fast
after an overload} 1640 270 0 1 0.15 0.15 {}
T {12 units of 1 um by
14.5 um, threshold 3
lsb} 1730 465 0 0 0.15 0.15 {}
T {37 mV per lsb on each
side, 2 ns with the node
capacitance} 1730 190 0 1 0.15 0.15 {}
T {input device, six 2 um units,
copies take 1/3; wide for a low
overdrive so the cascode keeps its
drain room} 4060 -70 0 1 0.15 0.15 {}
T {1.875 uA, so the input
device keeps a 3.1 uA bleed
when integrator2 clips at
zero} 3820 -70 0 1 0.15 0.15 {}
T {follower cascode, body on
source, wide for a low
saturation voltage} 3910 190 0 1 0.15 0.15 {}
T {cascode, stops the follower
bias from following the gate
and bending the copy gain} 3910 310 0 1 0.15 0.15 {}
T {5 uA follower bias} 3910 430 0 1 0.15 0.15 {}
T {12 units} 4230 465 0 1 0.15 0.15 {}
T {11 units} 4470 465 0 1 0.15 0.15 {}
T {10 units} 4710 465 0 1 0.15 0.15 {}
T {9 units} 4950 465 0 1 0.15 0.15 {}
T {8 units} 5190 465 0 1 0.15 0.15 {}
T {7 units} 5430 465 0 1 0.15 0.15 {}
T {state copy, two 2 um by
1 um units, 9.4 uA, own
instance for its own
mismatch} 5760 70 0 0 0.15 0.15 {}
T {cascode, small so the
sink drain recovers fast
after an overload} 5760 270 0 0 0.15 0.15 {}
T {6 units} 5670 465 0 1 0.15 0.15 {}
T {37 mV per lsb on each
side, 2 ns with the node
capacitance} 5670 190 0 0 0.15 0.15 {}
T {bias from the 10 uA pins} -100 -200 0 0 0.3 0.3 {}
T {sink cascode gate, one vgs above ibn} 440 -200 0 0 0.3 0.3 {}
T {follower cascode gate, puts qp and qn at
the comparison common mode} 800 -200 0 0 0.3 0.3 {}
T {flipped follower at qp} 3360 -260 0 0 0.3 0.3 {}
T {flipped follower at qn} 3820 -260 0 0 0.3 0.3 {}
T {state copies at 1/3} 1660 -260 0 0 0.3 0.3 {}
T {threshold sinks, 1.042 uA units, set by
length because narrow widths differ in
weak inversion} 1660 640 0 0 0.3 0.3 {}
T {comparison node loads to the common-mode
level} 1660 -200 0 0 0.3 0.3 {}
N 20 100 20 70 {lab=vdd}
N 20 70 20 0 {lab=vdd}
N 20 130 20 160 {lab=ibp}
N 20 160 -40 160 {lab=ibp}
N -40 160 -40 100 {lab=ibp}
N -40 100 -20 100 {lab=ibp}
N -40 160 -100 160 {lab=ibp}
N -40 100 -40 40 {lab=ibp}
N -40 40 480 40 {lab=ibp}
N 280 100 280 70 {lab=vdd}
N 280 70 280 0 {lab=vdd}
N 220 40 220 100 {lab=ibp}
N 220 100 240 100 {lab=ibp}
N 280 130 280 390 {lab=tail}
N 280 360 220 360 {lab=tail}
N 220 360 220 420 {lab=tail}
N 220 420 240 420 {lab=tail}
N 280 420 280 450 {lab=vss}
N 280 450 280 560 {lab=vss}
N 280 250 340 250 {lab=tail}
N 540 100 540 70 {lab=vdd}
N 540 70 540 0 {lab=vdd}
N 480 40 480 100 {lab=ibp}
N 480 100 500 100 {lab=ibp}
N 540 130 540 270 {lab=sinkgate}
N 540 330 540 390 {lab=replica}
N 540 250 480 250 {lab=sinkgate}
N 480 250 480 300 {lab=sinkgate}
N 480 300 500 300 {lab=sinkgate}
N 540 360 480 360 {lab=replica}
N 480 360 480 420 {lab=replica}
N 480 420 500 420 {lab=replica}
N 540 420 540 450 {lab=vss}
N 540 450 540 560 {lab=vss}
N 860 70 860 0 {lab=vdd}
N 860 130 860 190 {lab=common}
N 860 250 860 310 {lab=cascode}
N 860 370 860 430 {lab=biasr}
N 860 220 860 190 {lab=common}
N 860 280 800 280 {lab=cascode}
N 800 280 800 220 {lab=cascode}
N 800 220 820 220 {lab=cascode}
N 820 340 800 340 {lab=tail}
N 800 340 800 460 {lab=tail}
N 800 460 820 460 {lab=tail}
N 800 400 760 400 {lab=tail}
N 860 460 860 490 {lab=vss}
N 860 490 860 560 {lab=vss}
N 860 160 1120 160 {lab=common}
N 1120 160 1120 430 {lab=common}
N 1120 490 1120 560 {lab=vss}
N 1520 390 1520 360 {lab=ibn}
N 1520 360 1460 360 {lab=ibn}
N 1460 360 1460 420 {lab=ibn}
N 1460 420 1480 420 {lab=ibn}
N 1520 420 1520 450 {lab=vss}
N 1520 450 1520 560 {lab=vss}
N 1460 360 1400 360 {lab=ibn}
N 3420 100 3420 70 {lab=vdd}
N 3420 70 3420 0 {lab=vdd}
N 3560 100 3560 70 {lab=vdd}
N 3560 70 3560 0 {lab=vdd}
N 3420 130 3420 160 {lab=qp}
N 3420 160 3560 160 {lab=qp}
N 3560 160 3560 130 {lab=qp}
N 3560 160 3640 160 {lab=qp}
N 3420 130 3420 190 {lab=qp}
N 3420 250 3420 310 {lab=gatep}
N 3420 370 3420 430 {lab=biasp}
N 3420 220 3420 190 {lab=qp}
N 3420 280 3360 280 {lab=gatep}
N 3360 280 3360 100 {lab=gatep}
N 3360 100 3380 100 {lab=gatep}
N 3380 340 3360 340 {lab=tail}
N 3360 340 3360 460 {lab=tail}
N 3360 460 3380 460 {lab=tail}
N 3360 400 3320 400 {lab=tail}
N 3420 460 3420 490 {lab=vss}
N 3420 490 3420 560 {lab=vss}
N 3360 100 3360 40 {lab=gatep}
N 3360 40 1660 40 {lab=gatep}
N 3160 100 3160 70 {lab=vdd}
N 3160 70 3160 0 {lab=vdd}
N 3100 40 3100 100 {lab=gatep}
N 3100 100 3120 100 {lab=gatep}
N 3160 130 3160 270 {lab=cmp0p}
N 3160 330 3160 390 {lab=sink0p}
N 3160 160 3300 160 {lab=cmp0p}
N 3250 160 3250 190 {lab=cmp0p}
N 3160 420 3160 450 {lab=vss}
N 3160 450 3160 560 {lab=vss}
N 2920 100 2920 70 {lab=vdd}
N 2920 70 2920 0 {lab=vdd}
N 2860 40 2860 100 {lab=gatep}
N 2860 100 2880 100 {lab=gatep}
N 2920 130 2920 270 {lab=cmp1p}
N 2920 330 2920 390 {lab=sink1p}
N 2920 160 3060 160 {lab=cmp1p}
N 3010 160 3010 190 {lab=cmp1p}
N 2920 420 2920 450 {lab=vss}
N 2920 450 2920 560 {lab=vss}
N 2680 100 2680 70 {lab=vdd}
N 2680 70 2680 0 {lab=vdd}
N 2620 40 2620 100 {lab=gatep}
N 2620 100 2640 100 {lab=gatep}
N 2680 130 2680 270 {lab=cmp2p}
N 2680 330 2680 390 {lab=sink2p}
N 2680 160 2820 160 {lab=cmp2p}
N 2770 160 2770 190 {lab=cmp2p}
N 2680 420 2680 450 {lab=vss}
N 2680 450 2680 560 {lab=vss}
N 2440 100 2440 70 {lab=vdd}
N 2440 70 2440 0 {lab=vdd}
N 2380 40 2380 100 {lab=gatep}
N 2380 100 2400 100 {lab=gatep}
N 2440 130 2440 270 {lab=cmp3p}
N 2440 330 2440 390 {lab=sink3p}
N 2440 160 2580 160 {lab=cmp3p}
N 2530 160 2530 190 {lab=cmp3p}
N 2440 420 2440 450 {lab=vss}
N 2440 450 2440 560 {lab=vss}
N 2200 100 2200 70 {lab=vdd}
N 2200 70 2200 0 {lab=vdd}
N 2140 40 2140 100 {lab=gatep}
N 2140 100 2160 100 {lab=gatep}
N 2200 130 2200 270 {lab=cmp4p}
N 2200 330 2200 390 {lab=sink4p}
N 2200 160 2340 160 {lab=cmp4p}
N 2290 160 2290 190 {lab=cmp4p}
N 2200 420 2200 450 {lab=vss}
N 2200 450 2200 560 {lab=vss}
N 1960 100 1960 70 {lab=vdd}
N 1960 70 1960 0 {lab=vdd}
N 1900 40 1900 100 {lab=gatep}
N 1900 100 1920 100 {lab=gatep}
N 1960 130 1960 270 {lab=cmp5p}
N 1960 330 1960 390 {lab=sink5p}
N 1960 160 2100 160 {lab=cmp5p}
N 2050 160 2050 190 {lab=cmp5p}
N 1960 420 1960 450 {lab=vss}
N 1960 450 1960 560 {lab=vss}
N 1720 100 1720 70 {lab=vdd}
N 1720 70 1720 0 {lab=vdd}
N 1660 40 1660 100 {lab=gatep}
N 1660 100 1680 100 {lab=gatep}
N 1720 130 1720 270 {lab=cmp6p}
N 1720 330 1720 390 {lab=sink6p}
N 1720 160 1860 160 {lab=cmp6p}
N 1810 160 1810 190 {lab=cmp6p}
N 1720 420 1720 450 {lab=vss}
N 1720 450 1720 560 {lab=vss}
N 3980 100 3980 70 {lab=vdd}
N 3980 70 3980 0 {lab=vdd}
N 3840 100 3840 70 {lab=vdd}
N 3840 70 3840 0 {lab=vdd}
N 3980 130 3980 160 {lab=qn}
N 3980 160 3840 160 {lab=qn}
N 3840 160 3840 130 {lab=qn}
N 3840 160 3760 160 {lab=qn}
N 3980 130 3980 190 {lab=qn}
N 3980 250 3980 310 {lab=gaten}
N 3980 370 3980 430 {lab=biasn}
N 3980 220 3980 190 {lab=qn}
N 3980 280 4040 280 {lab=gaten}
N 4040 280 4040 100 {lab=gaten}
N 4040 100 4020 100 {lab=gaten}
N 4020 340 4040 340 {lab=tail}
N 4040 340 4040 460 {lab=tail}
N 4040 460 4020 460 {lab=tail}
N 4040 400 4080 400 {lab=tail}
N 3980 460 3980 490 {lab=vss}
N 3980 490 3980 560 {lab=vss}
N 4040 100 4040 40 {lab=gaten}
N 4040 40 5740 40 {lab=gaten}
N 4240 100 4240 70 {lab=vdd}
N 4240 70 4240 0 {lab=vdd}
N 4300 40 4300 100 {lab=gaten}
N 4300 100 4280 100 {lab=gaten}
N 4240 130 4240 270 {lab=cmp0n}
N 4240 330 4240 390 {lab=sink0n}
N 4240 160 4100 160 {lab=cmp0n}
N 4150 160 4150 190 {lab=cmp0n}
N 4240 420 4240 450 {lab=vss}
N 4240 450 4240 560 {lab=vss}
N 4480 100 4480 70 {lab=vdd}
N 4480 70 4480 0 {lab=vdd}
N 4540 40 4540 100 {lab=gaten}
N 4540 100 4520 100 {lab=gaten}
N 4480 130 4480 270 {lab=cmp1n}
N 4480 330 4480 390 {lab=sink1n}
N 4480 160 4340 160 {lab=cmp1n}
N 4390 160 4390 190 {lab=cmp1n}
N 4480 420 4480 450 {lab=vss}
N 4480 450 4480 560 {lab=vss}
N 4720 100 4720 70 {lab=vdd}
N 4720 70 4720 0 {lab=vdd}
N 4780 40 4780 100 {lab=gaten}
N 4780 100 4760 100 {lab=gaten}
N 4720 130 4720 270 {lab=cmp2n}
N 4720 330 4720 390 {lab=sink2n}
N 4720 160 4580 160 {lab=cmp2n}
N 4630 160 4630 190 {lab=cmp2n}
N 4720 420 4720 450 {lab=vss}
N 4720 450 4720 560 {lab=vss}
N 4960 100 4960 70 {lab=vdd}
N 4960 70 4960 0 {lab=vdd}
N 5020 40 5020 100 {lab=gaten}
N 5020 100 5000 100 {lab=gaten}
N 4960 130 4960 270 {lab=cmp3n}
N 4960 330 4960 390 {lab=sink3n}
N 4960 160 4820 160 {lab=cmp3n}
N 4870 160 4870 190 {lab=cmp3n}
N 4960 420 4960 450 {lab=vss}
N 4960 450 4960 560 {lab=vss}
N 5200 100 5200 70 {lab=vdd}
N 5200 70 5200 0 {lab=vdd}
N 5260 40 5260 100 {lab=gaten}
N 5260 100 5240 100 {lab=gaten}
N 5200 130 5200 270 {lab=cmp4n}
N 5200 330 5200 390 {lab=sink4n}
N 5200 160 5060 160 {lab=cmp4n}
N 5110 160 5110 190 {lab=cmp4n}
N 5200 420 5200 450 {lab=vss}
N 5200 450 5200 560 {lab=vss}
N 5440 100 5440 70 {lab=vdd}
N 5440 70 5440 0 {lab=vdd}
N 5500 40 5500 100 {lab=gaten}
N 5500 100 5480 100 {lab=gaten}
N 5440 130 5440 270 {lab=cmp5n}
N 5440 330 5440 390 {lab=sink5n}
N 5440 160 5300 160 {lab=cmp5n}
N 5350 160 5350 190 {lab=cmp5n}
N 5440 420 5440 450 {lab=vss}
N 5440 450 5440 560 {lab=vss}
N 5680 100 5680 70 {lab=vdd}
N 5680 70 5680 0 {lab=vdd}
N 5740 40 5740 100 {lab=gaten}
N 5740 100 5720 100 {lab=gaten}
N 5680 130 5680 270 {lab=cmp6n}
N 5680 330 5680 390 {lab=sink6n}
N 5680 160 5540 160 {lab=cmp6n}
N 5590 160 5590 190 {lab=cmp6n}
N 5680 420 5680 450 {lab=vss}
N 5680 450 5680 560 {lab=vss}
N -100 0 5900 0 {lab=vdd}
N -100 560 5900 560 {lab=vss}
