v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -270 -260 -250 {lab=DT}
N -320 -300 -300 -300 {lab=VPB}
N -260 -350 -260 -330 {lab=VDD}
N -260 -300 -200 -300 {lab=VDD}
N -260 -170 -260 -150 {lab=TAIL}
N -320 -200 -300 -200 {lab=VPC}
N -260 -250 -260 -230 {lab=DT}
N -260 -200 -200 -200 {lab=VDD}
N -260 -70 -260 -50 {lab=N2}
N -320 -100 -300 -100 {lab=INP}
N -260 -150 -260 -130 {lab=TAIL}
N -260 -100 -200 -100 {lab=TAIL}
N 140 -70 140 -50 {lab=N1}
N 80 -100 100 -100 {lab=INN}
N 140 -150 140 -130 {lab=TAIL}
N 140 -100 200 -100 {lab=TAIL}
N -260 -50 -260 -30 {lab=N2}
N -320 0 -300 0 {lab=N1}
N -260 30 -260 50 {lab=VSS}
N -260 0 -200 0 {lab=VSS}
N 140 -50 140 -30 {lab=N1}
N 80 0 100 0 {lab=N1}
N 140 30 140 50 {lab=VSS}
N 140 0 200 0 {lab=VSS}
N 580 -270 580 -250 {lab=OUT}
N 520 -300 540 -300 {lab=VPB}
N 580 -350 580 -330 {lab=VDD}
N 580 -300 640 -300 {lab=VDD}
N 580 -250 580 -230 {lab=OUT}
N 520 -200 540 -200 {lab=N2}
N 580 -170 580 -150 {lab=VSS}
N 580 -200 640 -200 {lab=VSS}
N 940 -250 940 -230 {lab=OUT}
N 880 -200 900 -200 {lab=ENB}
N 940 -170 940 -150 {lab=VSS}
N 940 -200 1000 -200 {lab=VSS}
T {ports} -720 -460 0 0 0.4 0.4 {}
C {iopin.sym} -640 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -340 0 0 {name=p3 lab=ENB}
C {ipin.sym} -640 -310 0 0 {name=p4 lab=INP}
C {ipin.sym} -640 -280 0 0 {name=p5 lab=INN}
C {ipin.sym} -640 -250 0 0 {name=p6 lab=VPB}
C {ipin.sym} -640 -220 0 0 {name=p7 lab=VPC}
C {opin.sym} -640 -190 0 0 {name=p8 lab=OUT}
T {tail and input pair} -360 -460 0 0 0.4 0.4 {}
T {tail is one unit, 1 ua. inputs are two 15 um2 units each
with the n-well on the tail} -360 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -300 0 0 {name=MT l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -250 0 1 {name=l8 sig_type=std_logic lab=DT}
C {lab_pin.sym} -320 -300 0 0 {name=l9 sig_type=std_logic lab=VPB}
C {lab_pin.sym} -260 -350 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -200 0 0 {name=MTC l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -150 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -320 -200 0 0 {name=l13 sig_type=std_logic lab=VPC}
C {lab_pin.sym} -200 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -100 0 0 {name=M1[1:0] l=5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -50 0 1 {name=l15 sig_type=std_logic lab=N2}
C {lab_pin.sym} -320 -100 0 0 {name=l16 sig_type=std_logic lab=INP}
C {lab_pin.sym} -200 -100 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=M2[1:0] l=5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -50 0 1 {name=l18 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 -100 0 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 -150 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 -100 0 1 {name=l21 sig_type=std_logic lab=TAIL}
T {mirror load, two 4/16 units a side, with its
diode on the inn side} 300 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 0 0 0 {name=M4[1:0] l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l22 sig_type=std_logic lab=N1}
C {lab_pin.sym} -260 50 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 0 {name=M3[1:0] l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 140 50 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {second stage} 480 -460 0 0 0.4 0.4 {}
T {m6 is one unit. m5 has twice the w/l of m3,
so no systematic offset at 1 ua. m5 is 2/2 um, not
8/8: its gate was most of n2's capacitance, and n2
must recover from the start-up overdrive within the
hold} 480 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=M6 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 1 {name=l28 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 -300 0 0 {name=l29 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 580 -350 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -200 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -200 0 0 {name=l32 sig_type=std_logic lab=N2}
C {lab_pin.sym} 580 -150 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -200 0 0 {name=MEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -250 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 -200 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 -150 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {out low with en low} 900 -140 0 0 0.25 0.25 {}
