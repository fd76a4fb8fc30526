v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=code5}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=code4}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=code3}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=round}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=trim_p}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=trim_n}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=ibias_dac}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=vss}
T {mt_dac ports, in contract order} -420 -460 0 0 0.3 0.3 {}
T {Unit reference} -100 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MREF[3:0] w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -350 0 1 {name=l2 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l3 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MREF: 4 units take the 10 uA of ibias_dac, so a unit gives 2.5 uA (about 2 uA at slow_cold)} -140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -350 0 0 {name=CREF w=10u l=10u model=cap_cmim spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l5 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {CREF: holds the unit gate against switch kickback} 160 -420 0 0 0.2 0.2 {}
T {Units: 3.4u x 1.8u, 6 um2 for 1.2% unit mismatch, and W/L near 2 so the unit leaves triode at slow_cold and the on switch works as a cascode; own instance each} -100 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MU5[31:0] w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l10 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l11 sig_type=std_logic lab=unit5}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -150 0 0 {name=MU4[15:0] w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 -180 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -150 0 1 {name=l14 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l15 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MU3[7:0] w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l18 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l19 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -150 0 0 {name=MU2[3:0] w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -150 0 1 {name=l22 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 470 -120 0 0 {name=l23 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MU1[1:0] w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l26 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l27 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -150 0 0 {name=MU0 w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 -180 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -150 0 1 {name=l30 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 770 -120 0 0 {name=l31 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 770 -150 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MUR w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -150 0 1 {name=l34 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l35 sig_type=std_logic lab=unit_round}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {rounding unit} 880 -210 0 0 0.2 0.2 {}
T {Switches: 0.25 um per unit, gate low at gate_on, so the on switch is a cascode and trim sees no unit drain} -100 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MSP5 w=8u l=0.13u ng=6 model=sg13_lv_pmos spiceprefix=X as=1.92p ad=1.52p ps=13.55u pd=10.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 20 0 0 {name=l37 sig_type=std_logic lab=unit5}
C {devices/lab_pin.sym} -20 50 0 1 {name=l38 sig_type=std_logic lab=code5_inv}
C {devices/lab_pin.sym} 20 80 0 0 {name=l39 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 20 50 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MSN5 w=8u l=0.13u ng=6 model=sg13_lv_pmos spiceprefix=X as=1.92p ad=1.52p ps=13.55u pd=10.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 120 0 0 {name=l41 sig_type=std_logic lab=unit5}
C {devices/lab_pin.sym} -20 150 0 1 {name=l42 sig_type=std_logic lab=code5_buf}
C {devices/lab_pin.sym} 20 180 0 0 {name=l43 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 20 150 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 50 0 0 {name=MSP4 w=4u l=0.13u ng=3 model=sg13_lv_pmos spiceprefix=X as=0.96p ad=0.96p ps=6.773u pd=6.773u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 20 0 0 {name=l45 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 130 50 0 1 {name=l46 sig_type=std_logic lab=code4_inv}
C {devices/lab_pin.sym} 170 80 0 0 {name=l47 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 170 50 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 150 0 0 {name=MSN4 w=4u l=0.13u ng=3 model=sg13_lv_pmos spiceprefix=X as=0.96p ad=0.96p ps=6.773u pd=6.773u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 120 0 0 {name=l49 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 130 150 0 1 {name=l50 sig_type=std_logic lab=code4_buf}
C {devices/lab_pin.sym} 170 180 0 0 {name=l51 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 170 150 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MSP3 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 20 0 0 {name=l53 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 280 50 0 1 {name=l54 sig_type=std_logic lab=code3_inv}
C {devices/lab_pin.sym} 320 80 0 0 {name=l55 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 320 50 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MSN3 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 120 0 0 {name=l57 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 280 150 0 1 {name=l58 sig_type=std_logic lab=code3_buf}
C {devices/lab_pin.sym} 320 180 0 0 {name=l59 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 320 150 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 50 0 0 {name=MSP2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 20 0 0 {name=l61 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 430 50 0 1 {name=l62 sig_type=std_logic lab=code2_inv}
C {devices/lab_pin.sym} 470 80 0 0 {name=l63 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 470 50 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 150 0 0 {name=MSN2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 120 0 0 {name=l65 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 430 150 0 1 {name=l66 sig_type=std_logic lab=code2_buf}
C {devices/lab_pin.sym} 470 180 0 0 {name=l67 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 470 150 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 50 0 0 {name=MSP1 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 20 0 0 {name=l69 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 580 50 0 1 {name=l70 sig_type=std_logic lab=code1_inv}
C {devices/lab_pin.sym} 620 80 0 0 {name=l71 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 620 50 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MSN1 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 120 0 0 {name=l73 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 580 150 0 1 {name=l74 sig_type=std_logic lab=code1_buf}
C {devices/lab_pin.sym} 620 180 0 0 {name=l75 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 620 150 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 50 0 0 {name=MSP0 w=0.25u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 20 0 0 {name=l77 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 730 50 0 1 {name=l78 sig_type=std_logic lab=code0_inv}
C {devices/lab_pin.sym} 770 80 0 0 {name=l79 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 770 50 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 150 0 0 {name=MSN0 w=0.25u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 120 0 0 {name=l81 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 730 150 0 1 {name=l82 sig_type=std_logic lab=code0_buf}
C {devices/lab_pin.sym} 770 180 0 0 {name=l83 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 770 150 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 50 0 0 {name=MSRN w=0.25u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 20 0 0 {name=l85 sig_type=std_logic lab=unit_round}
C {devices/lab_pin.sym} 880 50 0 1 {name=l86 sig_type=std_logic lab=round_inv}
C {devices/lab_pin.sym} 920 80 0 0 {name=l87 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 920 50 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=MSRD w=0.25u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 120 0 0 {name=l89 sig_type=std_logic lab=unit_round}
C {devices/lab_pin.sym} 880 150 0 1 {name=l90 sig_type=std_logic lab=round_buf}
C {devices/lab_pin.sym} 920 180 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 150 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {round = 1 steers the unit to trim_n, 0 to the dump} 880 200 0 0 0.2 0.2 {}
T {Local inverters, low rail at gate_on: code high turns on the trim_p switch} -100 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MIP00 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 320 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 350 0 1 {name=l94 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 20 380 0 0 {name=l95 sig_type=std_logic lab=code5_inv}
C {devices/lab_pin.sym} 20 350 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MIN00 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 400 0 0 {name=l97 sig_type=std_logic lab=code5_inv}
C {devices/lab_pin.sym} -20 430 0 1 {name=l98 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 20 460 0 0 {name=l99 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 20 430 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 530 0 0 {name=MIP01 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 500 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 530 0 1 {name=l102 sig_type=std_logic lab=code5_inv}
C {devices/lab_pin.sym} 20 560 0 0 {name=l103 sig_type=std_logic lab=code5_buf}
C {devices/lab_pin.sym} 20 530 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 610 0 0 {name=MIN01 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 580 0 0 {name=l105 sig_type=std_logic lab=code5_buf}
C {devices/lab_pin.sym} -20 610 0 1 {name=l106 sig_type=std_logic lab=code5_inv}
C {devices/lab_pin.sym} 20 640 0 0 {name=l107 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 20 610 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 350 0 0 {name=MIP10 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 320 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 350 0 1 {name=l110 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 170 380 0 0 {name=l111 sig_type=std_logic lab=code4_inv}
C {devices/lab_pin.sym} 170 350 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 430 0 0 {name=MIN10 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 400 0 0 {name=l113 sig_type=std_logic lab=code4_inv}
C {devices/lab_pin.sym} 130 430 0 1 {name=l114 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 170 460 0 0 {name=l115 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 170 430 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 530 0 0 {name=MIP11 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 500 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 530 0 1 {name=l118 sig_type=std_logic lab=code4_inv}
C {devices/lab_pin.sym} 170 560 0 0 {name=l119 sig_type=std_logic lab=code4_buf}
C {devices/lab_pin.sym} 170 530 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 610 0 0 {name=MIN11 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 580 0 0 {name=l121 sig_type=std_logic lab=code4_buf}
C {devices/lab_pin.sym} 130 610 0 1 {name=l122 sig_type=std_logic lab=code4_inv}
C {devices/lab_pin.sym} 170 640 0 0 {name=l123 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 170 610 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MIP20 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 320 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 350 0 1 {name=l126 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 320 380 0 0 {name=l127 sig_type=std_logic lab=code3_inv}
C {devices/lab_pin.sym} 320 350 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 430 0 0 {name=MIN20 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 400 0 0 {name=l129 sig_type=std_logic lab=code3_inv}
C {devices/lab_pin.sym} 280 430 0 1 {name=l130 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 320 460 0 0 {name=l131 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 320 430 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 530 0 0 {name=MIP21 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 500 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 530 0 1 {name=l134 sig_type=std_logic lab=code3_inv}
C {devices/lab_pin.sym} 320 560 0 0 {name=l135 sig_type=std_logic lab=code3_buf}
C {devices/lab_pin.sym} 320 530 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 610 0 0 {name=MIN21 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 580 0 0 {name=l137 sig_type=std_logic lab=code3_buf}
C {devices/lab_pin.sym} 280 610 0 1 {name=l138 sig_type=std_logic lab=code3_inv}
C {devices/lab_pin.sym} 320 640 0 0 {name=l139 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 320 610 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 350 0 0 {name=MIP30 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 320 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 350 0 1 {name=l142 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 470 380 0 0 {name=l143 sig_type=std_logic lab=code2_inv}
C {devices/lab_pin.sym} 470 350 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 430 0 0 {name=MIN30 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 400 0 0 {name=l145 sig_type=std_logic lab=code2_inv}
C {devices/lab_pin.sym} 430 430 0 1 {name=l146 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 470 460 0 0 {name=l147 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 470 430 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 530 0 0 {name=MIP31 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 500 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 530 0 1 {name=l150 sig_type=std_logic lab=code2_inv}
C {devices/lab_pin.sym} 470 560 0 0 {name=l151 sig_type=std_logic lab=code2_buf}
C {devices/lab_pin.sym} 470 530 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 610 0 0 {name=MIN31 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 580 0 0 {name=l153 sig_type=std_logic lab=code2_buf}
C {devices/lab_pin.sym} 430 610 0 1 {name=l154 sig_type=std_logic lab=code2_inv}
C {devices/lab_pin.sym} 470 640 0 0 {name=l155 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 470 610 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MIP40 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 320 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 350 0 1 {name=l158 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 620 380 0 0 {name=l159 sig_type=std_logic lab=code1_inv}
C {devices/lab_pin.sym} 620 350 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 430 0 0 {name=MIN40 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 400 0 0 {name=l161 sig_type=std_logic lab=code1_inv}
C {devices/lab_pin.sym} 580 430 0 1 {name=l162 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 620 460 0 0 {name=l163 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 620 430 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 530 0 0 {name=MIP41 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 500 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 530 0 1 {name=l166 sig_type=std_logic lab=code1_inv}
C {devices/lab_pin.sym} 620 560 0 0 {name=l167 sig_type=std_logic lab=code1_buf}
C {devices/lab_pin.sym} 620 530 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 610 0 0 {name=MIN41 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 580 0 0 {name=l169 sig_type=std_logic lab=code1_buf}
C {devices/lab_pin.sym} 580 610 0 1 {name=l170 sig_type=std_logic lab=code1_inv}
C {devices/lab_pin.sym} 620 640 0 0 {name=l171 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 620 610 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 350 0 0 {name=MIP50 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 320 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 350 0 1 {name=l174 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 770 380 0 0 {name=l175 sig_type=std_logic lab=code0_inv}
C {devices/lab_pin.sym} 770 350 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 430 0 0 {name=MIN50 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 400 0 0 {name=l177 sig_type=std_logic lab=code0_inv}
C {devices/lab_pin.sym} 730 430 0 1 {name=l178 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 770 460 0 0 {name=l179 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 770 430 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 530 0 0 {name=MIP51 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 500 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 530 0 1 {name=l182 sig_type=std_logic lab=code0_inv}
C {devices/lab_pin.sym} 770 560 0 0 {name=l183 sig_type=std_logic lab=code0_buf}
C {devices/lab_pin.sym} 770 530 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 610 0 0 {name=MIN51 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 580 0 0 {name=l185 sig_type=std_logic lab=code0_buf}
C {devices/lab_pin.sym} 730 610 0 1 {name=l186 sig_type=std_logic lab=code0_inv}
C {devices/lab_pin.sym} 770 640 0 0 {name=l187 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 770 610 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 350 0 0 {name=MIP60 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 320 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 350 0 1 {name=l190 sig_type=std_logic lab=round}
C {devices/lab_pin.sym} 920 380 0 0 {name=l191 sig_type=std_logic lab=round_inv}
C {devices/lab_pin.sym} 920 350 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 430 0 0 {name=MIN60 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 400 0 0 {name=l193 sig_type=std_logic lab=round_inv}
C {devices/lab_pin.sym} 880 430 0 1 {name=l194 sig_type=std_logic lab=round}
C {devices/lab_pin.sym} 920 460 0 0 {name=l195 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 920 430 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 530 0 0 {name=MIP61 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 500 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 530 0 1 {name=l198 sig_type=std_logic lab=round_inv}
C {devices/lab_pin.sym} 920 560 0 0 {name=l199 sig_type=std_logic lab=round_buf}
C {devices/lab_pin.sym} 920 530 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 610 0 0 {name=MIN61 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 580 0 0 {name=l201 sig_type=std_logic lab=round_buf}
C {devices/lab_pin.sym} 880 610 0 1 {name=l202 sig_type=std_logic lab=round_inv}
C {devices/lab_pin.sym} 920 640 0 0 {name=l203 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 920 610 0 0 {name=l204 sig_type=std_logic lab=vss}
T {Inverters: 1.0/0.5 um; the MSB switch gate is about 6 fF} -140 700 0 0 0.2 0.2 {}
T {Pedestal and switch gate bias} 1300 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MPC[3:0] w=3.4u l=1.8u ng=1 model=sg13_lv_pmos spiceprefix=X as=1.156p ad=1.156p ps=7.48u pd=7.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -350 0 1 {name=l206 sig_type=std_logic lab=ibias_dac}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l207 sig_type=std_logic lab=sink_ref}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=MNR w=0.8u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l209 sig_type=std_logic lab=sink_ref}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l210 sig_type=std_logic lab=sink_ref}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l212 sig_type=std_logic lab=vss}
T {MPC/MNR: a copy of the 10 uA reference for the NMOS sinks. MNR at L = 1u, since its threshold mismatch moves both trim nodes and so the unit headroom} 1260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MPEDP w=8.8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X as=2.332p ad=1.672p ps=15.32u pd=10.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l213 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l214 sig_type=std_logic lab=sink_ref}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MPEDN w=8.8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X as=2.332p ad=1.672p ps=15.32u pd=10.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l217 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l218 sig_type=std_logic lab=sink_ref}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l220 sig_type=std_logic lab=vss}
T {MPED: 110 uA pedestal sinks on both trim nodes. Their I R is flat, unlike the tail's, so the load drop gives unit headroom cold and keeps the stage 2 tail hot. L = 1u at about 0.3 V overdrive, because at L = 0.2u their mismatch was 18 mV of offset at the slicer and drifted 3 mV from 0 to 85 C} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MNG w=10.24u l=1u ng=8 model=sg13_lv_nmos spiceprefix=X as=2.3296p ad=1.9456p ps=16.44u pd=13.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l221 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l222 sig_type=std_logic lab=sink_ref}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPG w=1.2u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X as=0.273p ad=0.228p ps=5.14u pd=4.24u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 1 {name=l226 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l227 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {MPG/MNG: gate_on is one Vsg of a switch-like diode at about ten times the switch density below vdd, which leaves 0.16 to 0.2 V across each unit at every corner. MNG at L = 1u to mirror MNR. Eight fingers each (128 uA): a code change dumps the switch gates' charge into gate_on, and with one finger it took 40 ns to recover, past the 20 ns after which the slicer is sampled} 1760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=CGON w=8u l=8u model=cap_cmim spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l229 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l230 sig_type=std_logic lab=vss}
T {CGON: holds gate_on while the inverters switch} 2160 -260 0 0 0.2 0.2 {}
