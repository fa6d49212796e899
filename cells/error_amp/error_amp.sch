v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
error_amp.sch
Loop OTA with slew boost
------------------------------------------------------------------} -1200 -720 0 0 0.3 0.3 {}
T {Both boosts compare against VREF through rppd dividers, so their
thresholds keep their place against the regulated level over temperature.} -1200 -600 0 0 0.2 0.2 {}
T {bias reference} -1200 -500 0 0 0.3 0.3 {}
T {loop OTA} -700 -500 0 0 0.3 0.3 {}
T {loop capacitor} 720 -500 0 0 0.3 0.3 {}
T {upward boost, VPK under 0.12 VREF} -1240 400 0 0 0.3 0.3 {}
T {downward boost, VPK over 2.2 VREF} -1240 1320 0 0 0.3 0.3 {}
T {IB diode,
0.25 uA per finger} -1050 165 0 1 0.2 0.2 {}
T {PMOS reference
0.25 uA} -870 165 0 0 0.2 0.2 {}
T {PMOS reference
diode} -870 -255 0 0 0.2 0.2 {}
T {tail 0.5 uA} 10 -255 0 0 0.2 0.2 {}
T {input, weak
inversion} -350 -100 0 0 0.2 0.2 {}
T {input, weak
inversion} 350 -100 0 1 0.2 0.2 {}
T {load, 10 to 1
mirror sets Gm} -350 145 0 0 0.2 0.2 {}
T {load, 10 to 1
mirror sets Gm} 350 145 0 1 0.2 0.2 {}
T {output sink} 610 145 0 0 0.2 0.2 {}
T {copy to output
source} -610 145 0 1 0.2 0.2 {}
T {output mirror} -610 -255 0 1 0.2 0.2 {}
T {output source} 610 -255 0 0 0.2 0.2 {}
T {top of the VREF divider,
880 kOhm, loads VREF by 1 %} -1040 600 0 0 0.2 0.2 {}
T {bottom of the VREF
divider, 120 kOhm} -1010 775 0 0 0.2 0.2 {}
T {comparator tail
0.25 uA} -630 620 0 0 0.2 0.2 {}
T {comparator input,
area for offset} -790 765 0 0 0.2 0.2 {}
T {comparator input,
area for offset} -490 765 0 1 0.2 0.2 {}
T {comparator load,
area for offset} -810 985 0 1 0.2 0.2 {}
T {comparator load,
area for offset} -470 985 0 0 0.2 0.2 {}
T {boost switch below the
current source, narrow, so
its leakage at 85 C stays
a few nA} -190 1065 0 0 0.2 0.2 {}
T {boost current 0.25 uA,
slow enough to limit
idle windup} -190 905 0 0 0.2 0.2 {}
T {boost mirror} -210 645 0 1 0.2 0.2 {}
T {boost source, 0.25 uA
or 25 mV/us} 30 645 0 0 0.2 0.2 {}
T {top of the VPK divider,
545 kOhm, part of the
readout load} -1040 1510 0 0 0.2 0.2 {}
T {bottom of the VPK
divider, 455 kOhm} -1010 1695 0 0 0.2 0.2 {}
T {comparator tail
0.25 uA} -650 1540 0 0 0.2 0.2 {}
T {comparator input,
area for offset} -810 1685 0 0 0.2 0.2 {}
T {comparator input,
area for offset} -510 1685 0 1 0.2 0.2 {}
T {comparator load,
area for offset} -830 1905 0 1 0.2 0.2 {}
T {comparator load,
area for offset} -490 1905 0 0 0.2 0.2 {}
T {boost switch} -270 1825 0 0 0.2 0.2 {}
T {bounded down-slew
0.5 uA, 50 mV/us} -270 1985 0 0 0.2 0.2 {}
T {loop capacitor 10 pF} 815 150 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1200 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1200 -200 0 0 {name=p3 lab=VPK}
C {ipin.sym} -1200 -160 0 0 {name=p4 lab=VREF}
C {ipin.sym} -1200 40 0 0 {name=p5 lab=IB}
C {opin.sym} 940 -20 0 0 {name=p6 lab=VCTRL}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 120 0 1 {name=MB0 w=2u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 120 0 0 {name=MB1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=MP0 w=2u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=MT w=4u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -150 0 0 {name=MA w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -150 0 1 {name=MB w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 100 0 0 {name=MLA w=5u l=4u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 1 {name=MLB w=5u l=4u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MOB w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 100 0 1 {name=MCA w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -300 0 1 {name=MPD w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 0 {name=MPO w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1060 650 0 1 {name=RF1 w=0.5e-6 l=1725e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1060 790 0 1 {name=RF2 w=0.5e-6 l=235e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 580 0 0 {name=MUT w=2u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 720 0 1 {name=MUA w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 720 0 0 {name=MUB w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 940 0 1 {name=MUL1 w=2u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 940 0 0 {name=MUL2 w=2u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1020 0 0 {name=MUS w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 860 0 0 {name=MUI w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 600 0 1 {name=MUP w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 600 0 0 {name=MUPO w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1060 1570 0 1 {name=RD1 w=0.5e-6 l=1045e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1060 1710 0 1 {name=RD2 w=0.5e-6 l=873e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 1500 0 0 {name=MDT w=2u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 1640 0 0 {name=MDA w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 1640 0 1 {name=MDB w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1860 0 1 {name=MDL1 w=2u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 1860 0 0 {name=MDL2 w=2u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1780 0 0 {name=MDS w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1940 0 0 {name=MDI w=1u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CL model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 -100 0 1 {name=l1 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -560 -220 0 1 {name=l2 sig_type=std_logic lab=PDIO}
C {lab_pin.sym} -400 20 0 0 {name=l3 sig_type=std_logic lab=DA}
C {lab_pin.sym} -460 -150 0 0 {name=l4 sig_type=std_logic lab=VPK}
C {lab_pin.sym} -280 -150 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 -220 0 0 {name=l6 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} -100 -300 0 0 {name=l7 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 460 -150 0 1 {name=l8 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 280 -150 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 20 0 1 {name=l10 sig_type=std_logic lab=DB}
C {lab_pin.sym} 500 -300 0 0 {name=l11 sig_type=std_logic lab=PDIO}
C {lab_pin.sym} -1100 480 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1100 1160 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 560 0 1 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -1060 720 0 0 {name=l15 sig_type=std_logic lab=VFR}
C {lab_pin.sym} -740 580 0 0 {name=l16 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -800 660 0 0 {name=l17 sig_type=std_logic lab=UTAIL}
C {lab_pin.sym} -720 720 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 720 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 720 0 1 {name=l20 sig_type=std_logic lab=VPK}
C {lab_pin.sym} -760 860 0 1 {name=l21 sig_type=std_logic lab=UDIO}
C {lab_pin.sym} -400 820 0 1 {name=l22 sig_type=std_logic lab=UOUT}
C {lab_pin.sym} -120 860 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 940 0 0 {name=l24 sig_type=std_logic lab=USRC}
C {lab_pin.sym} -300 860 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} -160 700 0 1 {name=l26 sig_type=std_logic lab=BSTP}
C {lab_pin.sym} 0 700 0 1 {name=l27 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -1060 1480 0 1 {name=l28 sig_type=std_logic lab=VPK}
C {lab_pin.sym} -1060 1640 0 0 {name=l29 sig_type=std_logic lab=VPKD}
C {lab_pin.sym} -760 1500 0 0 {name=l30 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -820 1580 0 0 {name=l31 sig_type=std_logic lab=DTAIL}
C {lab_pin.sym} -740 1640 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 1640 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 1640 0 1 {name=l34 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -780 1780 0 1 {name=l35 sig_type=std_logic lab=DDIO}
C {lab_pin.sym} -420 1740 0 1 {name=l36 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -280 1680 0 1 {name=l37 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -200 1780 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 1860 0 0 {name=l39 sig_type=std_logic lab=DSNK}
C {lab_pin.sym} -380 1940 0 0 {name=l40 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1100 1400 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1100 2080 0 0 {name=l42 sig_type=std_logic lab=VSS}
N -1200 -420 -880 -420 {lab=VDD}
N -880 -420 -600 -420 {lab=VDD}
N -600 -420 0 -420 {lab=VDD}
N 0 -420 600 -420 {lab=VDD}
N -1200 260 -1040 260 {lab=VSS}
N -1040 260 -880 260 {lab=VSS}
N -880 260 -600 260 {lab=VSS}
N -600 260 -360 260 {lab=VSS}
N -360 260 360 260 {lab=VSS}
N 360 260 600 260 {lab=VSS}
N 600 260 800 260 {lab=VSS}
N -1200 40 -1040 40 {lab=IB}
N -1040 40 -960 40 {lab=IB}
N -1040 40 -1040 90 {lab=IB}
N -960 40 -960 120 {lab=IB}
N -1000 120 -960 120 {lab=IB}
N -960 120 -920 120 {lab=IB}
N -1040 120 -1040 150 {lab=VSS}
N -1040 150 -1040 260 {lab=VSS}
N -880 120 -880 150 {lab=VSS}
N -880 150 -880 260 {lab=VSS}
N -880 -300 -880 -330 {lab=VDD}
N -880 -330 -880 -420 {lab=VDD}
N -880 -270 -880 -220 {lab=PBIAS}
N -880 -220 -880 -100 {lab=PBIAS}
N -880 -100 -880 90 {lab=PBIAS}
N -880 -100 -800 -100 {lab=PBIAS}
N -920 -300 -920 -220 {lab=PBIAS}
N -920 -220 -880 -220 {lab=PBIAS}
N -600 -300 -600 -330 {lab=VDD}
N -600 -330 -600 -420 {lab=VDD}
N -600 -270 -600 -220 {lab=PDIO}
N -600 -220 -600 70 {lab=PDIO}
N -560 -300 -560 -220 {lab=PDIO}
N -560 -220 -600 -220 {lab=PDIO}
N -600 100 -600 130 {lab=VSS}
N -600 130 -600 260 {lab=VSS}
N -560 100 -400 100 {lab=DA}
N -400 100 -400 20 {lab=DA}
N -400 20 -360 20 {lab=DA}
N -360 -120 -360 20 {lab=DA}
N -360 20 -360 70 {lab=DA}
N -360 100 -360 130 {lab=VSS}
N -360 130 -360 260 {lab=VSS}
N -460 -150 -400 -150 {lab=VPK}
N -360 -150 -280 -150 {lab=VDD}
N 0 -300 0 -330 {lab=VDD}
N 0 -330 0 -420 {lab=VDD}
N -100 -300 -40 -300 {lab=PBIAS}
N 0 -270 0 -220 {lab=CTAIL}
N -360 -220 0 -220 {lab=CTAIL}
N 0 -220 360 -220 {lab=CTAIL}
N -360 -220 -360 -180 {lab=CTAIL}
N 360 -220 360 -180 {lab=CTAIL}
N 400 -150 460 -150 {lab=VREF}
N 360 -150 280 -150 {lab=VDD}
N 360 -120 360 20 {lab=DB}
N 360 20 360 70 {lab=DB}
N 400 100 400 20 {lab=DB}
N 400 20 360 20 {lab=DB}
N 400 100 560 100 {lab=DB}
N 360 100 360 130 {lab=VSS}
N 360 130 360 260 {lab=VSS}
N 600 100 600 130 {lab=VSS}
N 600 130 600 260 {lab=VSS}
N 600 -300 600 -330 {lab=VDD}
N 600 -330 600 -420 {lab=VDD}
N 500 -300 560 -300 {lab=PDIO}
N 600 -270 600 -20 {lab=VCTRL}
N 600 -20 600 70 {lab=VCTRL}
N 600 -20 800 -20 {lab=VCTRL}
N 800 -20 940 -20 {lab=VCTRL}
N 800 -20 800 70 {lab=VCTRL}
N 800 130 800 260 {lab=VSS}
N -1100 480 -640 480 {lab=VDD}
N -640 480 -200 480 {lab=VDD}
N -200 480 0 480 {lab=VDD}
N -1100 1160 -1060 1160 {lab=VSS}
N -1060 1160 -800 1160 {lab=VSS}
N -800 1160 -480 1160 {lab=VSS}
N -480 1160 -200 1160 {lab=VSS}
N -1060 560 -1060 620 {lab=VREF}
N -1060 680 -1060 720 {lab=VFR}
N -1060 720 -1060 760 {lab=VFR}
N -1060 720 -840 720 {lab=VFR}
N -1060 820 -1060 1160 {lab=VSS}
N -640 580 -640 550 {lab=VDD}
N -640 550 -640 480 {lab=VDD}
N -740 580 -680 580 {lab=PBIAS}
N -640 610 -640 660 {lab=UTAIL}
N -800 660 -640 660 {lab=UTAIL}
N -640 660 -480 660 {lab=UTAIL}
N -800 660 -800 690 {lab=UTAIL}
N -480 660 -480 690 {lab=UTAIL}
N -800 720 -720 720 {lab=VDD}
N -480 720 -560 720 {lab=VDD}
N -440 720 -380 720 {lab=VPK}
N -800 750 -800 860 {lab=UDIO}
N -800 860 -800 910 {lab=UDIO}
N -760 940 -760 860 {lab=UDIO}
N -760 860 -800 860 {lab=UDIO}
N -760 940 -520 940 {lab=UDIO}
N -800 940 -800 970 {lab=VSS}
N -800 970 -800 1160 {lab=VSS}
N -480 940 -480 970 {lab=VSS}
N -480 970 -480 1160 {lab=VSS}
N -480 750 -480 860 {lab=UOUT}
N -480 860 -480 910 {lab=UOUT}
N -480 860 -400 860 {lab=UOUT}
N -400 860 -400 1020 {lab=UOUT}
N -400 1020 -240 1020 {lab=UOUT}
N -400 860 -400 820 {lab=UOUT}
N -200 860 -120 860 {lab=VSS}
N -200 890 -200 940 {lab=USRC}
N -200 940 -200 990 {lab=USRC}
N -200 940 -240 940 {lab=USRC}
N -300 860 -240 860 {lab=IB}
N -200 1020 -200 1050 {lab=VSS}
N -200 1050 -200 1160 {lab=VSS}
N -200 600 -200 570 {lab=VDD}
N -200 570 -200 480 {lab=VDD}
N -200 630 -200 700 {lab=BSTP}
N -200 700 -200 830 {lab=BSTP}
N -160 600 -160 700 {lab=BSTP}
N -160 700 -200 700 {lab=BSTP}
N -160 600 -40 600 {lab=BSTP}
N 0 600 0 570 {lab=VDD}
N 0 570 0 480 {lab=VDD}
N 0 630 0 700 {lab=VCTRL}
N -1100 1400 -660 1400 {lab=VDD}
N -1100 2080 -1060 2080 {lab=VSS}
N -1060 2080 -820 2080 {lab=VSS}
N -820 2080 -500 2080 {lab=VSS}
N -500 2080 -280 2080 {lab=VSS}
N -1060 1480 -1060 1540 {lab=VPK}
N -1060 1600 -1060 1640 {lab=VPKD}
N -1060 1640 -1060 1680 {lab=VPKD}
N -1060 1640 -860 1640 {lab=VPKD}
N -1060 1740 -1060 2080 {lab=VSS}
N -660 1500 -660 1470 {lab=VDD}
N -660 1470 -660 1400 {lab=VDD}
N -760 1500 -700 1500 {lab=PBIAS}
N -660 1530 -660 1580 {lab=DTAIL}
N -820 1580 -660 1580 {lab=DTAIL}
N -660 1580 -500 1580 {lab=DTAIL}
N -820 1580 -820 1610 {lab=DTAIL}
N -500 1580 -500 1610 {lab=DTAIL}
N -820 1640 -740 1640 {lab=VDD}
N -500 1640 -580 1640 {lab=VDD}
N -460 1640 -400 1640 {lab=VREF}
N -820 1670 -820 1780 {lab=DDIO}
N -820 1780 -820 1830 {lab=DDIO}
N -780 1860 -780 1780 {lab=DDIO}
N -780 1780 -820 1780 {lab=DDIO}
N -780 1860 -540 1860 {lab=DDIO}
N -820 1860 -820 1890 {lab=VSS}
N -820 1890 -820 2080 {lab=VSS}
N -500 1860 -500 1890 {lab=VSS}
N -500 1890 -500 2080 {lab=VSS}
N -500 1670 -500 1780 {lab=DOUT}
N -500 1780 -500 1830 {lab=DOUT}
N -500 1780 -420 1780 {lab=DOUT}
N -420 1780 -320 1780 {lab=DOUT}
N -420 1780 -420 1740 {lab=DOUT}
N -280 1750 -280 1680 {lab=VCTRL}
N -280 1780 -200 1780 {lab=VSS}
N -280 1810 -280 1860 {lab=DSNK}
N -280 1860 -280 1910 {lab=DSNK}
N -280 1860 -320 1860 {lab=DSNK}
N -380 1940 -320 1940 {lab=IB}
N -280 1940 -280 1970 {lab=VSS}
N -280 1970 -280 2080 {lab=VSS}
