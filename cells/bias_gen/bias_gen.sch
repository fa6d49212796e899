v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
bias_gen.sch
Bias core, VCM, gate drive and precharge
------------------------------------------------------------------} -100 -700 0 0 0.3 0.3 {}
T {start-up} -60 -480 0 0 0.3 0.3 {}
T {bias core} 400 -480 0 0 0.3 0.3 {}
T {reference mirrors from IBIAS} 1000 -480 0 0 0.3 0.3 {}
T {VCM and source replica} 2420 -480 0 0 0.3 0.3 {}
T {VCTRL precharge to the onset} -480 420 0 0 0.3 0.3 {}
T {VCTRL clamp at the top of the gain range} 180 420 0 0 0.3 0.3 {}
T {gain converter referred to VZ} 1480 420 0 0 0.3 0.3 {}
T {VG and VGC diodes, PTAT shift of VGC} 2080 420 0 0 0.3 0.3 {}
T {VZ from a replica of the reference half} 2960 420 0 0 0.3 0.3 {}
T {weak pull-up, long
channel, under 1 uA} 30 -262 0 0 0.2 0.2 {}
T {releases start-up
once NB rises} 30 -60 0 0 0.2 0.2 {}
T {start-up kick into
the PMOS diode} 230 -10 0 0 0.2 0.2 {}
T {core PMOS diode} 430 -262 0 1 0.2 0.2 {}
T {core PMOS mirror} 690 -262 0 0 0.2 0.2 {}
T {core, K = 4 against M1} 430 -60 0 1 0.2 0.2 {}
T {cascode, holds M2's drain
off the supply} 420 -185 0 1 0.2 0.2 {}
T {matches M57, gate on VCM
for a sure operating point} 730 -185 0 0 0.2 0.2 {}
T {core diode, 2 tail
units at 5 uA} 690 -60 0 0 0.2 0.2 {}
T {sets gm of the core, 1/Rs} 455 100 0 0 0.2 0.2 {}
T {wire} 815 -110 0 0 0.2 0.2 {}
T {0.5 pF, bypasses the
tail bias line} 935 20 0 0 0.2 0.2 {}
T {0.5 pF, filters
the reference pin} 1055 -60 0 0 0.2 0.2 {}
T {IBIAS diode,
10 uA} 1250 -60 0 1 0.2 0.2 {}
T {half of IBIAS into
the PMOS diode} 1490 -60 0 0 0.2 0.2 {}
T {PMOS diode,
1 uA per finger} 1470 -262 0 1 0.2 0.2 {}
T {0.5 pF, holds the consumer
mirrors against supply steps} 1635 -262 0 0 0.2 0.2 {}
T {5 uA to the
peak detector} 1890 -262 0 0 0.2 0.2 {}
T {1 uA to the
error amplifier} 2110 -262 0 0 0.2 0.2 {}
T {5 uA to the
demodulator} 2330 -262 0 0 0.2 0.2 {}
T {replica input device,
stage current density} 2570 -180 0 1 0.2 0.2 {}
T {replica tail, 2 units} 2570 -20 0 1 0.2 0.2 {}
T {VCM decoupling} 2735 -70 0 0 0.2 0.2 {}
T {5 uA from the core, long
against the supply} 2850 -262 0 1 0.2 0.2 {}
T {top third of the I R term,
a tap for the core cascodes} 2915 -185 0 0 0.2 0.2 {}
T {I R term tracks the tail
saturation voltage} 2915 -58 0 0 0.2 0.2 {}
T {replica of the input
device density} 2910 60 0 0 0.2 0.2 {}
T {twice the converter current,
puts the onset 40 to 60 mV
under the 200 mVpp point} -370 655 0 0 0.2 0.2 {}
T {onset reference, about
1/80 of the converter tail} -280 900 0 0 0.2 0.2 {}
T {precharge mirror diode} -90 712 0 0 0.2 0.2 {}
T {one-way precharge source,
50 times the onset shortfall} 70 740 0 0 0.2 0.2 {}
T {lifts the clamp
sources, 0.25 uA} 270 660 0 1 0.2 0.2 {}
T {clamp sink, 5 times
the shortfall} 430 840 0 1 0.2 0.2 {}
T {holds the clamp sources near
0.15 V so the sink is off
by a reverse Vgs} 540 1000 0 1 0.2 0.2 {}
T {clamp mirror diode, long
so the sink stays small} 670 895 0 0 0.2 0.2 {}
T {clamp threshold, a sixth of the
converter tail, near the 1 dB
point at 85 C} 890 656 0 1 0.2 0.2 {}
T {takes the clamp threshold
while the reference half
carries it} 890 840 0 1 0.2 0.2 {}
T {copy of the reference
half current} 1110 660 0 1 0.2 0.2 {}
T {copy diode} 1130 840 0 0 0.2 0.2 {}
T {reference half load} 1570 660 0 0 0.2 0.2 {}
T {reference half, matched to
M18, sets the zero at VZ} 1570 840 0 0 0.2 0.2 {}
T {diode under the reference
half, matched to M31} 1570 1000 0 0 0.2 0.2 {}
T {input half load, wide for
drain headroom at 1.08 V} 1870 660 0 1 0.2 0.2 {}
T {converter input half,
weak inversion} 1870 840 0 1 0.2 0.2 {}
T {diode under the input
halves the slope} 1870 1000 0 1 0.2 0.2 {}
T {converter tail, one unit
caps the VG current} 1730 1160 0 0 0.2 0.2 {}
T {converter current into
the VG diode} 2170 655 0 0 0.2 0.2 {}
T {VG diode to VSS, long so that VG
runs from 0.1 V under the stage
source to 0.6 V over it} 2170 840 0 0 0.2 0.2 {}
T {converter current into
the VGC diode} 2430 640 0 0 0.2 0.2 {}
T {soft top of VGC, M22 leaves
saturation 0.1 V under VDD} 2600 745 0 0 0.2 0.2 {}
T {VGC diode, same as M23, so
VGC - VG = V(vp)} 2430 840 0 0 0.2 0.2 {}
T {takes the VGC diode current
back out of vp, long for
low drain error} 2610 1000 0 1 0.2 0.2 {}
T {copy of the converter
current for the vp sink} 2870 655 0 0 0.2 0.2 {}
T {sink mirror diode} 2870 1000 0 0 0.2 0.2 {}
T {core current into vp} 3330 655 0 0 0.2 0.2 {}
T {PTAT shift of VGC, core current
times rppd, 0.5 V at 27 C} 3335 960 0 0 0.2 0.2 {}
T {one tail unit from the core
mirror, long against the supply} 3075 640 0 0 0.2 0.2 {}
T {replica of M25 at the
tail current} 3075 745 0 0 0.2 0.2 {}
T {replica of M26} 3075 905 0 0 0.2 0.2 {}
T {core I R, 0.3 V at 27 C,
sets the converter tail's vds} 3075 1050 0 0 0.2 0.2 {}
C {iopin.sym} -100 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1000 -240 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 360 720 0 0 {name=p4 lab=VCTRL}
C {opin.sym} 3000 -240 0 0 {name=p5 lab=VCM}
C {opin.sym} 860 -200 0 0 {name=p6 lab=NB}
C {opin.sym} 2220 700 0 0 {name=p7 lab=VG}
C {opin.sym} 2480 700 0 0 {name=p8 lab=VGC}
C {opin.sym} 1920 -180 0 0 {name=p9 lab=IBPD}
C {opin.sym} 2140 -180 0 0 {name=p10 lab=IBEA}
C {opin.sym} 2360 -180 0 0 {name=p11 lab=IBDM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M5 w=0.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M6 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=M7 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 1 {name=M3 w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 0 {name=M4 w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 1 {name=M2 w=16u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -100 0 0 {name=M1 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -170 0 1 {name=M57 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -160 0 0 {name=M58 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -170 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -170 0 1 {name=l65 sig_type=std_logic lab=vt}
C {lab_pin.sym} 620 -160 0 0 {name=l66 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 720 -160 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -135 0 0 {name=l68 sig_type=std_logic lab=cd}
C {lab_pin.sym} 680 -130 0 1 {name=l69 sig_type=std_logic lab=d1}
C {sg13g2_pr/rppd.sym} 440 170 0 0 {name=R1 w=0.5e-6 l=28u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 800 -140 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 -110 0 0 {name=C5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 -20 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -50 0 1 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 10 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -100 0 1 {name=M8 w=4u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 0 {name=M9 w=2u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 1 {name=M10 w=4u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 -300 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -300 0 0 {name=M11 w=4u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=M12 w=0.8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=M13 w=4u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -220 0 1 {name=M16 w=2.67u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -60 0 1 {name=M17 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2720 -110 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -300 0 0 {name=M14 w=8u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2900 -170 0 0 {name=R2 w=0.5e-6 l=35u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 -110 0 0 {name=R8 w=0.5e-6 l=71u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -140 0 1 {name=l70 sig_type=std_logic lab=vt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 20 0 0 {name=M15 w=2.67u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 620 0 0 {name=M47 w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -310 860 0 0 {name=M48 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 620 0 1 {name=M49 w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 620 0 0 {name=M50 w=5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 620 0 1 {name=M52 w=2u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 800 0 1 {name=M46 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 960 0 1 {name=M51 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M45 w=0.5u l=25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 620 0 1 {name=M44 w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 1 {name=M43 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 620 0 1 {name=M40 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=M41 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 620 0 0 {name=M39 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=M25 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=M26 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 620 0 1 {name=M20 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 1 {name=M18 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 960 0 1 {name=M31 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1120 0 0 {name=M19 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 620 0 0 {name=M21 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 800 0 0 {name=M23 w=0.5u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 620 0 0 {name=M22 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M24 w=0.5u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 960 0 1 {name=M38 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 960 0 0 {name=M37 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 620 0 0 {name=M36 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 620 0 0 {name=M54 w=8u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 800 0 0 {name=M55 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 960 0 0 {name=M56 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3060 1070 0 0 {name=R7 w=0.5e-6 l=220u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 620 0 0 {name=l59 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3120 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 960 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000 880 0 0 {name=l62 sig_type=std_logic lab=zm}
C {lab_pin.sym} 3060 1020 0 1 {name=l63 sig_type=std_logic lab=zr}
C {sg13g2_pr/rppd.sym} 2580 760 0 0 {name=R6 w=0.5e-6 l=110u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 620 0 0 {name=M53 w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3320 960 0 0 {name=R5 w=0.5e-6 l=175u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 860 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 670 0 1 {name=l50 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 2580 730 0 1 {name=l51 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 2580 790 0 1 {name=l52 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 3280 620 0 0 {name=l53 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3320 700 0 1 {name=l54 sig_type=std_logic lab=vp}
C {lab_pin.sym} 3320 930 0 1 {name=l55 sig_type=std_logic lab=vp}
C {lab_pin.sym} 3320 1300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -300 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -100 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 150 -150 0 1 {name=l3 sig_type=std_logic lab=su}
C {lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=pc}
C {lab_pin.sym} 330 -100 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1480 -200 0 1 {name=l7 sig_type=std_logic lab=pi}
C {lab_pin.sym} 1800 -300 0 0 {name=l8 sig_type=std_logic lab=pi}
C {lab_pin.sym} 2020 -300 0 0 {name=l9 sig_type=std_logic lab=pi}
C {lab_pin.sym} 2240 -300 0 0 {name=l10 sig_type=std_logic lab=pi}
C {lab_pin.sym} 2460 -220 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 -140 0 0 {name=l12 sig_type=std_logic lab=vsr}
C {lab_pin.sym} 2640 -60 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2820 -300 0 0 {name=l14 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2840 -40 0 0 {name=l15 sig_type=std_logic lab=vv}
C {lab_pin.sym} -520 500 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 1300 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 620 0 0 {name=l18 sig_type=std_logic lab=pe}
C {lab_pin.sym} -370 860 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} -100 700 0 1 {name=l20 sig_type=std_logic lab=fy}
C {lab_pin.sym} 120 720 0 1 {name=l21 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 360 620 0 1 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} 330 800 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 910 0 1 {name=l24 sig_type=std_logic lab=ck}
C {lab_pin.sym} 770 800 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 710 0 0 {name=l26 sig_type=std_logic lab=cx}
C {lab_pin.sym} 980 620 0 1 {name=l27 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1060 720 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1500 700 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1480 800 0 0 {name=l30 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1660 800 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 900 0 0 {name=l32 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1660 960 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 800 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 800 0 1 {name=l35 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1940 900 0 1 {name=l36 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1780 960 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 700 0 1 {name=l38 sig_type=std_logic lab=pe}
C {lab_pin.sym} 1720 1060 0 1 {name=l39 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1640 1120 0 0 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2080 620 0 0 {name=l41 sig_type=std_logic lab=pe}
C {lab_pin.sym} 2260 800 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 620 0 0 {name=l43 sig_type=std_logic lab=pe}
C {lab_pin.sym} 2520 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 880 0 1 {name=l45 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2780 910 0 0 {name=l46 sig_type=std_logic lab=is}
C {lab_pin.sym} 2780 620 0 0 {name=l47 sig_type=std_logic lab=pe}
C {lab_pin.sym} 3060 700 0 1 {name=l48 sig_type=std_logic lab=vz}
N -100 -400 20 -400 {lab=VDD}
N 20 -400 440 -400 {lab=VDD}
N 440 -400 680 -400 {lab=VDD}
N 680 -400 1480 -400 {lab=VDD}
N 1480 -400 1620 -400 {lab=VDD}
N 1620 -400 1880 -400 {lab=VDD}
N 1880 -400 2100 -400 {lab=VDD}
N 2100 -400 2320 -400 {lab=VDD}
N 2320 -400 2580 -400 {lab=VDD}
N 2580 -400 2900 -400 {lab=VDD}
N -100 200 20 200 {lab=VSS}
N 20 200 220 200 {lab=VSS}
N 220 200 440 200 {lab=VSS}
N 440 200 680 200 {lab=VSS}
N 680 200 800 200 {lab=VSS}
N 800 200 1040 200 {lab=VSS}
N 1040 200 1260 200 {lab=VSS}
N 1260 200 1480 200 {lab=VSS}
N 1480 200 2580 200 {lab=VSS}
N 2580 200 2720 200 {lab=VSS}
N 2720 200 2900 200 {lab=VSS}
N 20 -400 20 -330 {lab=VDD}
N 20 -300 20 -330 {lab=VDD}
N -20 -300 -60 -300 {lab=VSS}
N 20 -270 20 -150 {lab=su}
N 20 -150 20 -130 {lab=su}
N 20 -150 150 -150 {lab=su}
N 150 -150 150 -50 {lab=su}
N 150 -50 180 -50 {lab=su}
N -20 -100 -60 -100 {lab=NB}
N 20 -100 20 -70 {lab=VSS}
N 20 -70 20 200 {lab=VSS}
N 220 -80 220 -200 {lab=pc}
N 220 -200 440 -200 {lab=pc}
N 220 -50 220 -20 {lab=VSS}
N 220 -20 220 200 {lab=VSS}
N 440 -400 440 -330 {lab=VDD}
N 440 -300 440 -330 {lab=VDD}
N 480 -300 500 -300 {lab=pc}
N 500 -300 640 -300 {lab=pc}
N 500 -300 500 -240 {lab=pc}
N 500 -240 440 -240 {lab=pc}
N 440 -270 440 -240 {lab=pc}
N 440 -240 440 -200 {lab=pc}
N 440 -140 440 -135 {lab=cd}
N 440 -135 440 -130 {lab=cd}
N 440 -170 400 -170 {lab=VSS}
N 480 -170 520 -170 {lab=vt}
N 680 -400 680 -330 {lab=VDD}
N 680 -300 680 -330 {lab=VDD}
N 680 -270 680 -200 {lab=NB}
N 680 -200 680 -190 {lab=NB}
N 640 -160 620 -160 {lab=VCM}
N 680 -160 720 -160 {lab=VSS}
N 480 -100 600 -100 {lab=NB}
N 600 -100 640 -100 {lab=NB}
N 600 -100 600 -160 {lab=NB}
N 600 -160 600 -200 {lab=NB}
N 600 -200 680 -200 {lab=NB}
N 440 -100 330 -100 {lab=VSS}
N 440 -70 440 -30 {lab=rs}
N 440 -30 440 140 {lab=rs}
N 680 -100 680 -70 {lab=VSS}
N 680 -70 680 200 {lab=VSS}
N 680 -200 800 -200 {lab=NB}
N 800 -200 860 -200 {lab=NB}
N 800 -200 800 -170 {lab=NB}
N 800 -110 800 200 {lab=VSS}
N 1000 -240 1040 -240 {lab=IBIAS}
N 1040 -240 1260 -240 {lab=IBIAS}
N 1040 -240 1040 -140 {lab=IBIAS}
N 1040 -80 1040 200 {lab=VSS}
N 1260 -240 1260 -160 {lab=IBIAS}
N 1260 -160 1260 -130 {lab=IBIAS}
N 1260 -100 1260 -70 {lab=VSS}
N 1260 -70 1260 200 {lab=VSS}
N 1300 -100 1320 -100 {lab=IBIAS}
N 1320 -100 1440 -100 {lab=IBIAS}
N 1320 -100 1320 -160 {lab=IBIAS}
N 1320 -160 1260 -160 {lab=IBIAS}
N 1480 -100 1480 -70 {lab=VSS}
N 1480 -70 1480 200 {lab=VSS}
N 1480 -130 1480 -200 {lab=pi}
N 1480 -200 1480 -240 {lab=pi}
N 1480 -240 1480 -270 {lab=pi}
N 1480 -400 1480 -330 {lab=VDD}
N 1480 -300 1480 -330 {lab=VDD}
N 1520 -300 1540 -300 {lab=pi}
N 1540 -300 1540 -240 {lab=pi}
N 1540 -240 1480 -240 {lab=pi}
N 1620 -400 1620 -330 {lab=VDD}
N 1620 -270 1620 -240 {lab=pi}
N 1620 -240 1540 -240 {lab=pi}
N 1880 -400 1880 -330 {lab=VDD}
N 1880 -300 1880 -330 {lab=VDD}
N 1840 -300 1800 -300 {lab=pi}
N 1880 -270 1880 -180 {lab=IBPD}
N 1880 -180 1920 -180 {lab=IBPD}
N 2100 -400 2100 -330 {lab=VDD}
N 2100 -300 2100 -330 {lab=VDD}
N 2060 -300 2020 -300 {lab=pi}
N 2100 -270 2100 -180 {lab=IBEA}
N 2100 -180 2140 -180 {lab=IBEA}
N 2320 -400 2320 -330 {lab=VDD}
N 2320 -300 2320 -330 {lab=VDD}
N 2280 -300 2240 -300 {lab=pi}
N 2320 -270 2320 -180 {lab=IBDM}
N 2320 -180 2360 -180 {lab=IBDM}
N 2580 -400 2580 -250 {lab=VDD}
N 2580 -220 2460 -220 {lab=VSS}
N 2580 -190 2580 -140 {lab=vsr}
N 2580 -140 2580 -90 {lab=vsr}
N 2580 -140 2460 -140 {lab=vsr}
N 2620 -60 2640 -60 {lab=NB}
N 2580 -60 2580 -30 {lab=VSS}
N 2580 -30 2580 200 {lab=VSS}
N 2620 -220 2720 -220 {lab=VCM}
N 2720 -220 2900 -220 {lab=VCM}
N 2720 -220 2720 -140 {lab=VCM}
N 2720 -80 2720 200 {lab=VSS}
N 2900 -400 2900 -330 {lab=VDD}
N 2900 -300 2900 -330 {lab=VDD}
N 2860 -300 2820 -300 {lab=pc}
N 2900 -270 2900 -240 {lab=VCM}
N 2900 -240 2900 -220 {lab=VCM}
N 2900 -220 2900 -200 {lab=VCM}
N 2900 -240 3000 -240 {lab=VCM}
N 2900 -80 2900 -40 {lab=vv}
N 2900 -40 2900 -10 {lab=vv}
N 2860 20 2840 20 {lab=vv}
N 2840 20 2840 -40 {lab=vv}
N 2840 -40 2900 -40 {lab=vv}
N 2900 20 2900 50 {lab=VSS}
N 2900 50 2900 200 {lab=VSS}
N -520 500 -380 500 {lab=VDD}
N -380 500 -160 500 {lab=VDD}
N -160 500 60 500 {lab=VDD}
N 60 500 280 500 {lab=VDD}
N 280 500 900 500 {lab=VDD}
N 900 500 1120 500 {lab=VDD}
N 1120 500 1560 500 {lab=VDD}
N 1560 500 1880 500 {lab=VDD}
N 1880 500 2160 500 {lab=VDD}
N 2160 500 2420 500 {lab=VDD}
N 2420 500 2860 500 {lab=VDD}
N 2860 500 3060 500 {lab=VDD}
N -520 1300 -290 1300 {lab=VSS}
N -290 1300 550 1300 {lab=VSS}
N 550 1300 900 1300 {lab=VSS}
N 900 1300 1120 1300 {lab=VSS}
N 1120 1300 1720 1300 {lab=VSS}
N 1720 1300 2640 1300 {lab=VSS}
N 2640 1300 2860 1300 {lab=VSS}
N 2860 1300 3060 1300 {lab=VSS}
N -380 500 -380 590 {lab=VDD}
N -380 620 -380 590 {lab=VDD}
N -420 620 -460 620 {lab=pe}
N -380 650 -380 760 {lab=fy}
N -380 760 -290 760 {lab=fy}
N -290 760 -160 760 {lab=fy}
N -290 760 -290 830 {lab=fy}
N -330 860 -370 860 {lab=NB}
N -290 860 -290 890 {lab=VSS}
N -290 890 -290 1300 {lab=VSS}
N -160 500 -160 590 {lab=VDD}
N -160 620 -160 590 {lab=VDD}
N -120 620 -100 620 {lab=fy}
N -100 620 -100 700 {lab=fy}
N -100 700 -160 700 {lab=fy}
N -160 650 -160 700 {lab=fy}
N -160 700 -160 760 {lab=fy}
N -100 620 20 620 {lab=fy}
N 60 500 60 590 {lab=VDD}
N 60 620 60 590 {lab=VDD}
N 60 650 60 720 {lab=VCTRL}
N 60 720 120 720 {lab=VCTRL}
N 280 500 280 590 {lab=VDD}
N 280 620 280 590 {lab=VDD}
N 320 620 360 620 {lab=pc}
N 280 650 280 880 {lab=ck}
N 280 880 440 880 {lab=ck}
N 440 770 440 720 {lab=VCTRL}
N 440 720 360 720 {lab=VCTRL}
N 440 800 330 800 {lab=VSS}
N 440 830 440 880 {lab=ck}
N 440 880 550 880 {lab=ck}
N 550 880 660 880 {lab=ck}
N 660 830 660 880 {lab=ck}
N 550 880 550 910 {lab=ck}
N 550 910 550 930 {lab=ck}
N 590 960 610 960 {lab=ck}
N 610 960 610 910 {lab=ck}
N 610 910 550 910 {lab=ck}
N 550 960 550 990 {lab=VSS}
N 550 990 550 1300 {lab=VSS}
N 480 800 600 800 {lab=cx}
N 600 800 620 800 {lab=cx}
N 600 800 600 740 {lab=cx}
N 600 740 660 740 {lab=cx}
N 660 710 660 740 {lab=cx}
N 660 740 660 770 {lab=cx}
N 660 800 770 800 {lab=VSS}
N 660 710 900 710 {lab=cx}
N 900 500 900 590 {lab=VDD}
N 900 620 900 590 {lab=VDD}
N 940 620 980 620 {lab=pc}
N 900 650 900 710 {lab=cx}
N 900 710 900 770 {lab=cx}
N 900 800 900 830 {lab=VSS}
N 900 830 900 1300 {lab=VSS}
N 940 800 1060 800 {lab=ib}
N 1060 800 1080 800 {lab=ib}
N 1060 800 1060 720 {lab=ib}
N 1060 720 1120 720 {lab=ib}
N 1120 500 1120 590 {lab=VDD}
N 1120 620 1120 590 {lab=VDD}
N 1120 650 1120 720 {lab=ib}
N 1120 720 1120 770 {lab=ib}
N 1120 800 1120 830 {lab=VSS}
N 1120 830 1120 1300 {lab=VSS}
N 1160 620 1500 620 {lab=pb}
N 1560 500 1560 590 {lab=VDD}
N 1560 620 1560 590 {lab=VDD}
N 1520 620 1500 620 {lab=pb}
N 1500 620 1500 700 {lab=pb}
N 1500 700 1560 700 {lab=pb}
N 1560 650 1560 700 {lab=pb}
N 1560 700 1560 770 {lab=pb}
N 1520 800 1480 800 {lab=vz}
N 1560 800 1660 800 {lab=VSS}
N 1560 830 1560 900 {lab=xb}
N 1560 900 1560 930 {lab=xb}
N 1520 960 1500 960 {lab=xb}
N 1500 960 1500 900 {lab=xb}
N 1500 900 1560 900 {lab=xb}
N 1560 960 1660 960 {lab=VSS}
N 1560 990 1560 1040 {lab=tl}
N 1880 500 1880 590 {lab=VDD}
N 1880 620 1880 590 {lab=VDD}
N 1920 620 1940 620 {lab=pe}
N 1940 620 1940 700 {lab=pe}
N 1940 700 1880 700 {lab=pe}
N 1880 650 1880 700 {lab=pe}
N 1880 700 1880 770 {lab=pe}
N 1880 800 1780 800 {lab=VSS}
N 1920 800 1960 800 {lab=VCTRL}
N 1880 830 1880 900 {lab=xa}
N 1880 900 1880 930 {lab=xa}
N 1920 960 1940 960 {lab=xa}
N 1940 960 1940 900 {lab=xa}
N 1940 900 1880 900 {lab=xa}
N 1880 960 1780 960 {lab=VSS}
N 1880 990 1880 1040 {lab=tl}
N 1560 1040 1720 1040 {lab=tl}
N 1720 1040 1880 1040 {lab=tl}
N 1720 1040 1720 1060 {lab=tl}
N 1720 1060 1720 1090 {lab=tl}
N 1680 1120 1640 1120 {lab=NB}
N 1720 1120 1720 1150 {lab=VSS}
N 1720 1150 1720 1300 {lab=VSS}
N 2160 500 2160 590 {lab=VDD}
N 2160 620 2160 590 {lab=VDD}
N 2120 620 2080 620 {lab=pe}
N 2160 650 2160 700 {lab=VG}
N 2160 700 2160 720 {lab=VG}
N 2160 720 2160 770 {lab=VG}
N 2160 700 2220 700 {lab=VG}
N 2120 800 2100 800 {lab=VG}
N 2100 800 2100 720 {lab=VG}
N 2100 720 2160 720 {lab=VG}
N 2160 800 2260 800 {lab=VSS}
N 2160 830 2160 860 {lab=VSS}
N 2420 500 2420 590 {lab=VDD}
N 2420 620 2420 590 {lab=VDD}
N 2380 620 2340 620 {lab=pe}
N 2420 650 2420 670 {lab=vgt}
N 2420 700 2420 720 {lab=VGC}
N 2420 720 2420 770 {lab=VGC}
N 2420 700 2480 700 {lab=VGC}
N 2380 800 2360 800 {lab=VGC}
N 2360 800 2360 720 {lab=VGC}
N 2360 720 2420 720 {lab=VGC}
N 2420 800 2520 800 {lab=VSS}
N 2420 830 2420 880 {lab=vp}
N 2420 880 2640 880 {lab=vp}
N 2640 880 2640 930 {lab=vp}
N 2640 960 2640 990 {lab=VSS}
N 2640 990 2640 1300 {lab=VSS}
N 2680 960 2780 960 {lab=is}
N 2780 960 2820 960 {lab=is}
N 2780 960 2780 910 {lab=is}
N 2780 910 2860 910 {lab=is}
N 2860 500 2860 590 {lab=VDD}
N 2860 620 2860 590 {lab=VDD}
N 2820 620 2780 620 {lab=pe}
N 2860 650 2860 910 {lab=is}
N 2860 910 2860 930 {lab=is}
N 2860 960 2860 990 {lab=VSS}
N 2860 990 2860 1300 {lab=VSS}
N 3060 500 3060 590 {lab=VDD}
N 3060 620 3060 590 {lab=VDD}
N 3060 650 3060 700 {lab=vz}
N 3060 700 3060 740 {lab=vz}
N 3060 740 3060 770 {lab=vz}
N 3020 800 3000 800 {lab=vz}
N 3000 800 3000 740 {lab=vz}
N 3000 740 3060 740 {lab=vz}
N 3060 800 3120 800 {lab=VSS}
N 3060 830 3060 880 {lab=zm}
N 3060 880 3060 930 {lab=zm}
N 3020 960 3000 960 {lab=zm}
N 3000 960 3000 880 {lab=zm}
N 3000 880 3060 880 {lab=zm}
N 3060 960 3120 960 {lab=VSS}
N 3060 990 3060 1020 {lab=zr}
N 3060 1020 3060 1040 {lab=zr}
N 3060 1100 3060 1300 {lab=VSS}
N 3060 500 3320 500 {lab=VDD}
N 3320 500 3320 590 {lab=VDD}
N 3320 620 3320 590 {lab=VDD}
N 3320 650 3320 700 {lab=vp}
N 3320 990 3320 1300 {lab=VSS}
