v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {d is mirrored once, from the reference to the dac tails, through ibn_dac as a gate voltage} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=iref}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=ibn_int1}
C {iopin.sym} -400 -170 0 0 {name=p4 lab=ibp_int1}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=ibn_int2}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=ibp_int2}
C {iopin.sym} -400 -110 0 0 {name=p7 lab=ibn_q}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=ibp_q}
C {iopin.sym} -400 -70 0 0 {name=p9 lab=ibn_dac}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rn w=1u l=35u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 30 0 1 {name=l1 sig_type=std_logic lab=ibn_dac}
T {9 kOhm, cascode gate 0.09 V above the mirror gate, so iref stays 0.2 V under vdd at slow_cold} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=Mnref_c l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.502e-05 pd=2.502e-05}
C {lab_pin.sym} 400 -30 0 1 {name=l2 sig_type=std_logic lab=ibn_dac}
C {lab_pin.sym} 360 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=nref_mid}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=vss}
T {same density as the dac tail cascodes, so nref_mid matches the tail drains} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Mnref l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {lab_pin.sym} 780 -30 0 1 {name=l6 sig_type=std_logic lab=nref_mid}
C {lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=ibn_dac}
C {lab_pin.sym} 780 30 0 1 {name=l8 sig_type=std_logic lab=mnref_s}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {d reference, W/L 2 at gm/Id 10, which the resistor brings down to 2.5 for matching with little gate area} 800 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=Rnref w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l10 sig_type=std_logic lab=mnref_s}
C {lab_pin.sym} 1140 30 0 1 {name=l11 sig_type=std_logic lab=vss}
T {30 kOhm, 0.3 V, 460 um2 so that its own mismatch stays near 0.08 %} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=Msink3 l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {lab_pin.sym} 1540 -30 0 1 {name=l12 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1500 0 0 0 {name=l13 sig_type=std_logic lab=ibn_dac}
C {lab_pin.sym} 1540 30 0 1 {name=l14 sig_type=std_logic lab=msink3_s}
C {lab_pin.sym} 1540 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {one d unit into the pmos reference, no cascode for headroom} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=Rsink3 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l16 sig_type=std_logic lab=msink3_s}
C {lab_pin.sym} 0 250 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 380 220 0 0 {name=Rp w=1u l=19u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l18 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 380 250 0 1 {name=l19 sig_type=std_logic lab=cascode_p}
T {5 kOhm, only 0.05 V, so Msink3 stays out of triode at slow_hot} 420 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 220 0 0 {name=Mpref_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 780 190 0 1 {name=l20 sig_type=std_logic lab=pref_mid}
C {lab_pin.sym} 740 220 0 0 {name=l21 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 780 250 0 1 {name=l22 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 780 220 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {wide cascode} 800 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 220 0 0 {name=Mpref l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 1160 190 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 220 0 0 {name=l25 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1160 250 0 1 {name=l26 sig_type=std_logic lab=pref_mid}
C {lab_pin.sym} 1160 220 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {pmos reference, W/L 10 keeps the saturation voltage near 0.15 V} 1180 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 220 0 0 {name=Msource0 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 1540 190 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 220 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1540 250 0 1 {name=l30 sig_type=std_logic lab=source0_mid}
C {lab_pin.sym} 1540 220 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {matched to the reference} 1560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Msource0_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 20 410 0 1 {name=l32 sig_type=std_logic lab=source0_mid}
C {lab_pin.sym} -20 440 0 0 {name=l33 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 20 470 0 1 {name=l34 sig_type=std_logic lab=ibn_int1}
C {lab_pin.sym} 20 440 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {cascode, output up to vdd - 0.35 V} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 440 0 0 {name=Msource1 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 400 410 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 440 0 0 {name=l37 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 400 470 0 1 {name=l38 sig_type=std_logic lab=source1_mid}
C {lab_pin.sym} 400 440 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 440 0 0 {name=Msource1_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 780 410 0 1 {name=l40 sig_type=std_logic lab=source1_mid}
C {lab_pin.sym} 740 440 0 0 {name=l41 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 780 470 0 1 {name=l42 sig_type=std_logic lab=ibn_int2}
C {lab_pin.sym} 780 440 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 440 0 0 {name=Msource2 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 1160 410 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 440 0 0 {name=l45 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1160 470 0 1 {name=l46 sig_type=std_logic lab=source2_mid}
C {lab_pin.sym} 1160 440 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 440 0 0 {name=Msource2_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 1540 410 0 1 {name=l48 sig_type=std_logic lab=source2_mid}
C {lab_pin.sym} 1500 440 0 0 {name=l49 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1540 470 0 1 {name=l50 sig_type=std_logic lab=ibn_q}
C {lab_pin.sym} 1540 440 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Msource3 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 20 630 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l53 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 690 0 1 {name=l54 sig_type=std_logic lab=source3_mid}
C {lab_pin.sym} 20 660 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 660 0 0 {name=Msource3_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {lab_pin.sym} 400 630 0 1 {name=l56 sig_type=std_logic lab=source3_mid}
C {lab_pin.sym} 360 660 0 0 {name=l57 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 400 690 0 1 {name=l58 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 400 660 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {feeds the sink reference} 420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 660 0 0 {name=Rb w=1u l=85u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 760 630 0 1 {name=l60 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 760 690 0 1 {name=l61 sig_type=std_logic lab=gate_b}
T {22 kOhm, sets the sink cascode gate} 800 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 660 0 0 {name=Mnb_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
C {lab_pin.sym} 1160 630 0 1 {name=l62 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1120 660 0 0 {name=l63 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 1160 690 0 1 {name=l64 sig_type=std_logic lab=nb_mid}
C {lab_pin.sym} 1160 660 0 1 {name=l65 sig_type=std_logic lab=vss}
T {wide cascode, low gate drive} 1180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 660 0 0 {name=Mnb l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {lab_pin.sym} 1540 630 0 1 {name=l66 sig_type=std_logic lab=nb_mid}
C {lab_pin.sym} 1500 660 0 0 {name=l67 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1540 690 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 660 0 1 {name=l69 sig_type=std_logic lab=vss}
T {sink reference at gm/Id 12, so the sinks reach down to 0.35 V} 1560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Msink0 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {lab_pin.sym} 20 850 0 1 {name=l70 sig_type=std_logic lab=sink0_mid}
C {lab_pin.sym} -20 880 0 0 {name=l71 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 20 910 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l73 sig_type=std_logic lab=vss}
T {matched to the sink reference} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 880 0 0 {name=Msink0_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
C {lab_pin.sym} 400 850 0 1 {name=l74 sig_type=std_logic lab=ibp_int1}
C {lab_pin.sym} 360 880 0 0 {name=l75 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 400 910 0 1 {name=l76 sig_type=std_logic lab=sink0_mid}
C {lab_pin.sym} 400 880 0 1 {name=l77 sig_type=std_logic lab=vss}
T {cascode, output down to 0.35 V} 420 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=Msink1 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {lab_pin.sym} 780 850 0 1 {name=l78 sig_type=std_logic lab=sink1_mid}
C {lab_pin.sym} 740 880 0 0 {name=l79 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 780 910 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 880 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=Msink1_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
C {lab_pin.sym} 1160 850 0 1 {name=l82 sig_type=std_logic lab=ibp_int2}
C {lab_pin.sym} 1120 880 0 0 {name=l83 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 1160 910 0 1 {name=l84 sig_type=std_logic lab=sink1_mid}
C {lab_pin.sym} 1160 880 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 880 0 0 {name=Msink2 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {lab_pin.sym} 1540 850 0 1 {name=l86 sig_type=std_logic lab=sink2_mid}
C {lab_pin.sym} 1500 880 0 0 {name=l87 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1540 910 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 880 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Msink2_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
C {lab_pin.sym} 20 1070 0 1 {name=l90 sig_type=std_logic lab=ibp_q}
C {lab_pin.sym} -20 1100 0 0 {name=l91 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 20 1130 0 1 {name=l92 sig_type=std_logic lab=sink2_mid}
C {lab_pin.sym} 20 1100 0 1 {name=l93 sig_type=std_logic lab=vss}
