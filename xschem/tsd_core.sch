v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -620 10 -620 30 {lab=ENX}
N -680 -20 -660 -20 {lab=EN}
N -620 -70 -620 -50 {lab=VDD}
N -620 -20 -560 -20 {lab=VDD}
N -620 30 -620 50 {lab=ENX}
N -680 80 -660 80 {lab=EN}
N -620 110 -620 130 {lab=VSS}
N -620 80 -560 80 {lab=VSS}
N -620 330 -620 350 {lab=RSELX}
N -680 300 -660 300 {lab=RSEL}
N -620 250 -620 270 {lab=VDD}
N -620 300 -560 300 {lab=VDD}
N -620 350 -620 370 {lab=RSELX}
N -680 400 -660 400 {lab=RSEL}
N -620 430 -620 450 {lab=RSELN}
N -620 400 -560 400 {lab=VSS}
N -260 -270 -260 -250 {lab=DS}
N -320 -300 -300 -300 {lab=VPB}
N -260 -350 -260 -330 {lab=VDD}
N -260 -300 -200 -300 {lab=VDD}
N -260 -170 -260 -150 {lab=VB}
N -320 -200 -300 -200 {lab=VPC}
N -260 -250 -260 -230 {lab=DS}
N -260 -200 -200 -200 {lab=VDD}
N 100 -270 100 -250 {lab=DH}
N 40 -300 60 -300 {lab=VPB}
N 100 -350 100 -330 {lab=VDD}
N 100 -300 160 -300 {lab=VDD}
N 100 -170 100 -150 {lab=CH}
N 40 -200 60 -200 {lab=VPC}
N 100 -250 100 -230 {lab=DH}
N 100 -200 160 -200 {lab=VDD}
N 100 -70 100 -50 {lab=T1}
N 40 -100 60 -100 {lab=HOTB}
N 100 -150 100 -130 {lab=CH}
N 100 -100 160 -100 {lab=VDD}
N 460 -70 460 -50 {lab=VSS}
N 400 -100 420 -100 {lab=HOT}
N 460 -150 460 -130 {lab=CH}
N 460 -100 520 -100 {lab=VDD}
N 820 -270 820 -250 {lab=DD}
N 760 -300 780 -300 {lab=VPB}
N 820 -350 820 -330 {lab=VDD}
N 820 -300 880 -300 {lab=VDD}
N 820 -170 820 -150 {lab=VA}
N 760 -200 780 -200 {lab=VPC}
N 820 -250 820 -230 {lab=DD}
N 820 -200 880 -200 {lab=VDD}
N 820 -150 820 -130 {lab=VA}
N 760 -100 780 -100 {lab=VA}
N 820 -70 820 -50 {lab=VSS}
N 820 -100 880 -100 {lab=VSS}
N 1160 -350 1160 -330 {lab=VB,RSN[86:75],T1,RSN[73:1]}
N 1160 -270 1160 -250 {lab=RSN[86:75],T1,RSN[73:1],VSS}
N 1180 -70 1180 -50 {lab=VB}
N 1120 -20 1140 -20 {lab=RSELB}
N 1180 10 1180 30 {lab=INP}
N 1180 -20 1240 -20 {lab=VSS}
N 1540 10 1540 30 {lab=VB}
N 1480 -20 1500 -20 {lab=RSELI}
N 1540 -70 1540 -50 {lab=INP}
N 1540 -20 1600 -20 {lab=VDD}
N 1180 80 1180 100 {lab=T1}
N 1120 130 1140 130 {lab=RSELI}
N 1180 160 1180 180 {lab=INP}
N 1180 130 1240 130 {lab=VSS}
N 1540 160 1540 180 {lab=T1}
N 1480 130 1500 130 {lab=RSELB}
N 1540 80 1540 100 {lab=INP}
N 1540 130 1600 130 {lab=VDD}
N 1960 -370 1960 -350 {lab=INP}
N 1960 -290 1960 -270 {lab=VSS}
N 2200 -370 2200 -350 {lab=VA}
N 2200 -290 2200 -270 {lab=VSS}
N 1940 -60 1960 -60 {lab=VDD}
N 1940 -40 1960 -40 {lab=VSS}
N 1940 -20 1960 -20 {lab=ENB}
N 1940 0 1960 0 {lab=INP}
N 1940 20 1960 20 {lab=VA}
N 1940 40 1960 40 {lab=VPB}
N 1940 60 1960 60 {lab=VPC}
N 2200 0 2220 0 {lab=HOT}
N -260 290 -260 310 {lab=RDY}
N -320 260 -300 260 {lab=VPB}
N -260 210 -260 230 {lab=VDD}
N -260 260 -200 260 {lab=VDD}
N -260 310 -260 330 {lab=RDY}
N -320 360 -300 360 {lab=ENB}
N -260 390 -260 410 {lab=VSS}
N -260 360 -200 360 {lab=VSS}
N 0 260 0 280 {lab=RDY}
N 0 340 0 360 {lab=VSS}
N 300 290 300 310 {lab=HOLD}
N 240 260 260 260 {lab=RDY}
N 300 210 300 230 {lab=VDD}
N 300 260 360 260 {lab=VDD}
N 300 310 300 330 {lab=HOLD}
N 240 360 260 360 {lab=RDY}
N 300 390 300 410 {lab=VSS}
N 300 360 360 360 {lab=VSS}
N 660 310 660 330 {lab=HOT}
N 600 360 620 360 {lab=HOLD}
N 660 390 660 410 {lab=VSS}
N 660 360 720 360 {lab=VSS}
N 1180 410 1180 430 {lab=TSD_N}
N 1120 380 1140 380 {lab=HOT}
N 1180 330 1180 350 {lab=VDD}
N 1180 380 1240 380 {lab=VDD}
N 1180 430 1180 450 {lab=TSD_N}
N 1120 480 1140 480 {lab=HOT}
N 1180 510 1180 530 {lab=VSS}
N 1180 480 1240 480 {lab=VSS}
T {ports} -720 -460 0 0 0.4 0.4 {}
C {iopin.sym} -640 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -640 -310 0 0 {name=p4 lab=RSEL}
C {iopin.sym} -640 -280 0 0 {name=p5 lab=VPB}
C {ipin.sym} -640 -250 0 0 {name=p6 lab=VPC}
C {ipin.sym} -640 -190 0 0 {name=p8 lab=STARTUP}
C {opin.sym} -640 -220 0 0 {name=p7 lab=TSD_N}
T {enable buffer} -720 -130 0 0 0.4 0.4 {}
T {long first stage: it switches near vdd/2 and draws
under 0.5 ua with an input at 0.3 or 0.7 vdd} -720 -95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -20 0 0 {name=MEPI l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -620 30 0 1 {name=l1 sig_type=std_logic lab=ENX}
C {lab_pin.sym} -680 -20 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -620 -70 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 -20 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 80 0 0 {name=MENI l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 80 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} -620 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 80 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {range buffer} -720 190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 300 0 0 {name=MRPI l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -620 350 0 1 {name=l8 sig_type=std_logic lab=RSELX}
C {lab_pin.sym} -680 300 0 0 {name=l9 sig_type=std_logic lab=RSEL}
C {lab_pin.sym} -620 250 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 400 0 0 {name=MRNI l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 400 0 0 {name=l12 sig_type=std_logic lab=RSEL}
C {lab_pin.sym} -620 450 0 1 {name=l13 sig_type=std_logic lab=RSELN}
C {lab_pin.sym} -560 400 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {sense leg, 2 units} -360 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -300 0 0 {name=MPS[1:0] l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -250 0 1 {name=l15 sig_type=std_logic lab=DS}
C {lab_pin.sym} -320 -300 0 0 {name=l16 sig_type=std_logic lab=VPB}
C {lab_pin.sym} -260 -350 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -200 0 0 {name=MPSC[1:0] l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -150 0 1 {name=l19 sig_type=std_logic lab=VB}
C {lab_pin.sym} -320 -200 0 0 {name=l20 sig_type=std_logic lab=VPC}
C {lab_pin.sym} -200 -200 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {hysteresis leg} 0 -460 0 0 0.4 0.4 {}
C {param.sym} 0 -400 0 0 {name=s1 value="w_hysteresis=2.95u"}
T {w 2.95u against 2 x 10u: k about 15 % of the sense current} 0 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -300 0 0 {name=MPH l=10u w=\{w_hysteresis\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -250 0 1 {name=l22 sig_type=std_logic lab=DH}
C {lab_pin.sym} 40 -300 0 0 {name=l23 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 100 -350 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -300 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -200 0 0 {name=MPHC l=2u w=\{w_hysteresis\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l26 sig_type=std_logic lab=CH}
C {lab_pin.sym} 40 -200 0 0 {name=l27 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 160 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -100 0 0 {name=MPHS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -50 0 1 {name=l29 sig_type=std_logic lab=T1}
C {lab_pin.sym} 40 -100 0 0 {name=l30 sig_type=std_logic lab=HOTB}
C {lab_pin.sym} 160 -100 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -100 0 0 {name=MPHD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -100 0 0 {name=l33 sig_type=std_logic lab=HOT}
C {lab_pin.sym} 460 -150 0 1 {name=l34 sig_type=std_logic lab=CH}
C {lab_pin.sym} 520 -100 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {into t1 while hot, else to vss. fed in at t1,
at rsel high the compared voltage rises by ih/is,
at rsel low by t1/vb of that} 0 -40 0 0 0.25 0.25 {}
T {diode leg, 1 unit} 720 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPD l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 1 {name=l36 sig_type=std_logic lab=DD}
C {lab_pin.sym} 760 -300 0 0 {name=l37 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 820 -350 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPDC l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l40 sig_type=std_logic lab=VA}
C {lab_pin.sym} 760 -200 0 0 {name=l41 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 880 -200 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 0 {name=QA[15:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 760 -100 0 0 {name=l43 sig_type=std_logic lab=VA}
C {lab_pin.sym} 820 -50 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -100 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {16 units, as q1} 720 -40 0 0 0.25 0.25 {}
T {ptat string} 1080 -460 0 0 0.4 0.4 {}
T {87 units, t1 74 units above vss, both set
from the typical sweep. node rsn[k] is k units above vss} 1080 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1160 -300 0 0 {name=RS[86:0] w=1u l=7u model=rppd body=VSS spiceprefix=X b=0 m=1 value=1.88k}
C {lab_pin.sym} 1160 -350 0 1 {name=l46 sig_type=std_logic lab=VB,RSN[86:75],T1,RSN[73:1]}
C {lab_pin.sym} 1160 -250 0 1 {name=l47 sig_type=std_logic lab=RSN[86:75],T1,RSN[73:1],VSS}
T {range select} 1080 -160 0 0 0.4 0.4 {}
T {rsel low passes vb, high passes t1. no dc current
flows, so small gates add no error} 1080 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -20 0 0 {name=MT0N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -70 0 1 {name=l48 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1120 -20 0 0 {name=l49 sig_type=std_logic lab=RSELB}
C {lab_pin.sym} 1180 30 0 1 {name=l50 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1240 -20 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -20 0 0 {name=MT0P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 30 0 1 {name=l52 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1480 -20 0 0 {name=l53 sig_type=std_logic lab=RSELI}
C {lab_pin.sym} 1540 -70 0 1 {name=l54 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1600 -20 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 130 0 0 {name=MT1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 80 0 1 {name=l56 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1120 130 0 0 {name=l57 sig_type=std_logic lab=RSELI}
C {lab_pin.sym} 1180 180 0 1 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1240 130 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 130 0 0 {name=MT1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 180 0 1 {name=l60 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1480 130 0 0 {name=l61 sig_type=std_logic lab=RSELB}
C {lab_pin.sym} 1540 80 0 1 {name=l62 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1600 130 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {input filters} 1880 -460 0 0 0.4 0.4 {}
T {time constants within 2x of each other:
about 80 ns at inp, 65 ns at va} 1880 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1960 -320 0 0 {name=CINP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -370 0 1 {name=l64 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1960 -270 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 -320 0 0 {name=CVA model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -370 0 1 {name=l66 sig_type=std_logic lab=VA}
C {lab_pin.sym} 2200 -270 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {comparator} 1880 -160 0 0 0.4 0.4 {}
C {tsd_comp.sym} 2080 0 0 0 {name=XCOMP}
C {lab_pin.sym} 1940 -60 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 -40 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -20 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1940 0 0 0 {name=l71 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1940 20 0 0 {name=l72 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1940 40 0 0 {name=l73 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1940 60 0 0 {name=l74 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2220 0 0 1 {name=l75 sig_type=std_logic lab=HOT}
T {power-up hold} -360 110 0 0 0.4 0.4 {}
T {hot is held low until rdy charges after en or a supply ramp.
mrdp carries about 50 na, so hot is held for about 10 us,
past the settling of the start-up overshoot on vb} -360 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 260 0 0 {name=MRDP l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 310 0 1 {name=l76 sig_type=std_logic lab=RDY}
C {lab_pin.sym} -320 260 0 0 {name=l77 sig_type=std_logic lab=VPB}
C {lab_pin.sym} -260 210 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 260 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 360 0 0 {name=MRDR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 360 0 0 {name=l80 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -260 410 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 360 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 310 0 0 {name=CRDY model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 260 0 1 {name=l83 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 0 360 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 260 0 0 {name=MHP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l85 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 240 260 0 0 {name=l86 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 300 210 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 260 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {mhp is weak: rdy crosses the
threshold slowly, so this limits
the shoot-through to about 0.5 ua} 440 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 360 0 0 {name=MHN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 360 0 0 {name=l89 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 300 410 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 360 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 360 0 0 {name=MHOLD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 310 0 1 {name=l92 sig_type=std_logic lab=HOT}
C {lab_pin.sym} 600 360 0 0 {name=l93 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 660 410 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {output} 1080 260 0 0 0.4 0.4 {}
T {drives up to 2 pf and 1 ua on tsd_n} 1080 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 380 0 0 {name=MOP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 1 {name=l96 sig_type=std_logic lab=TSD_N}
C {lab_pin.sym} 1120 380 0 0 {name=l97 sig_type=std_logic lab=HOT}
C {lab_pin.sym} 1180 330 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 380 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 480 0 0 {name=MON l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 480 0 0 {name=l100 sig_type=std_logic lab=HOT}
C {lab_pin.sym} 1180 530 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 480 0 1 {name=l102 sig_type=std_logic lab=VSS}
N -260 510 -260 530 {lab=RDY}
N -320 560 -300 560 {lab=STARTUP}
N -260 590 -260 610 {lab=VSS}
N -260 560 -200 560 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 560 0 0 {name=MRDS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -260 510 0 1 {name=l117 sig_type=std_logic lab=RDY}
C {lab_pin.sym} -320 560 0 0 {name=l118 sig_type=std_logic lab=STARTUP}
C {lab_pin.sym} -260 610 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 560 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {rdy is held at 0 while the bias core is not running,
so a supply dropout that stops the core restarts the hold} -160 540 0 0 0.25 0.25 {}
C {iopin.sym} -640 -160 0 0 {name=p9 lab=E2}
C {opin.sym} -640 -130 0 0 {name=p10 lab=X1}
T {enable buffer, rail to rail} -720 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 560 0 0 {name=MEPR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -620 510 -620 530 {lab=VDD}
N -680 560 -660 560 {lab=ENX}
N -620 590 -620 610 {lab=ENI}
N -620 560 -560 560 {lab=VDD}
C {lab_pin.sym} -620 510 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 560 0 0 {name=l122 sig_type=std_logic lab=ENX}
C {lab_pin.sym} -620 610 0 1 {name=l123 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -560 560 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 680 0 0 {name=MENR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -620 630 -620 650 {lab=ENI}
N -680 680 -660 680 {lab=ENX}
N -620 710 -620 730 {lab=VSS}
N -620 680 -560 680 {lab=VSS}
C {lab_pin.sym} -620 630 0 1 {name=l125 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -680 680 0 0 {name=l126 sig_type=std_logic lab=ENX}
C {lab_pin.sym} -620 730 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 680 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 820 0 0 {name=MEPB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -620 770 -620 790 {lab=VDD}
N -680 820 -660 820 {lab=ENI}
N -620 850 -620 870 {lab=ENB}
N -620 820 -560 820 {lab=VDD}
C {lab_pin.sym} -620 770 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 820 0 0 {name=l130 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -620 870 0 1 {name=l131 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -560 820 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 940 0 0 {name=MENB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -620 890 -620 910 {lab=ENB}
N -680 940 -660 940 {lab=ENI}
N -620 970 -620 990 {lab=VSS}
N -620 940 -560 940 {lab=VSS}
C {lab_pin.sym} -620 890 0 1 {name=l133 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -680 940 0 0 {name=l134 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -620 990 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 940 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -380 0 0 {name=MP2 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1460 -430 1460 -410 {lab=VDD}
N 1400 -380 1420 -380 {lab=VPB}
N 1460 -350 1460 -330 {lab=D2}
N 1460 -380 1520 -380 {lab=VDD}
C {lab_pin.sym} 1460 -430 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -380 0 0 {name=l138 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1460 -330 0 1 {name=l139 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 -380 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -260 0 0 {name=MPC2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1460 -310 1460 -290 {lab=D2}
N 1400 -260 1420 -260 {lab=VPC}
N 1460 -230 1460 -210 {lab=VPB}
N 1460 -260 1520 -260 {lab=VDD}
C {lab_pin.sym} 1460 -310 0 1 {name=l141 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1400 -260 0 0 {name=l142 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1460 -210 0 1 {name=l143 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1520 -260 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {reference leg} 1400 -460 0 0 0.4 0.4 {}
T {mp2 sets i2 into r1 at e2.
r1 shares the string's array} 1560 -420 0 0 0.25 0.25 {}
N 1300 -350 1300 -330 {lab=E2,R1N[49:1]}
N 1300 -270 1300 -250 {lab=R1N[49:1],VSS}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=R1[49:0] w=1u l=7u model=rppd body=VSS spiceprefix=X b=0 m=1 value=1.88k}
C {lab_pin.sym} 1300 -350 0 1 {name=l145 sig_type=std_logic lab=E2,R1N[49:1]}
C {lab_pin.sym} 1300 -250 0 1 {name=l146 sig_type=std_logic lab=R1N[49:1],VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 560 0 0 {name=MCH l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 510 660 530 {lab=VSS}
N 600 560 620 560 {lab=HOT}
N 660 590 660 610 {lab=VSS}
N 660 560 720 560 {lab=VSS}
C {lab_pin.sym} 660 510 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 560 0 0 {name=l148 sig_type=std_logic lab=HOT}
C {lab_pin.sym} 660 610 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 560 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {gate capacitance on hot: a supply return couples
m6's drain towards vdd before the hold restarts} 720 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 1100 0 0 {name=MRPR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -620 1050 -620 1070 {lab=VDD}
N -680 1100 -660 1100 {lab=RSELX}
N -620 1130 -620 1150 {lab=RSELI}
N -620 1100 -560 1100 {lab=VDD}
C {lab_pin.sym} -620 1050 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 1100 0 0 {name=l152 sig_type=std_logic lab=RSELX}
C {lab_pin.sym} -620 1150 0 1 {name=l153 sig_type=std_logic lab=RSELI}
C {lab_pin.sym} -560 1100 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 1220 0 0 {name=MRNR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -620 1170 -620 1190 {lab=RSELI}
N -680 1220 -660 1220 {lab=RSELX}
N -620 1250 -620 1270 {lab=VSS}
N -620 1220 -560 1220 {lab=VSS}
C {lab_pin.sym} -620 1170 0 1 {name=l155 sig_type=std_logic lab=RSELI}
C {lab_pin.sym} -680 1220 0 0 {name=l156 sig_type=std_logic lab=RSELX}
C {lab_pin.sym} -620 1270 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 1220 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 1360 0 0 {name=MRPB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -620 1310 -620 1330 {lab=VDD}
N -680 1360 -660 1360 {lab=RSELI}
N -620 1390 -620 1410 {lab=RSELB}
N -620 1360 -560 1360 {lab=VDD}
C {lab_pin.sym} -620 1310 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 1360 0 0 {name=l160 sig_type=std_logic lab=RSELI}
C {lab_pin.sym} -620 1410 0 1 {name=l161 sig_type=std_logic lab=RSELB}
C {lab_pin.sym} -560 1360 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 1480 0 0 {name=MRNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -620 1430 -620 1450 {lab=RSELB}
N -680 1480 -660 1480 {lab=RSELI}
N -620 1510 -620 1530 {lab=VSS}
N -620 1480 -560 1480 {lab=VSS}
C {lab_pin.sym} -620 1430 0 1 {name=l163 sig_type=std_logic lab=RSELB}
C {lab_pin.sym} -680 1480 0 0 {name=l164 sig_type=std_logic lab=RSELI}
C {lab_pin.sym} -620 1530 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 1480 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {range buffer, rail to rail} -720 1040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1100 0 0 {name=MRPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -380 1050 -380 1070 {lab=VDD}
N -440 1100 -420 1100 {lab=ENI}
N -380 1130 -380 1150 {lab=RSELX}
N -380 1100 -320 1100 {lab=VDD}
C {lab_pin.sym} -380 1050 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 1100 0 0 {name=l168 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -380 1150 0 1 {name=l169 sig_type=std_logic lab=RSELX}
C {lab_pin.sym} -320 1100 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1220 0 0 {name=MRNE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -380 1170 -380 1190 {lab=RSELN}
N -440 1220 -420 1220 {lab=ENI}
N -380 1250 -380 1270 {lab=VSS}
N -380 1220 -320 1220 {lab=VSS}
C {lab_pin.sym} -380 1170 0 1 {name=l171 sig_type=std_logic lab=RSELN}
C {lab_pin.sym} -440 1220 0 0 {name=l172 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -380 1270 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 1220 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {en low holds rselx high and opens the
first stage, so a mid-level rsel draws nothing} -440 1280 0 0 0.25 0.25 {}
T {bias core mirror} 1400 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 380 0 0 {name=MP1[7:0] l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1460 330 1460 350 {lab=VDD}
N 1400 380 1420 380 {lab=VPB}
N 1460 410 1460 430 {lab=D1}
N 1460 380 1520 380 {lab=VDD}
C {lab_pin.sym} 1460 330 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 380 0 0 {name=l177 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1460 430 0 1 {name=l178 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1520 380 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 500 0 0 {name=MPC1[7:0] l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1460 450 1460 470 {lab=D1}
N 1400 500 1420 500 {lab=VPC}
N 1460 530 1460 550 {lab=X1}
N 1460 500 1520 500 {lab=VDD}
C {lab_pin.sym} 1460 450 0 1 {name=l180 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1400 500 0 0 {name=l181 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1460 550 0 1 {name=l182 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1520 500 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {8 units for q1's 8 i2, in the row of mp2, so the
8:1 ratio that sets the pair's current density
is interdigitated. x1 returns to mn1 in tsd_bias} 1560 340 0 0 0.25 0.25 {}
T {hysteresis switch drive} 1080 600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 720 0 0 {name=MHIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1180 670 1180 690 {lab=VDD}
N 1120 720 1140 720 {lab=HOT}
N 1180 750 1180 770 {lab=HOTB}
N 1180 720 1240 720 {lab=VDD}
C {lab_pin.sym} 1180 670 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 720 0 0 {name=l185 sig_type=std_logic lab=HOT}
C {lab_pin.sym} 1180 770 0 1 {name=l186 sig_type=std_logic lab=HOTB}
C {lab_pin.sym} 1240 720 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 820 0 0 {name=MHIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 770 1180 790 {lab=HOTB}
N 1120 820 1140 820 {lab=HOT}
N 1180 850 1180 870 {lab=VSS}
N 1180 820 1240 820 {lab=VSS}
C {lab_pin.sym} 1120 820 0 0 {name=l189 sig_type=std_logic lab=HOT}
C {lab_pin.sym} 1180 870 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 820 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {mphs is driven from hot inside the core, so
nothing hung on tsd_n enters the hysteresis loop} 1280 700 0 0 0.25 0.25 {}
T {supply dip} 1700 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 680 0 0 {name=MSTD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1800 630 1800 650 {lab=VDD}
N 1740 680 1760 680 {lab=VDD}
N 1800 710 1800 730 {lab=STORED}
N 1800 680 1860 680 {lab=VSS}
C {lab_pin.sym} 1800 630 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 680 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 730 0 1 {name=l194 sig_type=std_logic lab=STORED}
C {lab_pin.sym} 1860 680 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 820 0 0 {name=MCST[2:0] l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1800 770 1800 790 {lab=VSS}
N 1740 820 1760 820 {lab=STORED}
N 1800 850 1800 870 {lab=VSS}
N 1800 820 1860 820 {lab=VSS}
C {lab_pin.sym} 1800 770 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 820 0 0 {name=l197 sig_type=std_logic lab=STORED}
C {lab_pin.sym} 1800 870 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 820 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 680 0 0 {name=MDIPP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2080 630 2080 650 {lab=STORED}
N 2020 680 2040 680 {lab=VDD}
N 2080 710 2080 730 {lab=DIP}
N 2080 680 2140 680 {lab=STORED}
C {lab_pin.sym} 2080 630 0 1 {name=l200 sig_type=std_logic lab=STORED}
C {lab_pin.sym} 2020 680 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 730 0 1 {name=l202 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 2140 680 0 1 {name=l203 sig_type=std_logic lab=STORED}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 780 0 0 {name=MDIPN l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 730 2080 750 {lab=DIP}
N 2020 780 2040 780 {lab=VDD}
N 2080 810 2080 830 {lab=VSS}
N 2080 780 2140 780 {lab=VSS}
C {lab_pin.sym} 2020 780 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 830 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 780 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 920 0 0 {name=MRDD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 870 2080 890 {lab=RDY}
N 2020 920 2040 920 {lab=DIP}
N 2080 950 2080 970 {lab=VSS}
N 2080 920 2140 920 {lab=VSS}
C {lab_pin.sym} 2080 870 0 1 {name=l207 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2020 920 0 0 {name=l208 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 2080 970 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 920 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {stored sits a threshold below vdd and holds on
300 um2 of gate when vdd falls. mdipn is weak, so
mdipp raises dip once vdd is a pmos threshold below
stored, and mrdd empties rdy: a dip that can starve
the bias lines restarts the power-up hold whether or
not the core current stops. a 300 mv step within the
supply range leaves dip below 0.2 v} 2200 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 540 0 0 {name=MHB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 300 490 300 510 {lab=VDD}
N 240 540 260 540 {lab=HOLD}
N 300 570 300 590 {lab=VDD}
N 300 540 360 540 {lab=VDD}
C {lab_pin.sym} 300 490 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 540 0 0 {name=l212 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 300 590 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 540 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {mhb lifts hold with the supply while rdy is empty,
so the hold acts on the supply's return. mhn holds
hold down against it once rdy has charged} 400 640 0 0 0.25 0.25 {}
