v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
ask_demod.sch
Double-differential ASK demodulator with threshold code
------------------------------------------------------------------} -1100 -680 0 0 0.3 0.3 {}
T {IB termination} -1040 -480 0 0 0.3 0.3 {}
T {pair A} -660 -480 0 0 0.3 0.3 {}
T {pair B, drains crossed} -200 -480 0 0 0.3 0.3 {}
T {rectifier and summing mirror} 300 -480 0 0 0.3 0.3 {}
T {threshold current I0} 1040 -480 0 0 0.3 0.3 {}
T {slicer} 2110 -480 0 0 0.3 0.3 {}
T {0.15 pF bypass of IB; without it a
burst run stopped on a timestep here} -1090 345 0 0 0.2 0.2 {}
T {10 units of 0.5 uA, long L
for mirror accuracy, 2 um
wide for a low Vdsat} -930 250 0 0 0.2 0.2 {}
T {wide for the tail headroom at ss_cold,
input load about 74 fF per side} -450 15 0 0 0.2 0.2 {}
T {matched to M1} -790 15 0 1 0.2 0.2 {}
T {pair A tail,
20 units, 10 uA,
50 mV over Vdsat at ss_cold} -560 205 0 0 0.2 0.2 {}
T {wide for low Vsg, pair
headroom at 1.08 V} -510 -165 0 1 0.2 0.2 {}
T {matched to M5} -790 -235 0 1 0.2 0.2 {}
T {copy of I1 into X,
same as M5} -150 -195 0 1 0.2 0.2 {}
T {copy of I2 into Y,
same as M6} 150 -195 0 0 0.2 0.2 {}
T {sinks I1a from Y,
same as M1} 115 45 0 0 0.2 0.2 {}
T {sinks I2a from X,
same as M2} -115 45 0 1 0.2 0.2 {}
T {pair B tail,
same as M3} 40 205 0 0 0.2 0.2 {}
T {passes only I2a - I1 > 0,
4 fingers} 310 -100 0 0 0.2 0.2 {}
T {passes only I1a - I2 > 0,
4 fingers} 890 -100 0 1 0.2 0.2 {}
T {7 fingers, 7:4 puts code 100
at half the carrier current} 310 -50 0 0 0.2 0.2 {}
T {same as M11,
halves summed at CP} 890 -50 0 1 0.2 0.2 {}
T {fixed 2 units,
floor of code 000} 1090 120 0 1 0.2 0.2 {}
T {always on, same
drop as a switch} 1090 280 0 1 0.2 0.2 {}
T {C0 branch,
1 unit} 1290 120 0 1 0.2 0.2 {}
T {C0 switch, 2 um per
unit for a low drop} 1290 280 0 1 0.2 0.2 {}
T {C1 branch,
2 units} 1490 120 0 1 0.2 0.2 {}
T {C1 switch} 1490 280 0 1 0.2 0.2 {}
T {C2 branch,
4 units} 1690 120 0 1 0.2 0.2 {}
T {C2 switch} 1690 280 0 1 0.2 0.2 {}
T {long L limits crowbar
current, width sets equal
rise and fall latency} 2170 -200 0 0 0.2 0.2 {}
T {wire load of N1, 5 fF;
without it gear integration
fails at a slicer edge} 2340 280 0 0 0.2 0.2 {}
T {long L limits
crowbar current} 2170 130 0 0 0.2 0.2 {}
T {drives one standard-cell
gate and C2} 2420 -200 0 0 0.2 0.2 {}
T {drives one standard-cell
gate and C2} 2420 130 0 0 0.2 0.2 {}
T {Cp, about 1 pF, averages the
rectified noise of a zero bit;
latency 120 to 170 ns} 1915 250 0 0 0.2 0.2 {}
T {100 kOhm, slows the kick
to about 30 ns so the loop
through C2 stays tame} 2530 -70 0 0 0.2 0.2 {}
T {about 0.3 pF, kicks CP
past the trip so carrier
ripple cannot glitch DOUT} 2530 40 0 0 0.2 0.2 {}
C {iopin.sym} -1100 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1100 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1100 -200 0 0 {name=p3 lab=INP}
C {ipin.sym} -1100 -160 0 0 {name=p4 lab=INN}
C {ipin.sym} -1100 -120 0 0 {name=p5 lab=C0}
C {ipin.sym} -1100 -80 0 0 {name=p6 lab=C1}
C {ipin.sym} -1100 -40 0 0 {name=p7 lab=C2}
C {iopin.sym} -1100 140 0 1 {name=p8 lab=IB}
C {opin.sym} 2600 -85 0 0 {name=p9 lab=DOUT}
C {sg13g2_pr/cap_cmim.sym} -1060 290 0 0 {name=CIB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 200 0 0 {name=M0 w=20u l=2u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 1 {name=M1 w=3u l=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 0 0 0 {name=M2 w=3u l=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 160 0 0 {name=M3 w=40u l=2u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -250 0 1 {name=M5 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -250 0 0 {name=M6 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -250 0 0 {name=M7 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -250 0 1 {name=M8 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 1 {name=M1a w=3u l=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=M2a w=3u l=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=M4 w=40u l=2u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -250 0 1 {name=M9 w=4u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -250 0 0 {name=M10 w=4u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -250 0 0 {name=M11 w=7u l=1u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -250 0 1 {name=M12 w=7u l=1u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 80 0 0 {name=M13 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=M14 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 80 0 0 {name=M15 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 80 0 0 {name=M17 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 240 0 0 {name=M18 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 80 0 0 {name=M19 w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=M20 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 -250 0 0 {name=M21 w=3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 80 0 0 {name=M22 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -250 0 0 {name=M23 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2320 300 0 0 {name=CN1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 80 0 0 {name=M24 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=C1 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 60 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2500 -50 0 0 {name=RK w=0.5e-6 l=200e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -780 -180 0 0 {name=l1 sig_type=std_logic lab=DA2}
C {lab_pin.sym} -300 -210 0 1 {name=l2 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 180 -250 0 1 {name=l3 sig_type=std_logic lab=DA2}
C {lab_pin.sym} -100 -120 0 0 {name=l4 sig_type=std_logic lab=X}
C {lab_pin.sym} 100 -120 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} -780 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} -420 0 0 1 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 0 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 180 0 0 1 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} -660 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 105 0 1 {name=l14 sig_type=std_logic lab=TA}
C {lab_pin.sym} 0 105 0 1 {name=l15 sig_type=std_logic lab=TB}
C {lab_pin.sym} -680 160 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} -80 160 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 -120 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 900 -120 0 1 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 600 -75 0 1 {name=l20 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1030 80 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1140 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=l23 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1030 240 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 80 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1340 80 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 160 0 1 {name=l27 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1230 240 0 0 {name=l28 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1430 80 0 0 {name=l29 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1540 80 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 160 0 1 {name=l31 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1430 240 0 0 {name=l32 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1630 80 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1740 80 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 160 0 1 {name=l35 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1630 240 0 0 {name=l36 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2250 -120 0 1 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2500 120 0 1 {name=l38 sig_type=std_logic lab=CP}
C {lab_pin.sym} 2500 0 0 1 {name=l60 sig_type=std_logic lab=KICK}
N -1100 -400 -700 -400 {lab=VDD}
N -700 -400 -500 -400 {lab=VDD}
N -500 -400 -100 -400 {lab=VDD}
N -100 -400 100 -400 {lab=VDD}
N 100 -400 300 -400 {lab=VDD}
N 300 -400 500 -400 {lab=VDD}
N 500 -400 700 -400 {lab=VDD}
N 700 -400 900 -400 {lab=VDD}
N 900 -400 2150 -400 {lab=VDD}
N 2150 -400 2400 -400 {lab=VDD}
N -1100 440 -1060 440 {lab=VSS}
N -1060 440 -940 440 {lab=VSS}
N -1060 320 -1060 440 {lab=VSS}
N -940 440 -600 440 {lab=VSS}
N -600 440 0 440 {lab=VSS}
N 0 440 1100 440 {lab=VSS}
N 1100 440 1300 440 {lab=VSS}
N 1300 440 1500 440 {lab=VSS}
N 1500 440 1700 440 {lab=VSS}
N 1700 440 1900 440 {lab=VSS}
N 1900 440 2150 440 {lab=VSS}
N 2150 440 2320 440 {lab=VSS}
N 2320 440 2400 440 {lab=VSS}
N 2320 330 2320 440 {lab=VSS}
N -1100 140 -1060 140 {lab=IB}
N -1060 140 -980 140 {lab=IB}
N -1060 140 -1060 260 {lab=IB}
N -980 140 -940 140 {lab=IB}
N -980 140 -980 200 {lab=IB}
N -940 140 -940 170 {lab=IB}
N -940 200 -940 230 {lab=VSS}
N -940 230 -940 440 {lab=VSS}
N -700 -400 -700 -280 {lab=VDD}
N -700 -250 -700 -280 {lab=VDD}
N -740 -250 -740 -180 {lab=DA2}
N -740 -180 -700 -180 {lab=DA2}
N -780 -180 -740 -180 {lab=DA2}
N -700 -220 -700 -180 {lab=DA2}
N -700 -180 -700 -30 {lab=DA2}
N -500 -400 -500 -280 {lab=VDD}
N -500 -250 -500 -280 {lab=VDD}
N -460 -250 -460 -180 {lab=DA1}
N -460 -180 -500 -180 {lab=DA1}
N -500 -220 -500 -180 {lab=DA1}
N -500 -180 -500 -30 {lab=DA1}
N -460 -250 -300 -250 {lab=DA1}
N -300 -250 -140 -250 {lab=DA1}
N -300 -250 -300 -210 {lab=DA1}
N -780 0 -740 0 {lab=INN}
N -460 0 -420 0 {lab=INP}
N -700 0 -660 0 {lab=VSS}
N -500 0 -540 0 {lab=VSS}
N -700 30 -700 80 {lab=TA}
N -500 30 -500 80 {lab=TA}
N -700 80 -600 80 {lab=TA}
N -600 80 -500 80 {lab=TA}
N -600 80 -600 105 {lab=TA}
N -600 105 -600 130 {lab=TA}
N -680 160 -640 160 {lab=IB}
N -600 160 -600 190 {lab=VSS}
N -600 190 -600 440 {lab=VSS}
N -100 -400 -100 -280 {lab=VDD}
N -100 -250 -100 -280 {lab=VDD}
N -100 -220 -100 -120 {lab=X}
N -100 -120 -100 -30 {lab=X}
N 100 -400 100 -280 {lab=VDD}
N 100 -250 100 -280 {lab=VDD}
N 140 -250 180 -250 {lab=DA2}
N 100 -220 100 -120 {lab=Y}
N 100 -120 100 -30 {lab=Y}
N -180 0 -140 0 {lab=INN}
N 140 0 180 0 {lab=INP}
N -100 0 -60 0 {lab=VSS}
N 100 0 60 0 {lab=VSS}
N -100 30 -100 80 {lab=TB}
N 100 30 100 80 {lab=TB}
N -100 80 0 80 {lab=TB}
N 0 80 100 80 {lab=TB}
N 0 80 0 105 {lab=TB}
N 0 105 0 130 {lab=TB}
N -80 160 -40 160 {lab=IB}
N 0 160 0 190 {lab=VSS}
N 0 190 0 440 {lab=VSS}
N 300 -400 300 -280 {lab=VDD}
N 300 -250 300 -280 {lab=VDD}
N 340 -250 360 -250 {lab=X}
N 360 -250 460 -250 {lab=X}
N 360 -250 360 -180 {lab=X}
N 360 -180 300 -180 {lab=X}
N 300 -220 300 -180 {lab=X}
N 300 -180 300 -120 {lab=X}
N 500 -400 500 -280 {lab=VDD}
N 500 -250 500 -280 {lab=VDD}
N 700 -400 700 -280 {lab=VDD}
N 700 -250 700 -280 {lab=VDD}
N 900 -400 900 -280 {lab=VDD}
N 900 -250 900 -280 {lab=VDD}
N 740 -250 840 -250 {lab=Y}
N 840 -250 860 -250 {lab=Y}
N 840 -250 840 -180 {lab=Y}
N 840 -180 900 -180 {lab=Y}
N 900 -220 900 -180 {lab=Y}
N 900 -180 900 -120 {lab=Y}
N 500 -220 500 -150 {lab=CP}
N 700 -220 700 -150 {lab=CP}
N 500 -150 600 -150 {lab=CP}
N 600 -150 700 -150 {lab=CP}
N 600 -150 600 -75 {lab=CP}
N 600 -75 600 0 {lab=CP}
N 600 0 1100 0 {lab=CP}
N 1100 0 1300 0 {lab=CP}
N 1300 0 1500 0 {lab=CP}
N 1500 0 1700 0 {lab=CP}
N 1700 0 1900 0 {lab=CP}
N 1900 0 2110 0 {lab=CP}
N 1100 0 1100 50 {lab=CP}
N 1030 80 1060 80 {lab=IB}
N 1100 80 1140 80 {lab=VSS}
N 1100 110 1100 160 {lab=S0}
N 1100 160 1100 210 {lab=S0}
N 1030 240 1060 240 {lab=VDD}
N 1100 240 1100 270 {lab=VSS}
N 1100 270 1100 440 {lab=VSS}
N 1300 0 1300 50 {lab=CP}
N 1230 80 1260 80 {lab=IB}
N 1300 80 1340 80 {lab=VSS}
N 1300 110 1300 160 {lab=S1}
N 1300 160 1300 210 {lab=S1}
N 1230 240 1260 240 {lab=C0}
N 1300 240 1300 270 {lab=VSS}
N 1300 270 1300 440 {lab=VSS}
N 1500 0 1500 50 {lab=CP}
N 1430 80 1460 80 {lab=IB}
N 1500 80 1540 80 {lab=VSS}
N 1500 110 1500 160 {lab=S2}
N 1500 160 1500 210 {lab=S2}
N 1430 240 1460 240 {lab=C1}
N 1500 240 1500 270 {lab=VSS}
N 1500 270 1500 440 {lab=VSS}
N 1700 0 1700 50 {lab=CP}
N 1630 80 1660 80 {lab=IB}
N 1700 80 1740 80 {lab=VSS}
N 1700 110 1700 160 {lab=S3}
N 1700 160 1700 210 {lab=S3}
N 1630 240 1660 240 {lab=C2}
N 1700 240 1700 270 {lab=VSS}
N 1700 270 1700 440 {lab=VSS}
N 1900 0 1900 170 {lab=CP}
N 1900 230 1900 440 {lab=VSS}
N 2150 -400 2150 -280 {lab=VDD}
N 2150 -250 2150 -280 {lab=VDD}
N 2110 -250 2110 0 {lab=CP}
N 2110 0 2110 80 {lab=CP}
N 2150 -220 2150 -85 {lab=N1}
N 2150 -85 2150 50 {lab=N1}
N 2150 -85 2250 -85 {lab=N1}
N 2250 -85 2320 -85 {lab=N1}
N 2320 -85 2360 -85 {lab=N1}
N 2320 -85 2320 270 {lab=N1}
N 2250 -85 2250 -120 {lab=N1}
N 2150 80 2150 110 {lab=VSS}
N 2150 110 2150 440 {lab=VSS}
N 2400 -400 2400 -280 {lab=VDD}
N 2400 -250 2400 -280 {lab=VDD}
N 2360 -250 2360 -85 {lab=N1}
N 2360 -85 2360 80 {lab=N1}
N 2400 -220 2400 -85 {lab=DOUT}
N 2400 -85 2400 50 {lab=DOUT}
N 2400 -85 2500 -85 {lab=DOUT}
N 2500 -85 2600 -85 {lab=DOUT}
N 2500 -85 2500 -80 {lab=DOUT}
N 2500 -20 2500 0 {lab=KICK}
N 2500 0 2500 30 {lab=KICK}
N 2400 80 2400 110 {lab=VSS}
N 2400 110 2400 440 {lab=VSS}
N 2500 90 2500 120 {lab=CP}
