v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=bb_p}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=bb_n}
C {devices/ipin.sym} -400 -355 0 0 {name=p11 lab=tie}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=trim_p}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=trim_n}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=ibias_1}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=ibias_2}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=vss}
T {mt_amp ports, in contract order} -420 -460 0 0 0.3 0.3 {}
T {Stage 1 (bb_p drives trim_p, so a fall of bb_p raises trim_p - trim_n)} -100 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R1P w=2u l=8.7u model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l2 sig_type=std_logic lab=trim_p}
C {sg13g2_pr/rppd.sym} 200 -350 0 0 {name=R1N w=2u l=8.7u model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l4 sig_type=std_logic lab=trim_n}
T {R1: 1.17k (1.29k at res wcs), for a stage 1 pole of 1.2 GHz or more with about 100 fF on trim} -140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1P w=28u l=0.2u ng=14 model=sg13_lv_nmos spiceprefix=X as=5.92p ad=5.32p ps=37.92u pd=33.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l6 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1N w=28u l=0.2u ng=14 model=sg13_lv_nmos spiceprefix=X as=5.92p ad=5.32p ps=37.92u pd=33.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l10 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M1: L=0.2u has a lower threshold than 0.13u, so the tail keeps 0.2 V with bb at 0.71 V; W for gm1 R1 near 2.7} -140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MD1 w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l13 sig_type=std_logic lab=ibias_1}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l14 sig_type=std_logic lab=ibias_1}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=MT1 w=56u l=0.5u ng=28 model=sg13_lv_nmos spiceprefix=X as=11.24p ad=10.64p ps=71.24u pd=66.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l17 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l18 sig_type=std_logic lab=ibias_1}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l20 sig_type=std_logic lab=vss}
T {MD1/MT1: 28 fingers of the diode, 560 uA from 20 uA} -140 0 0 0 0.2 0.2 {}
T {Stage 2 (trim_p drives out_n)} 500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 -350 0 0 {name=R2P w=1u l=7.6u model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 -380 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l22 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 800 -350 0 0 {name=R2N w=1u l=7.6u model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 800 -380 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -320 0 0 {name=l24 sig_type=std_logic lab=out_n}
T {R2: 2.0k (2.2k at res wcs), so that gm2 R2 near 3.3 with the 400 uA tail; pole above 2.5 GHz on the slicer input} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2P w=16u l=0.15u ng=8 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l25 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l26 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l27 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M2N w=16u l=0.15u ng=8 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l29 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l30 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l31 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {M2: L=0.15u and narrow, since its input loads trim; gm2 R2 near 3 carries the DAC span} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MD2 w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l33 sig_type=std_logic lab=ibias_2}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l34 sig_type=std_logic lab=ibias_2}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MT2 w=40u l=0.5u ng=20 model=sg13_lv_nmos spiceprefix=X as=8.2p ad=7.6p ps=52.2u pd=47.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l37 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l38 sig_type=std_logic lab=ibias_2}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l40 sig_type=std_logic lab=vss}
T {MD2/MT2: 20 fingers of the diode, 400 uA. The larger tail widens stage 2's input range, which the DAC's extreme codes and large offsets reach, so the span from mid code compresses less} 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CN1P w=4.2u l=4.2u model=cap_cmim spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l41 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l42 sig_type=std_logic lab=trim_n}
C {sg13g2_pr/cap_cmim.sym} 1450 -300 0 0 {name=CN1N w=4.2u l=4.2u model=cap_cmim spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1450 -330 0 0 {name=l43 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1450 -270 0 0 {name=l44 sig_type=std_logic lab=trim_p}
T {CN1: well above the Cgd of M1, so it cancels its Miller load and part of its Cgs behind the tie switch; 4u keeps the envelope path above 600 MHz at slow_cold} 1260 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CNP w=1.8u l=1.8u model=cap_cmim spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l45 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l46 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 1150 -300 0 0 {name=CNN w=1.8u l=1.8u model=cap_cmim spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1150 -330 0 0 {name=l47 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 1150 -270 0 0 {name=l48 sig_type=std_logic lab=out_n}
T {CN: about the Cgd of M2, cancels its Miller load on trim} 960 -360 0 0 0.2 0.2 {}
T {R1 at 2u x 8.7u: four times the area of 1u x 4.25u at the same resistance, for half the load mismatch, whose offset grows with the tail's I R from 0 to 85 C} -140 -440 0 0 0.2 0.2 {}
T {Input tie (tie high: both gates of stage 1 on bb_n, the junction pair out of the loop)} -100 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MTS w=6u l=0.13u ng=2 model=sg13_lv_pmos spiceprefix=X as=1.14p ad=2.04p ps=6.76u pd=13.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 280 0 0 {name=l61 sig_type=std_logic lab=bb_p}
C {devices/lab_pin.sym} -20 250 0 1 {name=l62 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 20 220 0 0 {name=l63 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 250 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MTSD w=6u l=0.13u ng=2 model=sg13_lv_pmos spiceprefix=X as=1.14p ad=2.04p ps=6.76u pd=13.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 280 0 0 {name=l65 sig_type=std_logic lab=bb_n}
C {devices/lab_pin.sym} 180 250 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 220 0 0 {name=l67 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 220 250 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MTH w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 430 0 0 {name=l69 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} -20 400 0 1 {name=l70 sig_type=std_logic lab=tie_inv}
C {devices/lab_pin.sym} 20 370 0 0 {name=l71 sig_type=std_logic lab=bb_n}
C {devices/lab_pin.sym} 20 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MTHD w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 430 0 0 {name=l73 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 180 400 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 370 0 0 {name=l75 sig_type=std_logic lab=bb_p}
C {devices/lab_pin.sym} 220 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {MTS: PMOS, because bb sits at 0.7 to 0.8 V, where an NMOS with its gate at 1.08 V barely conducts. 6u x 0.13u is about 1 kohm at slow_cold and adds about 5 fF to the gate. It only drives the gate, so it carries no DC current} -140 300 0 0 0.2 0.2 {}
T {MTSD and MTHD: always on and always off, so gate_n carries the same switch loads as gate_p} -140 330 0 0 0.2 0.2 {}
T {MTH: only holds the gate at bb_n while tie is high, so minimum width, which also keeps its leakage low when off} -140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MTIP w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 220 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 250 0 1 {name=l54 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 420 280 0 0 {name=l55 sig_type=std_logic lab=tie_inv}
C {devices/lab_pin.sym} 420 250 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MTIN w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 320 0 0 {name=l57 sig_type=std_logic lab=tie_inv}
C {devices/lab_pin.sym} 380 350 0 1 {name=l58 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 420 380 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 350 0 0 {name=l60 sig_type=std_logic lab=vss}
T {MTIP/MTIN: tie inverter, minimum size, drives only the switch gate} 360 410 0 0 0.2 0.2 {}
