v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=ibias_p}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=ibias_n}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=ibias_1}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=ibias_2}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=ibias_dac}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=ibias_s}
C {devices/opin.sym} -200 -20 0 0 {name=p7 lab=bias_ok}
C {devices/iopin.sym} -200 10 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1[1:0]
w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode, 2 units of 10 uA, long L for low Vth} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN2[7:0]
w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=nr}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {K = 4 against MN1} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RS
w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 lab=nr}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=vss}
T {sets 20 uA, gm = 2/RS} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP3[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=vdd}
T {mirror 1:1} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP4[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 lab=vdd}
T {diode, 2 units of 10 uA} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS1
w=0.5u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l19 lab=su}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l22 lab=vdd}
T {weak pull-up, under 1 uA} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS2[1:0]
w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=su}
C {devices/lab_pin.sym} -20 260 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l26 lab=vss}
T {releases start-up once nb is up} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MS3
w=4u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 230 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 400 260 0 0 {name=l28 lab=su}
C {devices/lab_pin.sym} 440 290 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 440 260 0 0 {name=l30 lab=vss}
T {injects into nb while su is high} 380 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPP[4:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 860 290 0 0 {name=l31 lab=ibias_p}
C {devices/lab_pin.sym} 820 260 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 860 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 860 260 0 0 {name=l34 lab=vdd}
T {5 units, 50 uA, saturated at 0.2 V Vsd} 800 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPN[4:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l35 lab=ibias_n}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l36 lab=pb}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l38 lab=vdd}
T {5 units, 50 uA, saturated at 0.2 V Vsd} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MP1[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l39 lab=ibias_1}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l40 lab=pb}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l42 lab=vdd}
T {20 uA} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MP2[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l43 lab=ibias_2}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l44 lab=pb}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l46 lab=vdd}
T {20 uA} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPS[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 550 0 0 {name=l47 lab=ibias_s}
C {devices/lab_pin.sym} -20 520 0 0 {name=l48 lab=pb}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l50 lab=vdd}
T {20 uA} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MPC
w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 550 0 0 {name=l51 lab=vc}
C {devices/lab_pin.sym} 400 520 0 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 440 490 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 440 520 0 0 {name=l54 lab=vdd}
T {about 4 uA into Q1, slew of vc} 380 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 520 0 0 {name=Q1
model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 490 0 0 {name=l55 lab=vc}
C {devices/lab_pin.sym} 820 520 0 0 {name=l56 lab=vb}
C {devices/lab_pin.sym} 860 550 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 860 520 0 0 {name=l58 lab=vss}
T {CTAT reference} 800 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=RV
w=0.5e-6 l=140e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1260 490 0 0 {name=l59 lab=vb}
C {devices/lab_pin.sym} 1260 550 0 0 {name=l60 lab=vss}
T {Vbe/RV, about 10 uA} 1220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MPRE
w=8u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l62 lab=su}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l63 lab=vc}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l64 lab=vss}
T {precharges vc during start-up} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MG
w=2u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l65 lab=vd}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l66 lab=vc}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l68 lab=vss}
T {second stage, gm R kept low for stability} 2060 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MD[3:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 810 0 0 {name=l69 lab=vd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l70 lab=vd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l72 lab=vdd}
T {4:1 over MO, lowers loop gain} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MO
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 440 810 0 0 {name=l73 lab=vb}
C {devices/lab_pin.sym} 400 780 0 0 {name=l74 lab=vd}
C {devices/lab_pin.sym} 440 750 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 440 780 0 0 {name=l76 lab=vdd}
T {drives RV} 380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=CC
model=cap_cmim spiceprefix=X w=22e-6 l=22e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 840 750 0 0 {name=l77 lab=vcz}
C {devices/lab_pin.sym} 840 810 0 0 {name=l78 lab=vss}
T {dominant pole of the Vbe loop, zero with RZ} 800 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MSUM[1:0]
w=8u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l87 lab=nd}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l88 lab=nd}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l90 lab=vss}
T {sum diode, 2:1 onto MDAC} 2060 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=RL
w=0.5e-6 l=250e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l95 lab=pb}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l96 lab=pl}
T {lag resistor, about 130 kohm} 380 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=CL
model=cap_cmim spiceprefix=X w=10e-6 l=10e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l97 lab=pl}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l98 lab=vdd}
T {lag cap to vdd, off at power-up} 800 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MK1
w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l99 lab=ok_x}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l100 lab=pl}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l102 lab=vdd}
T {lagged copy, 0.2 of the reference} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MK2
w=2u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l103 lab=ok_x}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l104 lab=nk}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l106 lab=vss}
T {0.8 of the present copy in MKD} 1640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MK3
w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l107 lab=ok_x}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l108 lab=su}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l110 lab=vss}
T {holds ok_x low while the start-up runs} 2060 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CX
model=cap_cmim spiceprefix=X w=5e-6 l=5e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l111 lab=ok_x}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l112 lab=vss}
T {keeps supply coupling off ok_x} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MI1P
w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l113 lab=ok_y}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l114 lab=ok_x}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l116 lab=vdd}
T {small, light load on ok_x} 380 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MI1N
w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l117 lab=ok_y}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l118 lab=ok_x}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l120 lab=vss}
T {small, light load on ok_x} 800 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1300 0 0 {name=CY
model=cap_cmim spiceprefix=X w=4e-6 l=4e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l121 lab=ok_y}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l122 lab=vdd}
T {ok_y follows a fast supply ramp} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=MI2P
w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l123 lab=bias_ok}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l124 lab=ok_y}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l126 lab=vdd}
T {drives the synchroniser input} 1640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MI2N
w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l127 lab=bias_ok}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l128 lab=ok_y}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l130 lab=vss}
T {drives the synchroniser input} 2060 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=CWPB
value=20f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l131 lab=pb}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l132 lab=vss}
T {wire estimate} -40 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1560 0 0 {name=CWNB
value=10f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l133 lab=nb}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l134 lab=vss}
T {wire estimate} 380 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1560 0 0 {name=CWND
value=5f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l135 lab=nd}
C {devices/lab_pin.sym} 840 1590 0 0 {name=l136 lab=vss}
T {wire estimate} 800 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1560 0 0 {name=CWVD
value=5f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1260 1530 0 0 {name=l137 lab=vd}
C {devices/lab_pin.sym} 1260 1590 0 0 {name=l138 lab=vss}
T {wire estimate} 1220 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1560 0 0 {name=CWBIAS_OK
value=10f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1680 1530 0 0 {name=l139 lab=bias_ok}
C {devices/lab_pin.sym} 1680 1590 0 0 {name=l140 lab=vss}
T {wire estimate} 1640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RZ
w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l141 lab=vc}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l142 lab=vcz}
T {zero for phase margin, about 1 kohm} -40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1820 0 0 {name=MKP
w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l143 lab=nk}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l144 lab=pb}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 440 1820 0 0 {name=l146 lab=vdd}
T {present copy for MK2} 380 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MKD
w=2.5u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l147 lab=nk}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l148 lab=nk}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l150 lab=vss}
T {diode for MK2} 800 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=MK4
w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l151 lab=ok_x}
C {devices/lab_pin.sym} 1240 1820 0 0 {name=l152 lab=tr_x}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l154 lab=vss}
T {holds ok_x low while a junction feed is short of headroom} 1220 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=MPT
w=1.25u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l155 lab=pt0}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l156 lab=pt0}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1700 1820 0 0 {name=l158 lab=vdd}
T {diode at the density of MP4} 1640 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1820 0 0 {name=RT
w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2100 1790 0 0 {name=l159 lab=pt0}
C {devices/lab_pin.sym} 2100 1850 0 0 {name=l160 lab=pt}
T {drop that sets the headroom margin} 2060 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MTT
w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l161 lab=pt}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l162 lab=nb}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l164 lab=vss}
T {current for MPT and RT} -40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=MT
w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l165 lab=tr_x}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l166 lab=pt}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l167 lab=ibias_p}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l168 lab=vdd}
T {conducts while MPP is near triode} 380 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=MTN
w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l169 lab=tr_x}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l170 lab=pt}
C {devices/lab_pin.sym} 860 2050 0 0 {name=l171 lab=ibias_n}
C {devices/lab_pin.sym} 860 2080 0 0 {name=l172 lab=vdd}
T {same on ibias_n, keeps the pair balanced} 800 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2080 0 0 {name=MTS
w=0.5u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1280 2050 0 0 {name=l173 lab=tr_x}
C {devices/lab_pin.sym} 1240 2080 0 0 {name=l174 lab=nb}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l176 lab=vss}
T {small sink for tr_x} 1220 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MBA[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l177 lab=mb_a[1:0]}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l178 lab=pb}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l179 lab=nc}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l180 lab=vdd}
T {beta share, 2 stacks of 4 MP4 units (5 uA), count sets the TC} -40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 0 {name=MBB[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 440 2310 0 0 {name=l181 lab=mb_b[1:0]}
C {devices/lab_pin.sym} 400 2340 0 0 {name=l182 lab=pb}
C {devices/lab_pin.sym} 440 2370 0 0 {name=l183 lab=mb_a[1:0]}
C {devices/lab_pin.sym} 440 2340 0 0 {name=l184 lab=vdd}
T {in series with the unit above, same unit as the diode} 380 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2340 0 0 {name=MBC[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 860 2310 0 0 {name=l185 lab=mb_c[1:0]}
C {devices/lab_pin.sym} 820 2340 0 0 {name=l186 lab=pb}
C {devices/lab_pin.sym} 860 2370 0 0 {name=l187 lab=mb_b[1:0]}
C {devices/lab_pin.sym} 860 2340 0 0 {name=l188 lab=vdd}
T {in series with the unit above, same unit as the diode} 800 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2340 0 0 {name=MBD[1:0]
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1280 2310 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1240 2340 0 0 {name=l190 lab=pb}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l191 lab=mb_c[1:0]}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=l192 lab=vdd}
T {in series with the unit above, same unit as the diode} 1220 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2340 0 0 {name=MVA
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1700 2310 0 0 {name=l193 lab=mv_a}
C {devices/lab_pin.sym} 1660 2340 0 0 {name=l194 lab=vd}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l195 lab=nc}
C {devices/lab_pin.sym} 1700 2340 0 0 {name=l196 lab=vdd}
T {Vbe share, a stack of 4 MD units, 2.5 uA} 1640 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=MVB
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 2120 2310 0 0 {name=l197 lab=mv_b}
C {devices/lab_pin.sym} 2080 2340 0 0 {name=l198 lab=vd}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l199 lab=mv_a}
C {devices/lab_pin.sym} 2120 2340 0 0 {name=l200 lab=vdd}
T {in series with the unit above, same unit as the diode} 2060 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MVC
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l201 lab=mv_c}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l202 lab=vd}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l203 lab=mv_b}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l204 lab=vdd}
T {in series with the unit above, same unit as the diode} -40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=MVD
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 440 2570 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 400 2600 0 0 {name=l206 lab=vd}
C {devices/lab_pin.sym} 440 2630 0 0 {name=l207 lab=mv_c}
C {devices/lab_pin.sym} 440 2600 0 0 {name=l208 lab=vdd}
T {in series with the unit above, same unit as the diode} 380 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MCD[1:0]
w=8u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 860 2570 0 0 {name=l209 lab=nc}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l210 lab=nc}
C {devices/lab_pin.sym} 860 2630 0 0 {name=l211 lab=nd}
C {devices/lab_pin.sym} 860 2600 0 0 {name=l212 lab=vss}
T {cascode diode at MCAS's density} 800 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=MCAS
w=8u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1280 2570 0 0 {name=l213 lab=ibias_dac}
C {devices/lab_pin.sym} 1240 2600 0 0 {name=l214 lab=nc}
C {devices/lab_pin.sym} 1280 2630 0 0 {name=l215 lab=dac_mid}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=l216 lab=vss}
T {holds MDAC's Vds at MSUM's, so 1:2 holds at every corner} 1220 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MDAC
w=8u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1700 2570 0 0 {name=l217 lab=dac_mid}
C {devices/lab_pin.sym} 1660 2600 0 0 {name=l218 lab=nd}
C {devices/lab_pin.sym} 1700 2630 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1700 2600 0 0 {name=l220 lab=vss}
T {1:2 against MSUM} 1640 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=MVU
w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 860 2830 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l222 lab=vd}
C {devices/lab_pin.sym} 860 2890 0 0 {name=l223 lab=nc}
C {devices/lab_pin.sym} 860 2860 0 0 {name=l224 lab=vdd}
T {Vbe share, one MD unit plus the stack (12.5 uA), count sets the TC} 800 2910 0 0 0.2 0.2 {}
