v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
vga_input.sch
VGA input stage, large pair for offset
------------------------------------------------------------------} -840 -560 0 0 0.3 0.3 {}
T {degenerated pair} -280 -380 0 0 0.3 0.3 {}
T {common-mode feedback} 980 -380 0 0 0.3 0.3 {}
T {PMOS load, 11 fingers,
carries the tail current} -380 -225 0 1 0.2 0.2 {}
T {PMOS load, 11 fingers,
carries the tail current} 380 -225 0 0 0.2 0.2 {}
T {Rd/2 differential load,
CM sense} -30 -115 0 1 0.2 0.2 {}
T {input pair, 80 um2 for
offset, common-centroid} -380 35 0 1 0.2 0.2 {}
T {input pair, 80 um2 for
offset, common-centroid} 380 35 0 0 0.2 0.2 {}
T {main triode, Gs over 4 gm
at VG top at ss_hot} 50 125 0 0 0.2 0.2 {}
T {cancelling pair in strong
inversion, its compression
nulls the expansion of M5
below threshold} -40 330 0 1 0.2 0.2 {}
T {second half, 2u/4u in
series sets a1 near 1
with M5 off} 40 330 0 0 0.2 0.2 {}
T {tail, 11 units at NB,
each 2u/2u for matching} -380 535 0 1 0.2 0.2 {}
T {tail, 11 units at NB,
each 2u/2u for matching} 380 535 0 0 0.2 0.2 {}
T {CMFB diode, 2 fingers
against the load fingers} 1320 -225 0 0 0.2 0.2 {}
T {CMFB pair,
CM sense side} 880 35 0 1 0.2 0.2 {}
T {CMFB pair, reference
side drives the diode} 1320 35 0 0 0.2 0.2 {}
T {degenerates the CMFB pair,
sets the CM loop crossover} 1100 195 0 0 0.2 0.2 {hcenter=true}
T {CMFB tail, 2 units} 880 535 0 1 0.2 0.2 {}
T {CMFB tail, 2 units} 1320 535 0 0 0.2 0.2 {}
C {iopin.sym} -840 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} -840 620 0 1 {name=p2 lab=VSS}
C {ipin.sym} -840 20 0 0 {name=p3 lab=INP}
C {ipin.sym} -840 80 0 0 {name=p4 lab=INN}
C {opin.sym} 680 -70 0 0 {name=p5 lab=OUTP}
C {opin.sym} 680 -30 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -840 120 0 0 {name=p7 lab=VG}
C {ipin.sym} -840 160 0 0 {name=p8 lab=VGC}
C {ipin.sym} -840 200 0 0 {name=p9 lab=NB}
C {ipin.sym} -840 240 0 0 {name=p10 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 20 0 0 {name=M1 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 1 {name=M2 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 520 0 1 {name=M3 w=22u l=2u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=M4 w=22u l=2u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 3 0 {name=M5 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 270 3 0 {name=M6 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 270 3 0 {name=M7 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -240 0 0 {name=M8 w=33u l=2u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -240 0 1 {name=M9 w=33u l=2u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 70 -130 1 1 {name=R1 w=0.5e-6 l=25u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -70 -130 1 1 {name=R2 w=0.5e-6 l=25u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=M10 w=6u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 20 0 0 {name=M11 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 20 0 1 {name=M12 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 1 {name=M13 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M14 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 250 3 1 {name=R3 w=0.5e-6 l=300u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -200 0 0 {name=l3 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 -90 0 1 {name=l4 sig_type=std_logic lab=CM}
C {lab_pin.sym} -340 -70 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -200 20 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 20 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 20 0 1 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 170 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 0 230 0 1 {name=l11 sig_type=std_logic lab=SX}
C {lab_pin.sym} -80 170 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 170 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 310 0 1 {name=l14 sig_type=std_logic lab=VGC}
C {lab_pin.sym} -280 420 0 0 {name=l15 sig_type=std_logic lab=SP}
C {lab_pin.sym} 280 420 0 1 {name=l16 sig_type=std_logic lab=SN}
C {lab_pin.sym} 0 560 0 1 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1120 -150 0 0 {name=l21 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1040 20 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 20 0 0 {name=l23 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1160 20 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 20 0 1 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 980 400 0 0 {name=l26 sig_type=std_logic lab=SC1}
C {lab_pin.sym} 1220 400 0 1 {name=l27 sig_type=std_logic lab=SC2}
C {lab_pin.sym} 1100 560 0 0 {name=l30 sig_type=std_logic lab=NB}
N -840 -320 -280 -320 {lab=VDD}
N -280 -320 280 -320 {lab=VDD}
N 280 -320 980 -320 {lab=VDD}
N 980 -320 1220 -320 {lab=VDD}
N -280 -320 -280 -270 {lab=VDD}
N 280 -320 280 -270 {lab=VDD}
N 980 -320 980 -10 {lab=VDD}
N 1220 -320 1220 -270 {lab=VDD}
N -240 -240 0 -240 {lab=cmfb}
N 0 -240 240 -240 {lab=cmfb}
N 0 -240 0 -200 {lab=cmfb}
N -280 -210 -280 -130 {lab=OUTN}
N -280 -130 -280 -70 {lab=OUTN}
N -280 -70 -280 -10 {lab=OUTN}
N -280 -130 -100 -130 {lab=OUTN}
N -340 -70 -280 -70 {lab=OUTN}
N -40 -130 0 -130 {lab=CM}
N 0 -130 40 -130 {lab=CM}
N 0 -130 0 -90 {lab=CM}
N 280 -210 280 -130 {lab=OUTP}
N 280 -130 280 -70 {lab=OUTP}
N 280 -70 280 -10 {lab=OUTP}
N 100 -130 280 -130 {lab=OUTP}
N 280 -70 680 -70 {lab=OUTP}
N -840 20 -320 20 {lab=INP}
N 320 20 360 20 {lab=INN}
N -280 50 -280 110 {lab=SP}
N -280 110 -280 250 {lab=SP}
N -280 250 -280 420 {lab=SP}
N -280 420 -280 490 {lab=SP}
N 280 50 280 110 {lab=SN}
N 280 110 280 250 {lab=SN}
N 280 250 280 420 {lab=SN}
N 280 420 280 490 {lab=SN}
N -280 110 -30 110 {lab=SP}
N 30 110 280 110 {lab=SN}
N 0 110 0 0 {lab=VSS}
N 0 150 0 170 {lab=VG}
N -280 250 -110 250 {lab=SP}
N -50 250 0 250 {lab=SX}
N 0 250 50 250 {lab=SX}
N 110 250 280 250 {lab=SN}
N 0 250 0 230 {lab=SX}
N -80 250 -80 170 {lab=VSS}
N 80 250 80 170 {lab=VSS}
N -80 290 0 290 {lab=VGC}
N 0 290 80 290 {lab=VGC}
N 0 290 0 310 {lab=VGC}
N -240 520 0 520 {lab=NB}
N 0 520 240 520 {lab=NB}
N 0 520 0 560 {lab=NB}
N -280 550 -280 620 {lab=VSS}
N 280 550 280 620 {lab=VSS}
N -840 620 -280 620 {lab=VSS}
N -280 620 280 620 {lab=VSS}
N 280 620 980 620 {lab=VSS}
N 980 620 1220 620 {lab=VSS}
N 1180 -240 1180 -150 {lab=cmfb}
N 1180 -150 1220 -150 {lab=cmfb}
N 1120 -150 1180 -150 {lab=cmfb}
N 1220 -210 1220 -150 {lab=cmfb}
N 1220 -150 1220 -10 {lab=cmfb}
N 880 20 940 20 {lab=CM}
N 1260 20 1320 20 {lab=VCM}
N 980 50 980 250 {lab=SC1}
N 980 250 980 400 {lab=SC1}
N 980 400 980 490 {lab=SC1}
N 980 250 1070 250 {lab=SC1}
N 1220 50 1220 250 {lab=SC2}
N 1220 250 1220 400 {lab=SC2}
N 1220 400 1220 490 {lab=SC2}
N 1130 250 1220 250 {lab=SC2}
N 1020 520 1100 520 {lab=NB}
N 1100 520 1180 520 {lab=NB}
N 1100 520 1100 560 {lab=NB}
N 980 550 980 620 {lab=VSS}
N 1220 550 1220 620 {lab=VSS}
N -280 20 -200 20 {lab=VSS}
N 280 20 200 20 {lab=VSS}
N -280 -240 -280 -270 {lab=VDD}
N 280 -240 280 -270 {lab=VDD}
N 1220 -240 1220 -270 {lab=VDD}
N -280 520 -280 550 {lab=VSS}
N 280 520 280 550 {lab=VSS}
N 980 520 980 550 {lab=VSS}
N 1220 520 1220 550 {lab=VSS}
N 980 20 1040 20 {lab=VSS}
N 1220 20 1160 20 {lab=VSS}
