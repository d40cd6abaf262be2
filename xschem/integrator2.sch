v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cell a tracks in phi2 and drives op, on in phi1} -400 -390 0 0 0.3 0.3 {}
T {side p} -400 -360 0 0 0.3 0.3 {}
T {side n} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -170 0 0 {name=p4 lab=op}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=on}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=ibn}
C {iopin.sym} -400 -110 0 0 {name=p7 lab=ibp}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=p1}
C {iopin.sym} -400 -70 0 0 {name=p9 lab=p1b}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=p2}
C {iopin.sym} -400 -30 0 0 {name=p11 lab=p2b}
C {iopin.sym} -400 -10 0 0 {name=p12 lab=p1a}
C {iopin.sym} -400 10 0 0 {name=p13 lab=p1ab}
C {iopin.sym} -400 30 0 0 {name=p14 lab=p2a}
C {iopin.sym} -400 50 0 0 {name=p15 lab=p2ab}
C {iopin.sym} -400 70 0 0 {name=p16 lab=p1ah}
C {iopin.sym} -400 90 0 0 {name=p17 lab=p2ah}
C {iopin.sym} -400 110 0 0 {name=p18 lab=p1h}
C {iopin.sym} -400 130 0 0 {name=p19 lab=p2h}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBP l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05}
C {lab_pin.sym} 20 30 0 1 {name=l0 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {ibp diode, 10 uA} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MBN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 360 0 0 0 {name=l5 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 400 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {ibn diode, 10 uA} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MRS l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05}
C {lab_pin.sym} 780 30 0 1 {name=l8 sig_type=std_logic lab=fold_ref}
C {lab_pin.sym} 740 0 0 0 {name=l9 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {20 uA into the replica fold node} 800 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=RR w=0.5u l=38.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l12 sig_type=std_logic lab=fold_ref}
C {lab_pin.sym} 1140 30 0 1 {name=l13 sig_type=std_logic lab=peak_ref}
T {0.2 V above the peak memory gate} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=MRQ l=2u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.522e-13 ad=4.522e-13 ps=3.34e-06 pd=3.34e-06}
C {lab_pin.sym} 1540 -30 0 1 {name=l14 sig_type=std_logic lab=peak_ref}
C {lab_pin.sym} 1500 0 0 0 {name=l15 sig_type=std_logic lab=peak_ref}
C {lab_pin.sym} 1540 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {memory replica at the 0 dBFS peak density} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MRC l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 250 0 1 {name=l18 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} -20 220 0 0 {name=l19 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 20 190 0 1 {name=l20 sig_type=std_logic lab=fold_ref}
C {lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {cascode replica at the same density} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=MRK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 190 0 1 {name=l22 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 360 220 0 0 {name=l23 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 400 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 220 0 1 {name=l25 sig_type=std_logic lab=vss}
T {10 uA} 420 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 220 0 0 {name=MSP l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05}
C {lab_pin.sym} 780 250 0 1 {name=l26 sig_type=std_logic lab=casc_s}
C {lab_pin.sym} 740 220 0 0 {name=l27 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 190 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 220 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {10 uA} 800 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=MSD l=1u w=8.333u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.833e-12 ad=2.833e-12 ps=1.735e-05 pd=1.735e-05}
C {lab_pin.sym} 1160 190 0 1 {name=l30 sig_type=std_logic lab=casc_s}
C {lab_pin.sym} 1120 220 0 0 {name=l31 sig_type=std_logic lab=casc_s}
C {lab_pin.sym} 1160 250 0 1 {name=l32 sig_type=std_logic lab=sink_ref}
C {lab_pin.sym} 1160 220 0 1 {name=l33 sig_type=std_logic lab=vss}
T {sink cascode replica at the same density} 1180 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 220 0 0 {name=RS w=0.5u l=28.8u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l34 sig_type=std_logic lab=sink_ref}
C {lab_pin.sym} 1520 250 0 1 {name=l35 sig_type=std_logic lab=vss}
T {holds the fold sinks 0.15 V above ground} 1560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MNP l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05}
C {lab_pin.sym} 20 470 0 1 {name=l36 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} -20 440 0 0 {name=l37 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {10 uA} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 440 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 400 410 0 1 {name=l40 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 360 440 0 0 {name=l41 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 400 470 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 440 0 1 {name=l43 sig_type=std_logic lab=vss}
T {long diode sets the copy drain near 0.45 V} 420 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=MEP l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 780 410 0 1 {name=l44 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 740 440 0 0 {name=l45 sig_type=std_logic lab=high_p}
C {lab_pin.sym} 780 470 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 440 0 1 {name=l47 sig_type=std_logic lab=vss}
T {copy of one eighth of the tracking memory} 800 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=MEN l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 1160 410 0 1 {name=l48 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1120 440 0 0 {name=l49 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1160 470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 440 0 1 {name=l51 sig_type=std_logic lab=vss}
T {copy of one eighth of the tracking memory} 1180 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 440 0 0 {name=MED l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1540 470 0 1 {name=l52 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1500 440 0 0 {name=l53 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1540 410 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 440 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {sense diode, J/4 at the common mode} 1560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MEM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 690 0 1 {name=l56 sig_type=std_logic lab=cm_out}
C {lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 20 630 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {sense mirror} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 660 0 0 {name=MER l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 400 630 0 1 {name=l60 sig_type=std_logic lab=cm_out}
C {lab_pin.sym} 360 660 0 0 {name=l61 sig_type=std_logic lab=cm_out}
C {lab_pin.sym} 400 690 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 660 0 1 {name=l63 sig_type=std_logic lab=vss}
T {proportional common-mode gain of one, so the a-b imbalance halves every phase} 420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 660 0 0 {name=MFp l=1u w=90u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53e-11 ad=1.53e-11 ps=9.204e-05 pd=9.204e-05}
C {lab_pin.sym} 780 690 0 1 {name=l64 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 740 660 0 0 {name=l65 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 630 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 660 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {fold source 150 uA, 2 J plus the sink at J} 800 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 660 0 0 {name=MCp l=0.25u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.536e-05 pd=2.536e-05}
C {lab_pin.sym} 1160 690 0 1 {name=l68 sig_type=std_logic lab=high_p}
C {lab_pin.sym} 1120 660 0 0 {name=l69 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 1160 630 0 1 {name=l70 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1160 660 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {fold cascode, wide for the fold-node pole} 1180 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 660 0 0 {name=MSCp l=1u w=50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5e-12 ad=8.5e-12 ps=5.068e-05 pd=5.068e-05}
C {lab_pin.sym} 1540 630 0 1 {name=l72 sig_type=std_logic lab=high_p}
C {lab_pin.sym} 1500 660 0 0 {name=l73 sig_type=std_logic lab=casc_s}
C {lab_pin.sym} 1540 690 0 1 {name=l74 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 1540 660 0 1 {name=l75 sig_type=std_logic lab=vss}
T {sink cascode keeps the gate node high impedance} 1560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MKp l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05}
C {lab_pin.sym} 20 850 0 1 {name=l76 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} -20 880 0 0 {name=l77 sig_type=std_logic lab=cm_out}
C {lab_pin.sym} 20 910 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l79 sig_type=std_logic lab=vss}
T {fold sink, J at the common mode, four times the sense diode} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 880 0 0 {name=MMAp l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05}
C {lab_pin.sym} 400 850 0 1 {name=l80 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 360 880 0 0 {name=l81 sig_type=std_logic lab=gate_a_p}
C {lab_pin.sym} 400 910 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 880 0 1 {name=l83 sig_type=std_logic lab=vss}
T {memory a, 2 um for a low threshold and low gds} 420 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=MMBp l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05}
C {lab_pin.sym} 780 850 0 1 {name=l84 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 740 880 0 0 {name=l85 sig_type=std_logic lab=gate_b_p}
C {lab_pin.sym} 780 910 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 880 0 1 {name=l87 sig_type=std_logic lab=vss}
T {memory b} 800 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 880 0 0 {name=CAp model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 850 0 1 {name=l88 sig_type=std_logic lab=gate_a_p}
C {lab_pin.sym} 1140 910 0 1 {name=l89 sig_type=std_logic lab=vss}
T {memory capacitor, sets tau} 1180 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1520 880 0 0 {name=CBp model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l90 sig_type=std_logic lab=gate_b_p}
C {lab_pin.sym} 1520 910 0 1 {name=l91 sig_type=std_logic lab=vss}
T {memory capacitor} 1560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=SAp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 1070 0 1 {name=l92 sig_type=std_logic lab=high_p}
C {lab_pin.sym} -20 1100 0 0 {name=l93 sig_type=std_logic lab=p2ah}
C {lab_pin.sym} 20 1130 0 1 {name=l94 sig_type=std_logic lab=gate_a_p}
C {lab_pin.sym} 20 1100 0 1 {name=l95 sig_type=std_logic lab=vss}
T {gate switch, boosted, wide enough for the gate-node pole} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1100 0 0 {name=SBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 400 1070 0 1 {name=l96 sig_type=std_logic lab=high_p}
C {lab_pin.sym} 360 1100 0 0 {name=l97 sig_type=std_logic lab=p1ah}
C {lab_pin.sym} 400 1130 0 1 {name=l98 sig_type=std_logic lab=gate_b_p}
C {lab_pin.sym} 400 1100 0 1 {name=l99 sig_type=std_logic lab=vss}
T {gate switch, boosted, wide enough for the gate-node pole} 420 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1100 0 0 {name=DAp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 780 1070 0 1 {name=l100 sig_type=std_logic lab=gate_a_p}
C {lab_pin.sym} 740 1100 0 0 {name=l101 sig_type=std_logic lab=p2ab}
C {lab_pin.sym} 780 1130 0 1 {name=l102 sig_type=std_logic lab=gate_a_p}
C {lab_pin.sym} 780 1100 0 1 {name=l103 sig_type=std_logic lab=vss}
T {half-size dummy takes back the switch charge} 800 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=DBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1160 1070 0 1 {name=l104 sig_type=std_logic lab=gate_b_p}
C {lab_pin.sym} 1120 1100 0 0 {name=l105 sig_type=std_logic lab=p1ab}
C {lab_pin.sym} 1160 1130 0 1 {name=l106 sig_type=std_logic lab=gate_b_p}
C {lab_pin.sym} 1160 1100 0 1 {name=l107 sig_type=std_logic lab=vss}
T {half-size dummy} 1180 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1100 0 0 {name=SIp l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 1540 1070 0 1 {name=l108 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 1100 0 0 {name=l109 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1540 1130 0 1 {name=l110 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1540 1100 0 1 {name=l111 sig_type=std_logic lab=vss}
T {input switch, long for threshold, low drop} 1560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=SDp l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 20 1290 0 1 {name=l112 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 1320 0 0 {name=l113 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 20 1350 0 1 {name=l114 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 20 1320 0 1 {name=l115 sig_type=std_logic lab=vss}
T {dump switch, as the input switch} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1320 0 0 {name=SHp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 400 1350 0 1 {name=l116 sig_type=std_logic lab=inp}
C {lab_pin.sym} 360 1320 0 0 {name=l117 sig_type=std_logic lab=p2}
C {lab_pin.sym} 400 1290 0 1 {name=l118 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 400 1320 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {holds the pin on the dump between phases} 420 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1320 0 0 {name=MPCp l=1u w=22.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.65e-12 ad=7.65e-12 ps=4.568e-05 pd=4.568e-05}
C {lab_pin.sym} 780 1350 0 1 {name=l120 sig_type=std_logic lab=inp}
C {lab_pin.sym} 740 1320 0 0 {name=l121 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 1290 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1320 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {supplies the dac common mode} 800 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1320 0 0 {name=MDFp l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05}
C {lab_pin.sym} 1160 1350 0 1 {name=l124 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 1120 1320 0 0 {name=l125 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1160 1290 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1320 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {dump fold source} 1180 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1320 0 0 {name=MDCp l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1540 1350 0 1 {name=l128 sig_type=std_logic lab=dump_gate_p}
C {lab_pin.sym} 1500 1320 0 0 {name=l129 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 1540 1290 0 1 {name=l130 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 1540 1320 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {dump cascode} 1560 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MDSp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 1510 0 1 {name=l132 sig_type=std_logic lab=dump_gate_p}
C {lab_pin.sym} -20 1540 0 0 {name=l133 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 1570 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l135 sig_type=std_logic lab=vss}
T {dump sink} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1540 0 0 {name=MDp l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 400 1510 0 1 {name=l136 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 360 1540 0 0 {name=l137 sig_type=std_logic lab=dump_gate_p}
C {lab_pin.sym} 400 1570 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1540 0 1 {name=l139 sig_type=std_logic lab=vss}
T {dump sink transistor} 420 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 1540 0 0 {name=CDp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1510 0 1 {name=l140 sig_type=std_logic lab=dump_gate_p}
C {lab_pin.sym} 760 1570 0 1 {name=l141 sig_type=std_logic lab=vss}
T {dump loop compensation} 800 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1540 0 0 {name=MOp l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1160 1510 0 1 {name=l142 sig_type=std_logic lab=copy_p}
C {lab_pin.sym} 1120 1540 0 0 {name=l143 sig_type=std_logic lab=gate_a_p}
C {lab_pin.sym} 1160 1570 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1540 0 1 {name=l145 sig_type=std_logic lab=vss}
T {output copy of a, same fingers as the memory} 1180 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1540 0 0 {name=MOCp l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 1540 1510 0 1 {name=l146 sig_type=std_logic lab=op}
C {lab_pin.sym} 1500 1540 0 0 {name=l147 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1540 1570 0 1 {name=l148 sig_type=std_logic lab=copy_p}
C {lab_pin.sym} 1540 1540 0 1 {name=l149 sig_type=std_logic lab=vss}
T {output cascode} 1560 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MFn l=1u w=90u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53e-11 ad=1.53e-11 ps=9.204e-05 pd=9.204e-05}
C {lab_pin.sym} 20 1790 0 1 {name=l150 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -20 1760 0 0 {name=l151 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 1730 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {fold source 150 uA, 2 J plus the sink at J} 40 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1760 0 0 {name=MCn l=0.25u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.536e-05 pd=2.536e-05}
C {lab_pin.sym} 400 1790 0 1 {name=l154 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 360 1760 0 0 {name=l155 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 400 1730 0 1 {name=l156 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 400 1760 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {fold cascode, wide for the fold-node pole} 420 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1760 0 0 {name=MSCn l=1u w=50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5e-12 ad=8.5e-12 ps=5.068e-05 pd=5.068e-05}
C {lab_pin.sym} 780 1730 0 1 {name=l158 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 740 1760 0 0 {name=l159 sig_type=std_logic lab=casc_s}
C {lab_pin.sym} 780 1790 0 1 {name=l160 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 780 1760 0 1 {name=l161 sig_type=std_logic lab=vss}
T {sink cascode keeps the gate node high impedance} 800 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1760 0 0 {name=MKn l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05}
C {lab_pin.sym} 1160 1730 0 1 {name=l162 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 1120 1760 0 0 {name=l163 sig_type=std_logic lab=cm_out}
C {lab_pin.sym} 1160 1790 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1760 0 1 {name=l165 sig_type=std_logic lab=vss}
T {fold sink, J at the common mode, four times the sense diode} 1180 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1760 0 0 {name=MMAn l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05}
C {lab_pin.sym} 1540 1730 0 1 {name=l166 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1500 1760 0 0 {name=l167 sig_type=std_logic lab=gate_a_n}
C {lab_pin.sym} 1540 1790 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1760 0 1 {name=l169 sig_type=std_logic lab=vss}
T {memory a, 2 um for a low threshold and low gds} 1560 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MMBn l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05}
C {lab_pin.sym} 20 1950 0 1 {name=l170 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -20 1980 0 0 {name=l171 sig_type=std_logic lab=gate_b_n}
C {lab_pin.sym} 20 2010 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l173 sig_type=std_logic lab=vss}
T {memory b} 40 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 1980 0 0 {name=CAn model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l174 sig_type=std_logic lab=gate_a_n}
C {lab_pin.sym} 380 2010 0 1 {name=l175 sig_type=std_logic lab=vss}
T {memory capacitor, sets tau} 420 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 1980 0 0 {name=CBn model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1950 0 1 {name=l176 sig_type=std_logic lab=gate_b_n}
C {lab_pin.sym} 760 2010 0 1 {name=l177 sig_type=std_logic lab=vss}
T {memory capacitor} 800 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1980 0 0 {name=SAn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1160 1950 0 1 {name=l178 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1120 1980 0 0 {name=l179 sig_type=std_logic lab=p2ah}
C {lab_pin.sym} 1160 2010 0 1 {name=l180 sig_type=std_logic lab=gate_a_n}
C {lab_pin.sym} 1160 1980 0 1 {name=l181 sig_type=std_logic lab=vss}
T {gate switch, boosted, wide enough for the gate-node pole} 1180 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1980 0 0 {name=SBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1540 1950 0 1 {name=l182 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1500 1980 0 0 {name=l183 sig_type=std_logic lab=p1ah}
C {lab_pin.sym} 1540 2010 0 1 {name=l184 sig_type=std_logic lab=gate_b_n}
C {lab_pin.sym} 1540 1980 0 1 {name=l185 sig_type=std_logic lab=vss}
T {gate switch, boosted, wide enough for the gate-node pole} 1560 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=DAn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 20 2170 0 1 {name=l186 sig_type=std_logic lab=gate_a_n}
C {lab_pin.sym} -20 2200 0 0 {name=l187 sig_type=std_logic lab=p2ab}
C {lab_pin.sym} 20 2230 0 1 {name=l188 sig_type=std_logic lab=gate_a_n}
C {lab_pin.sym} 20 2200 0 1 {name=l189 sig_type=std_logic lab=vss}
T {half-size dummy takes back the switch charge} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2200 0 0 {name=DBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 400 2170 0 1 {name=l190 sig_type=std_logic lab=gate_b_n}
C {lab_pin.sym} 360 2200 0 0 {name=l191 sig_type=std_logic lab=p1ab}
C {lab_pin.sym} 400 2230 0 1 {name=l192 sig_type=std_logic lab=gate_b_n}
C {lab_pin.sym} 400 2200 0 1 {name=l193 sig_type=std_logic lab=vss}
T {half-size dummy} 420 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2200 0 0 {name=SIn l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 780 2170 0 1 {name=l194 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 2200 0 0 {name=l195 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 780 2230 0 1 {name=l196 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 780 2200 0 1 {name=l197 sig_type=std_logic lab=vss}
T {input switch, long for threshold, low drop} 800 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2200 0 0 {name=SDn l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 1160 2170 0 1 {name=l198 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 2200 0 0 {name=l199 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1160 2230 0 1 {name=l200 sig_type=std_logic lab=dump_n}
C {lab_pin.sym} 1160 2200 0 1 {name=l201 sig_type=std_logic lab=vss}
T {dump switch, as the input switch} 1180 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2200 0 0 {name=SHn l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1540 2230 0 1 {name=l202 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1500 2200 0 0 {name=l203 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1540 2170 0 1 {name=l204 sig_type=std_logic lab=dump_n}
C {lab_pin.sym} 1540 2200 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {holds the pin on the dump between phases} 1560 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MPCn l=1u w=22.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.65e-12 ad=7.65e-12 ps=4.568e-05 pd=4.568e-05}
C {lab_pin.sym} 20 2450 0 1 {name=l206 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 2420 0 0 {name=l207 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 2390 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2420 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {supplies the dac common mode} 40 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2420 0 0 {name=MDFn l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05}
C {lab_pin.sym} 400 2450 0 1 {name=l210 sig_type=std_logic lab=dump_n}
C {lab_pin.sym} 360 2420 0 0 {name=l211 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 400 2390 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2420 0 1 {name=l213 sig_type=std_logic lab=vdd}
T {dump fold source} 420 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2420 0 0 {name=MDCn l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 780 2450 0 1 {name=l214 sig_type=std_logic lab=dump_gate_n}
C {lab_pin.sym} 740 2420 0 0 {name=l215 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 780 2390 0 1 {name=l216 sig_type=std_logic lab=dump_n}
C {lab_pin.sym} 780 2420 0 1 {name=l217 sig_type=std_logic lab=vdd}
T {dump cascode} 800 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2420 0 0 {name=MDSn l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1160 2390 0 1 {name=l218 sig_type=std_logic lab=dump_gate_n}
C {lab_pin.sym} 1120 2420 0 0 {name=l219 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1160 2450 0 1 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2420 0 1 {name=l221 sig_type=std_logic lab=vss}
T {dump sink} 1180 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2420 0 0 {name=MDn l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1540 2390 0 1 {name=l222 sig_type=std_logic lab=dump_n}
C {lab_pin.sym} 1500 2420 0 0 {name=l223 sig_type=std_logic lab=dump_gate_n}
C {lab_pin.sym} 1540 2450 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 2420 0 1 {name=l225 sig_type=std_logic lab=vss}
T {dump sink transistor} 1560 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=CDn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2610 0 1 {name=l226 sig_type=std_logic lab=dump_gate_n}
C {lab_pin.sym} 0 2670 0 1 {name=l227 sig_type=std_logic lab=vss}
T {dump loop compensation} 40 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2640 0 0 {name=MOn l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 400 2610 0 1 {name=l228 sig_type=std_logic lab=copy_n}
C {lab_pin.sym} 360 2640 0 0 {name=l229 sig_type=std_logic lab=gate_a_n}
C {lab_pin.sym} 400 2670 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2640 0 1 {name=l231 sig_type=std_logic lab=vss}
T {output copy of a, same fingers as the memory} 420 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2640 0 0 {name=MOCn l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 780 2610 0 1 {name=l232 sig_type=std_logic lab=on}
C {lab_pin.sym} 740 2640 0 0 {name=l233 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 780 2670 0 1 {name=l234 sig_type=std_logic lab=copy_n}
C {lab_pin.sym} 780 2640 0 1 {name=l235 sig_type=std_logic lab=vss}
T {output cascode} 800 2680 0 0 0.15 0.15 {}
