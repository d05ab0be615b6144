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
N -260 -150 -260 -130 {lab=X1}
N -320 -100 -300 -100 {lab=X1}
N -260 -70 -260 -50 {lab=VBN}
N -260 -100 -200 -100 {lab=VSS}
N -260 -50 -260 -30 {lab=VBN}
N -320 0 -300 0 {lab=VBN}
N -260 30 -260 50 {lab=VSS}
N -260 0 -200 0 {lab=VSS}
N 80 -150 80 -130 {lab=VPB}
N 20 -100 40 -100 {lab=X1}
N 80 -70 80 -50 {lab=C2}
N 80 -100 140 -100 {lab=VSS}
N 80 -50 80 -30 {lab=C2}
N 20 0 40 0 {lab=VBN}
N 80 30 80 50 {lab=E2}
N 80 0 140 0 {lab=VSS}
N 980 -170 980 -150 {lab=VNB}
N 920 -200 940 -200 {lab=VPB}
N 980 -250 980 -230 {lab=VDD}
N 980 -200 1040 -200 {lab=VDD}
N 980 -150 980 -130 {lab=VNB}
N 920 -100 940 -100 {lab=VNB}
N 980 -70 980 -50 {lab=VSS}
N 980 -100 1040 -100 {lab=VSS}
N 1320 -170 1320 -150 {lab=VPC}
N 1260 -200 1280 -200 {lab=VPC}
N 1320 -250 1320 -230 {lab=VS}
N 1320 -200 1380 -200 {lab=VDD}
N 1320 -150 1320 -130 {lab=VPC}
N 1260 -100 1280 -100 {lab=VNB}
N 1320 -70 1320 -50 {lab=VSS}
N 1320 -100 1380 -100 {lab=VSS}
N 980 190 980 210 {lab=STARTUP}
N 920 160 940 160 {lab=ENB}
N 980 110 980 130 {lab=VDD}
N 980 160 1040 160 {lab=VDD}
N 980 210 980 230 {lab=STARTUP}
N 920 260 940 260 {lab=VNB}
N 980 290 980 310 {lab=VSS}
N 980 260 1040 260 {lab=VSS}
N 1320 210 1320 230 {lab=STARTUP}
N 1260 260 1280 260 {lab=ENB}
N 1320 290 1320 310 {lab=VSS}
N 1320 260 1380 260 {lab=VSS}
N 1320 60 1320 80 {lab=VPB}
N 1260 110 1280 110 {lab=STARTUP}
N 1320 140 1320 160 {lab=X1}
N 1320 110 1380 110 {lab=VSS}
N 1780 -310 1780 -290 {lab=VPB}
N 1720 -340 1740 -340 {lab=ENI}
N 1780 -390 1780 -370 {lab=VDD}
N 1780 -340 1840 -340 {lab=VDD}
N 1780 -230 1780 -210 {lab=X1}
N 1720 -180 1740 -180 {lab=ENB}
N 1780 -150 1780 -130 {lab=VSS}
N 1780 -180 1840 -180 {lab=VSS}
N 2120 -230 2120 -210 {lab=VBN}
N 2060 -180 2080 -180 {lab=ENB}
N 2120 -150 2120 -130 {lab=VSS}
N 2120 -180 2180 -180 {lab=VSS}
N 1780 -80 1780 -60 {lab=VNB}
N 1720 -30 1740 -30 {lab=ENB}
N 1780 0 1780 20 {lab=VSS}
N 1780 -30 1840 -30 {lab=VSS}
N 2120 -80 2120 -60 {lab=VPC}
N 2060 -30 2080 -30 {lab=ENB}
N 2120 0 2120 20 {lab=VSS}
N 2120 -30 2180 -30 {lab=VSS}
N 1800 150 1800 170 {lab=VPB}
N 1800 230 1800 250 {lab=VDD}
N 2040 150 2040 170 {lab=VPC}
N 2040 230 2040 250 {lab=VDD}
T {ports} -720 -460 0 0 0.4 0.4 {}
C {iopin.sym} -640 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -640 -310 0 0 {name=p4 lab=VPB}
C {opin.sym} -640 -280 0 0 {name=p5 lab=VPC}
C {opin.sym} -640 -250 0 0 {name=p6 lab=STARTUP}
C {iopin.sym} -640 -220 0 0 {name=p7 lab=E2}
C {ipin.sym} -640 -190 0 0 {name=p8 lab=X1}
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
T {ptat core} -360 -460 0 0 0.4 0.4 {}
C {lab_pin.sym} -260 -150 0 1 {name=l12 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -100 0 0 {name=MN1[7:0] l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l15 sig_type=std_logic lab=X1}
C {lab_pin.sym} -260 -50 0 1 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -200 -100 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -280 0 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -320 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -260 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -100 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 0 {name=l28 sig_type=std_logic lab=X1}
C {lab_pin.sym} 80 -50 0 1 {name=l29 sig_type=std_logic lab=C2}
C {lab_pin.sym} 140 -100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 60 0 0 0 {name=Q2[63:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 0 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 50 0 1 {name=l32 sig_type=std_logic lab=E2}
C {lab_pin.sym} 140 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {x1 is fed by mp1 and its cascode, 8 units beside
mp2 in tsd_core's mirror row, so the 8:1 ratio of
the pair's currents lies in one drawn row} 280 -340 0 0 0.25 0.25 {}
T {mn2 drives vpb, the gate line of that row} 280 -240 0 0 0.25 0.25 {}
T {mn1 holds c2 near vbe1, mn2 cascodes q2.
8 units of mn1 at 1 ua each match the
current density of mn2} 280 -140 0 0 0.25 0.25 {}
T {q1 at 8 ua, q2 at 1 ua in 4x the area: density 32,
about 16 na a q2 unit, so the substrate leakage of q2
is half the share it had with 128 units at 8 na.
16 units in q1 average the kit's 10 % spread of is} 280 -40 0 0 0.25 0.25 {}
T {selft=0: self-heating stalls the solver
and is negligible at these currents} 280 30 0 0 0.25 0.25 {}
T {e2 leaves for r1 in tsd_core, where it
shares one array with the string} 280 120 0 0 0.25 0.25 {}
T {cascode bias vpc} 880 -460 0 0 0.4 0.4 {}
T {mpv has a quarter of the unit's w/l, so its
vsg is about 2 vov above the mirror's} 880 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP3 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -150 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 920 -200 0 0 {name=l37 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 980 -250 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -200 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {no cascode here: a cascode on its own vpc
lets vpc near vdd hold every cascode off} 1060 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 0 {name=l40 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 980 -50 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MPV l=20u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l43 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1260 -200 0 0 {name=l44 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1320 -250 0 1 {name=l45 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1380 -200 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -100 0 0 {name=l47 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1320 -50 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {start-up} 880 0 0 0 0.4 0.4 {}
T {startup is high until vnb carries current, and the core
uses it to restart its power-up hold. msp is weak,
well below the msn sink at half current.} 880 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 160 0 0 {name=MSP l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l50 sig_type=std_logic lab=STARTUP}
C {lab_pin.sym} 920 160 0 0 {name=l51 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 110 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 160 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MSN l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 260 0 0 {name=l54 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 980 310 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 260 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 260 0 0 {name=MSD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l57 sig_type=std_logic lab=STARTUP}
C {lab_pin.sym} 1260 260 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 310 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 260 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 110 0 0 {name=MS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 60 0 1 {name=l61 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1260 110 0 0 {name=l62 sig_type=std_logic lab=STARTUP}
C {lab_pin.sym} 1320 160 0 1 {name=l63 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1380 110 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {injects from
vpb into x1} 1440 110 0 0 0.25 0.25 {}
T {shutdown} 1680 -460 0 0 0.4 0.4 {}
T {small switches, they only hold nodes with en low} 1680 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -340 0 0 {name=MEN l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -290 0 1 {name=l65 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1720 -340 0 0 {name=l66 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1780 -390 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -340 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -180 0 0 {name=MEX l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 1 {name=l69 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1720 -180 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1780 -130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -180 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -180 0 0 {name=MEB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l73 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2060 -180 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 -130 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -180 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -30 0 0 {name=MEV l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -80 0 1 {name=l77 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1720 -30 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1780 20 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -30 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -30 0 0 {name=MEC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -80 0 1 {name=l81 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2060 -30 0 0 {name=l82 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 20 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -30 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {gate line decoupling} 1680 80 0 0 0.4 0.4 {}
T {tied to vdd, so vsg holds through supply steps} 1680 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CDB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 150 0 1 {name=l85 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1800 250 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2040 200 0 0 {name=CDC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 150 0 1 {name=l87 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2040 250 0 1 {name=l88 sig_type=std_logic lab=VDD}
N -480 10 -480 30 {lab=ENI}
N -540 -20 -520 -20 {lab=ENX}
N -480 -70 -480 -50 {lab=VDD}
N -480 -20 -420 -20 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -20 0 0 {name=MEPR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 30 0 1 {name=l95 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -540 -20 0 0 {name=l96 sig_type=std_logic lab=ENX}
C {lab_pin.sym} -480 -70 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -20 0 1 {name=l98 sig_type=std_logic lab=VDD}
N -480 130 -480 150 {lab=VSS}
N -540 100 -520 100 {lab=ENX}
N -480 50 -480 70 {lab=ENI}
N -480 100 -420 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 100 0 0 {name=MENR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 150 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 100 0 0 {name=l100 sig_type=std_logic lab=ENX}
C {lab_pin.sym} -480 50 0 1 {name=l101 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -420 100 0 1 {name=l102 sig_type=std_logic lab=VSS}
N -620 250 -620 270 {lab=ENB}
N -680 220 -660 220 {lab=ENI}
N -620 170 -620 190 {lab=VDD}
N -620 220 -560 220 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 220 0 0 {name=MEPB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -620 270 0 1 {name=l103 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -680 220 0 0 {name=l104 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -620 170 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 220 0 1 {name=l106 sig_type=std_logic lab=VDD}
N -620 370 -620 390 {lab=VSS}
N -680 340 -660 340 {lab=ENI}
N -620 290 -620 310 {lab=ENB}
N -620 340 -560 340 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 340 0 0 {name=MENB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -620 390 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 340 0 0 {name=l108 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -620 290 0 1 {name=l109 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -560 340 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 1320 -300 1320 -280 {lab=VS}
N 1260 -330 1280 -330 {lab=ENB}
N 1320 -380 1320 -360 {lab=VDD}
N 1320 -330 1380 -330 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -330 0 0 {name=MPVE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l111 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1260 -330 0 0 {name=l112 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 -380 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -330 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {three stages, so that enb and eni reach the rails
when the en pin sits between 0.7 vdd and vdd} -720 380 0 0 0.25 0.25 {}
T {mpve opens the vpc leg while mec holds vpc low} 1440 -340 0 0 0.25 0.25 {}
C {lab_pin.sym} 80 -150 0 1 {name=l25 sig_type=std_logic lab=VPB}
