v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -100 700 0 1 {name=p1 lab=vss}
C {iopin.sym} -100 250 0 1 {name=p2 lab=iref}
C {iopin.sym} 860 300 0 0 {name=p3 lab=ibn_int1}
C {iopin.sym} 2060 300 0 0 {name=p4 lab=ibp_int1}
C {iopin.sym} 1180 300 0 0 {name=p5 lab=ibn_int2}
C {iopin.sym} 2380 300 0 0 {name=p6 lab=ibp_int2}
C {iopin.sym} 1500 300 0 0 {name=p7 lab=ibn_q}
C {iopin.sym} 2700 300 0 0 {name=p8 lab=ibp_q}
C {iopin.sym} -100 500 0 1 {name=p9 lab=ibn_dac}
C {lab_wire.sym} 20 450 0 0 {name=l1 sig_type=std_logic lab=nref_mid}
C {lab_wire.sym} 20 550 0 0 {name=l2 sig_type=std_logic lab=mnref_s}
C {lab_pin.sym} 20 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 150 0 0 {name=l5 sig_type=std_logic lab=pref_mid}
C {lab_wire.sym} 420 550 0 0 {name=l6 sig_type=std_logic lab=msink3_s}
C {lab_pin.sym} 380 500 0 0 {name=l7 sig_type=std_logic lab=ibn_dac}
C {lab_pin.sym} 420 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 360 410 0 0 {name=l11 sig_type=std_logic lab=cascode_p}
C {lab_wire.sym} 820 150 0 0 {name=l12 sig_type=std_logic lab=source0_mid}
C {lab_pin.sym} 780 100 0 0 {name=l13 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 780 200 0 0 {name=l14 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 820 200 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1140 150 0 0 {name=l16 sig_type=std_logic lab=source1_mid}
C {lab_pin.sym} 1100 100 0 0 {name=l17 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1100 200 0 0 {name=l18 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1140 200 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1460 150 0 0 {name=l20 sig_type=std_logic lab=source2_mid}
C {lab_pin.sym} 1420 100 0 0 {name=l21 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1420 200 0 0 {name=l22 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1460 200 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1780 150 0 0 {name=l24 sig_type=std_logic lab=source3_mid}
C {lab_pin.sym} 1740 100 0 0 {name=l25 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1780 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1780 450 0 0 {name=l28 sig_type=std_logic lab=nb_mid}
C {lab_pin.sym} 1780 400 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1780 250 0 0 {name=l30 sig_type=std_logic lab=nb_top}
C {lab_wire.sym} 1780 350 0 0 {name=l31 sig_type=std_logic lab=gate_b}
C {lab_wire.sym} 2020 450 0 0 {name=l32 sig_type=std_logic lab=sink0_mid}
C {lab_pin.sym} 1980 400 0 0 {name=l33 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 1980 500 0 0 {name=l34 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 2020 400 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2340 450 0 0 {name=l36 sig_type=std_logic lab=sink1_mid}
C {lab_pin.sym} 2300 400 0 0 {name=l37 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 2300 500 0 0 {name=l38 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 2340 400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2660 450 0 0 {name=l40 sig_type=std_logic lab=sink2_mid}
C {lab_pin.sym} 2620 400 0 0 {name=l41 sig_type=std_logic lab=nb_top}
C {lab_pin.sym} 2620 500 0 0 {name=l42 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 2660 400 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=Rn w=1u l=35u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mnref_c l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.502e-05 pd=2.502e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mnref l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {sg13g2_pr/rppd.sym} 20 600 0 0 {name=Rnref w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Msink3 l=2.12u w=4.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.442e-12 ad=1.442e-12 ps=9.16e-06 pd=9.16e-06}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=Rsink3 w=2u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=Rp w=1u l=19u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mpref_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Mpref l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=Msource0 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Msource0_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 100 0 0 {name=Msource1 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=Msource1_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=Msource2 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=Msource2_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 100 0 0 {name=Msource3 l=2u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=Msource3_c l=0.5u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.533e-12 ad=4.533e-12 ps=2.803e-05 pd=2.803e-05}
C {sg13g2_pr/rppd.sym} 1780 300 0 0 {name=Rb w=1u l=85u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=Mnb_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 500 0 0 {name=Mnb l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=Msink0 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Msink0_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 500 0 0 {name=Msink1 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 400 0 0 {name=Msink1_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 500 0 0 {name=Msink2 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12 ad=3.06e-12 ps=1.902e-05 pd=1.902e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 400 0 0 {name=Msink2_c l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-12 ad=5.1e-12 ps=3.17e-05 pd=3.17e-05}
T {9 kOhm, cascode gate 0.09 V
above the mirror gate, so iref
stays 0.2 V under vdd at
slow_cold} 120 270 0 0 0.15 0.15 {}
T {same density as the dac tail
cascodes, so nref_mid matches
the tail drains} 90 370 0 0 0.15 0.15 {}
T {d reference, W/L 2 at gm/Id
10, which the resistor brings
down to 2.5 for matching with
little gate area} 90 470 0 0 0.15 0.15 {}
T {30 kOhm, 0.3 V, 460 um2 so
that its own mismatch stays
near 0.08 %} 120 570 0 0 0.15 0.15 {}
T {pmos reference, W/L 10 keeps
the saturation voltage near
0.15 V} 490 70 0 0 0.15 0.15 {}
T {wide cascode} 490 170 0 0 0.15 0.15 {}
T {5 kOhm, only 0.05 V, so Msink3
stays out of triode at
slow_hot} 520 270 0 0 0.15 0.15 {}
T {one d unit into the pmos
reference, no cascode for
headroom} 490 470 0 0 0.15 0.15 {}
T {matched to the reference} 890 70 0 0 0.15 0.15 {}
T {cascode, output up to vdd -
0.35 V} 890 170 0 0 0.15 0.15 {}
T {feeds the sink reference} 1850 170 0 0 0.15 0.15 {}
T {22 kOhm, sets the sink cascode
gate} 1880 270 0 0 0.15 0.15 {}
T {wide cascode, low gate drive} 1850 370 0 0 0.15 0.15 {}
T {sink reference at gm/Id 12, so
the sinks reach down to 0.35 V} 1850 470 0 0 0.15 0.15 {}
T {cascode, output down to 0.35 V} 2090 370 0 0 0.15 0.15 {}
T {matched to the sink reference} 2090 470 0 0 0.15 0.15 {}
T {d is mirrored once, from the reference to the dac tails, through ibn_dac as a gate voltage} -100 -120 0 0 0.3 0.3 {}
N 20 250 20 270 {lab=iref}
N 20 250 -40 250 {lab=iref}
N -40 250 -40 400 {lab=iref}
N -40 400 -20 400 {lab=iref}
N -100 250 -40 250 {lab=iref}
N 20 330 20 370 {lab=ibn_dac}
N 20 350 -60 350 {lab=ibn_dac}
N -60 350 -60 500 {lab=ibn_dac}
N -60 500 -20 500 {lab=ibn_dac}
N -60 500 -100 500 {lab=ibn_dac}
N 20 430 20 470 {lab=nref_mid}
N 20 530 20 570 {lab=mnref_s}
N 20 630 20 700 {lab=vss}
N 420 0 420 70 {lab=vdd}
N 420 70 420 100 {lab=vdd}
N 420 130 420 170 {lab=pref_mid}
N 420 230 420 270 {lab=gate_p}
N 420 250 340 250 {lab=gate_p}
N 340 250 340 100 {lab=gate_p}
N 340 100 380 100 {lab=gate_p}
N 420 330 420 470 {lab=cascode_p}
N 420 400 360 400 {lab=cascode_p}
N 360 400 360 200 {lab=cascode_p}
N 360 200 380 200 {lab=cascode_p}
N 420 530 420 570 {lab=msink3_s}
N 420 630 420 700 {lab=vss}
N 340 250 340 260 {lab=gate_p}
N 360 400 360 410 {lab=cascode_p}
N 820 0 820 70 {lab=vdd}
N 820 70 820 100 {lab=vdd}
N 820 130 820 170 {lab=source0_mid}
N 820 230 820 300 {lab=ibn_int1}
N 820 300 860 300 {lab=ibn_int1}
N 1140 0 1140 70 {lab=vdd}
N 1140 70 1140 100 {lab=vdd}
N 1140 130 1140 170 {lab=source1_mid}
N 1140 230 1140 300 {lab=ibn_int2}
N 1140 300 1180 300 {lab=ibn_int2}
N 1460 0 1460 70 {lab=vdd}
N 1460 70 1460 100 {lab=vdd}
N 1460 130 1460 170 {lab=source2_mid}
N 1460 230 1460 300 {lab=ibn_q}
N 1460 300 1500 300 {lab=ibn_q}
N 1780 0 1780 70 {lab=vdd}
N 1780 70 1780 100 {lab=vdd}
N 1780 130 1780 170 {lab=source3_mid}
N 1780 230 1780 270 {lab=nb_top}
N 1780 250 1720 250 {lab=nb_top}
N 1720 250 1720 400 {lab=nb_top}
N 1720 400 1740 400 {lab=nb_top}
N 1780 330 1780 370 {lab=gate_b}
N 1780 350 1700 350 {lab=gate_b}
N 1700 350 1700 500 {lab=gate_b}
N 1700 500 1740 500 {lab=gate_b}
N 1780 430 1780 470 {lab=nb_mid}
N 1780 500 1780 530 {lab=vss}
N 1780 530 1780 700 {lab=vss}
N 2020 430 2020 470 {lab=sink0_mid}
N 2020 500 2020 530 {lab=vss}
N 2020 530 2020 700 {lab=vss}
N 2020 370 2020 300 {lab=ibp_int1}
N 2020 300 2060 300 {lab=ibp_int1}
N 2340 430 2340 470 {lab=sink1_mid}
N 2340 500 2340 530 {lab=vss}
N 2340 530 2340 700 {lab=vss}
N 2340 370 2340 300 {lab=ibp_int2}
N 2340 300 2380 300 {lab=ibp_int2}
N 2660 430 2660 470 {lab=sink2_mid}
N 2660 500 2660 530 {lab=vss}
N 2660 530 2660 700 {lab=vss}
N 2660 370 2660 300 {lab=ibp_q}
N 2660 300 2700 300 {lab=ibp_q}
N -100 0 2660 0 {lab=vdd}
N -100 700 2660 700 {lab=vss}
