v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
peak_det.sch
Full-wave peak detector with gated release
------------------------------------------------------------------} -1800 -780 0 0 0.3 0.3 {}
C {iopin.sym} -1800 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1800 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1800 -200 0 0 {name=p3 lab=INP}
C {ipin.sym} -1800 -160 0 0 {name=p4 lab=INN}
C {ipin.sym} -1800 -120 0 0 {name=p5 lab=VREF}
C {ipin.sym} -1800 200 0 0 {name=p6 lab=IB}
C {opin.sym} 2200 -200 0 0 {name=p7 lab=VPK}
N -1800 -500 -1360 -500 {lab=VDD}
N -1360 -500 -960 -500 {lab=VDD}
N -960 -500 -740 -500 {lab=VDD}
N -740 -500 -520 -500 {lab=VDD}
N -520 -500 -260 -500 {lab=VDD}
N -260 -500 -40 -500 {lab=VDD}
N -40 -500 180 -500 {lab=VDD}
N 180 -500 1220 -500 {lab=VDD}
N 1220 -500 1400 -500 {lab=VDD}
N 1400 -500 1580 -500 {lab=VDD}
N 1580 -500 1860 -500 {lab=VDD}
N 1860 -500 2040 -500 {lab=VDD}
N -1800 400 -1580 400 {lab=VSS}
N -1580 400 -1360 400 {lab=VSS}
N -1360 400 -960 400 {lab=VSS}
N -960 400 -740 400 {lab=VSS}
N -740 400 -260 400 {lab=VSS}
N -260 400 -40 400 {lab=VSS}
N -40 400 560 400 {lab=VSS}
N 560 400 800 400 {lab=VSS}
N 800 400 1040 400 {lab=VSS}
N 1040 400 1400 400 {lab=VSS}
N 1400 400 1860 400 {lab=VSS}
N 1860 400 2040 400 {lab=VSS}

T {Bias} -1640 -590 0 0 0.3 0.3 {}
T {IB diode, 0.25 uA per
2 um finger, wide for
a low Vdsat on every copy} -1590 318 0 1 0.2 0.2 {}
T {PMOS reference 1 uA} -1350 318 0 0 0.2 0.2 {}
T {PMOS reference
diode} -1370 -342 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 280 0 1 {name=MB0 w=40u l=8u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 280 0 0 {name=MBP w=8u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 -380 0 1 {name=MP0 w=8u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1250 -320 0 1 {name=l1 sig_type=std_logic lab=PBIAS}
N -1800 200 -1580 200 {lab=IB}
N -1580 200 -1480 200 {lab=IB}
N -1580 250 -1580 200 {lab=IB}
N -1480 200 -1480 280 {lab=IB}
N -1540 280 -1480 280 {lab=IB}
N -1480 280 -1400 280 {lab=IB}
N -1580 280 -1580 310 {lab=VSS}
N -1580 310 -1580 400 {lab=VSS}
N -1360 280 -1360 310 {lab=VSS}
N -1360 310 -1360 400 {lab=VSS}
N -1360 -380 -1360 -410 {lab=VDD}
N -1360 -410 -1360 -500 {lab=VDD}
N -1320 -380 -1300 -380 {lab=PBIAS}
N -1300 -380 -1300 -320 {lab=PBIAS}
N -1360 -350 -1360 -320 {lab=PBIAS}
N -1360 -320 -1300 -320 {lab=PBIAS}
N -1300 -320 -1250 -320 {lab=PBIAS}
N -1360 -320 -1360 250 {lab=PBIAS}

T {Pair A, INP over INN} -1040 -590 0 0 0.3 0.3 {}
T {Each pair subtracts the drain current of one side from a copy
of the other side's diode, so no standing current has to be removed.} -1040 -555 0 0 0.2 0.2 {}
T {diode of the INP side,
wide, keeps the input
out of triode at 1.08 V} -970 -342 0 1 0.2 0.2 {}
T {half copy
against MA2Y} -730 -342 0 0 0.2 0.2 {}
T {half copy
against MA2G} -510 -342 0 0 0.2 0.2 {}
T {input, wide for the
source node headroom,
long for the gate offset} -950 -42 0 0 0.2 0.2 {}
T {half of the INN
input, into the
hold node} -690 -60 0 0 0.2 0.2 {}
T {half of the INN input,
into the carrier gate} -510 -42 0 0 0.2 0.2 {}
T {degeneration 76 kOhm, sets Gm} -880 60 0 0 0.2 0.2 {hcenter=true}
T {tail 3 uA, room for
over-levels above 2 VREF,
50 mV over Vdsat at ss_cold} -1000 300 0 1 0.2 0.2 {}
T {tail 3 uA, room for
over-levels above 2 VREF,
50 mV over Vdsat at ss_cold} -700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 280 0 0 {name=MTA1 w=24u l=8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 280 0 1 {name=MTA2 w=24u l=8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 -80 0 0 {name=MA1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -80 0 1 {name=MA2Y w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -80 0 0 {name=MA2G w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -880 100 3 1 {name=RSA w=0.5e-6 l=150e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -380 0 1 {name=MDA w=8u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -380 0 0 {name=MXYA w=4u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -380 0 0 {name=MXGA w=4u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -960 -230 0 0 {name=l2 sig_type=std_logic lab=NA}
C {lab_pin.sym} -740 -230 0 1 {name=l3 sig_type=std_logic lab=YA}
C {lab_pin.sym} -520 -230 0 1 {name=l4 sig_type=std_logic lab=GA}
C {lab_pin.sym} -600 -380 0 0 {name=l5 sig_type=std_logic lab=NA}
C {lab_pin.sym} -1040 -80 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} -920 -80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -80 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -80 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -630 -140 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} -960 100 0 0 {name=l11 sig_type=std_logic lab=SA1}
C {lab_pin.sym} -740 100 0 1 {name=l12 sig_type=std_logic lab=SA2}
C {lab_pin.sym} -1040 280 0 0 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} -660 280 0 1 {name=l101 sig_type=std_logic lab=IB}
N -960 -380 -960 -410 {lab=VDD}
N -960 -410 -960 -500 {lab=VDD}
N -920 -380 -900 -380 {lab=NA}
N -900 -380 -900 -300 {lab=NA}
N -960 -350 -960 -300 {lab=NA}
N -960 -300 -900 -300 {lab=NA}
N -960 -300 -960 -230 {lab=NA}
N -960 -230 -960 -110 {lab=NA}
N -900 -380 -780 -380 {lab=NA}
N -740 -380 -740 -410 {lab=VDD}
N -740 -410 -740 -500 {lab=VDD}
N -740 -350 -740 -230 {lab=YA}
N -740 -230 -740 -110 {lab=YA}
N -520 -380 -520 -410 {lab=VDD}
N -520 -410 -520 -500 {lab=VDD}
N -560 -380 -600 -380 {lab=NA}
N -520 -350 -520 -230 {lab=GA}
N -520 -230 -520 -110 {lab=GA}
N -1000 -80 -1040 -80 {lab=INP}
N -960 -80 -920 -80 {lab=VSS}
N -740 -80 -780 -80 {lab=VSS}
N -520 -80 -480 -80 {lab=VSS}
N -700 -80 -630 -80 {lab=INN}
N -630 -80 -560 -80 {lab=INN}
N -630 -80 -630 -140 {lab=INN}
N -960 -50 -960 100 {lab=SA1}
N -960 100 -960 250 {lab=SA1}
N -960 100 -910 100 {lab=SA1}
N -740 -50 -740 20 {lab=SA2}
N -520 -50 -520 20 {lab=SA2}
N -520 20 -740 20 {lab=SA2}
N -740 20 -740 100 {lab=SA2}
N -740 100 -740 250 {lab=SA2}
N -850 100 -740 100 {lab=SA2}
N -1000 280 -1040 280 {lab=IB}
N -700 280 -660 280 {lab=IB}
N -960 280 -960 310 {lab=VSS}
N -960 310 -960 400 {lab=VSS}
N -740 280 -740 310 {lab=VSS}
N -740 310 -740 400 {lab=VSS}

T {Pair B, INN over INP} -340 -590 0 0 0.3 0.3 {}
T {diode of the INN side,
wide, keeps the input
out of triode at 1.08 V} -270 -342 0 1 0.2 0.2 {}
T {half copy
against MB2Y} -30 -342 0 0 0.2 0.2 {}
T {half copy
against MB2G} 190 -342 0 0 0.2 0.2 {}
T {input, wide for the
source node headroom,
long for the gate offset} -250 -42 0 0 0.2 0.2 {}
T {half of the INP
input, into the
hold node} 10 -60 0 0 0.2 0.2 {}
T {half of the INP input,
into the carrier gate} 190 -42 0 0 0.2 0.2 {}
T {degeneration 76 kOhm, sets Gm} -180 60 0 0 0.2 0.2 {hcenter=true}
T {tail 3 uA, room for
over-levels above 2 VREF,
50 mV over Vdsat at ss_cold} -300 300 0 1 0.2 0.2 {}
T {tail 3 uA, room for
over-levels above 2 VREF,
50 mV over Vdsat at ss_cold} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 280 0 0 {name=MTB1 w=24u l=8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 280 0 1 {name=MTB2 w=24u l=8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -80 0 0 {name=MB1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -80 0 1 {name=MB2Y w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=MB2G w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 100 3 1 {name=RSB w=0.5e-6 l=150e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -380 0 1 {name=MDB w=8u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -380 0 0 {name=MXYB w=4u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=MXGB w=4u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -230 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} -40 -230 0 1 {name=l15 sig_type=std_logic lab=YB}
C {lab_pin.sym} 180 -230 0 1 {name=l16 sig_type=std_logic lab=GB}
C {lab_pin.sym} 100 -380 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} -340 -80 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} -220 -80 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -80 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 -140 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} -260 100 0 0 {name=l23 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -40 100 0 1 {name=l24 sig_type=std_logic lab=SB2}
C {lab_pin.sym} -340 280 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} 40 280 0 1 {name=l102 sig_type=std_logic lab=IB}
N -260 -380 -260 -410 {lab=VDD}
N -260 -410 -260 -500 {lab=VDD}
N -220 -380 -200 -380 {lab=NB}
N -200 -380 -200 -300 {lab=NB}
N -260 -350 -260 -300 {lab=NB}
N -260 -300 -200 -300 {lab=NB}
N -260 -300 -260 -230 {lab=NB}
N -260 -230 -260 -110 {lab=NB}
N -200 -380 -80 -380 {lab=NB}
N -40 -380 -40 -410 {lab=VDD}
N -40 -410 -40 -500 {lab=VDD}
N -40 -350 -40 -230 {lab=YB}
N -40 -230 -40 -110 {lab=YB}
N 180 -380 180 -410 {lab=VDD}
N 180 -410 180 -500 {lab=VDD}
N 140 -380 100 -380 {lab=NB}
N 180 -350 180 -230 {lab=GB}
N 180 -230 180 -110 {lab=GB}
N -300 -80 -340 -80 {lab=INN}
N -260 -80 -220 -80 {lab=VSS}
N -40 -80 -80 -80 {lab=VSS}
N 180 -80 220 -80 {lab=VSS}
N 0 -80 70 -80 {lab=INP}
N 70 -80 140 -80 {lab=INP}
N 70 -80 70 -140 {lab=INP}
N -260 -50 -260 100 {lab=SB1}
N -260 100 -260 250 {lab=SB1}
N -260 100 -210 100 {lab=SB1}
N -40 -50 -40 20 {lab=SB2}
N 180 -50 180 20 {lab=SB2}
N 180 20 -40 20 {lab=SB2}
N -40 20 -40 100 {lab=SB2}
N -40 100 -40 250 {lab=SB2}
N -150 100 -40 100 {lab=SB2}
N -300 280 -340 280 {lab=IB}
N 0 280 40 280 {lab=IB}
N -260 280 -260 310 {lab=VSS}
N -260 310 -260 400 {lab=VSS}
N -40 280 -40 310 {lab=VSS}
N -40 310 -40 400 {lab=VSS}

T {Hold} 520 -590 0 0 0.3 0.3 {}
T {YA and YB never fall below the pair's source node, about 0.3 V,
from where a bare charge diode leaks into an empty hold capacitor.
The charge path therefore passes through a switch held by the
carrier gate.} 500 -450 0 0 0.2 0.2 {}
T {one-way charge
path, min. size} 690 -42 0 0 0.2 0.2 {}
T {one-way charge
path, min. size} 910 -42 0 1 0.2 0.2 {}
T {charge only while the
carrier gate is open} 810 118 0 0 0.2 0.2 {}
T {hold cap 2 pF} 815 285 0 0 0.2 0.2 {}
T {held current,
long L against DIBL} 550 318 0 1 0.2 0.2 {}
T {held current,
long L against DIBL} 1050 318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 280 0 1 {name=MHA w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 280 0 0 {name=MHB w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 0 {name=MCA w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -80 0 1 {name=MCB w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 80 0 0 {name=MCS w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -200 0 0 {name=l26 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1040 -200 0 1 {name=l27 sig_type=std_logic lab=YB}
C {lab_pin.sym} 720 -80 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -80 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 25 0 1 {name=l30 sig_type=std_logic lab=CHG}
C {lab_pin.sym} 720 80 0 0 {name=l31 sig_type=std_logic lab=EN}
C {lab_pin.sym} 840 80 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 200 0 1 {name=l33 sig_type=std_logic lab=HOLD}
N 560 -200 680 -200 {lab=YA}
N 680 -200 680 -150 {lab=YA}
N 680 -150 680 -110 {lab=YA}
N 640 -80 620 -80 {lab=YA}
N 620 -80 620 -150 {lab=YA}
N 620 -150 680 -150 {lab=YA}
N 560 -200 560 250 {lab=YA}
N 920 -200 1040 -200 {lab=YB}
N 920 -200 920 -150 {lab=YB}
N 920 -150 920 -110 {lab=YB}
N 960 -80 980 -80 {lab=YB}
N 980 -80 980 -150 {lab=YB}
N 980 -150 920 -150 {lab=YB}
N 1040 -200 1040 250 {lab=YB}
N 680 -80 720 -80 {lab=VSS}
N 920 -80 880 -80 {lab=VSS}
N 680 -50 680 0 {lab=CHG}
N 920 -50 920 0 {lab=CHG}
N 680 0 800 0 {lab=CHG}
N 800 0 920 0 {lab=CHG}
N 800 0 800 25 {lab=CHG}
N 800 25 800 50 {lab=CHG}
N 760 80 720 80 {lab=EN}
N 800 80 840 80 {lab=VSS}
N 800 110 800 160 {lab=HOLD}
N 620 160 700 160 {lab=HOLD}
N 700 160 800 160 {lab=HOLD}
N 800 160 980 160 {lab=HOLD}
N 700 160 700 200 {lab=HOLD}
N 800 160 800 230 {lab=HOLD}
N 800 290 800 400 {lab=VSS}
N 600 280 620 280 {lab=HOLD}
N 620 280 620 160 {lab=HOLD}
N 1000 280 980 280 {lab=HOLD}
N 980 280 980 160 {lab=HOLD}
N 560 280 560 310 {lab=VSS}
N 560 310 560 400 {lab=VSS}
N 1040 280 1040 310 {lab=VSS}
N 1040 310 1040 400 {lab=VSS}

T {Clamp of the hold nodes} 1160 -590 0 0 0.3 0.3 {}
T {clamp shifter
bias 125 nA} 1390 -342 0 1 0.2 0.2 {}
T {follower, keeps YA
under the charge level
between peaks} 1210 25 0 1 0.2 0.2 {}
T {follower, keeps YB
under the charge level
between peaks} 1590 25 0 0 0.2 0.2 {}
T {shifts HOLD up by a PMOS
Vsg, wide for a low shift} 1410 318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -380 0 1 {name=MFB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 280 0 0 {name=MFP w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -80 0 1 {name=MKA w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -80 0 0 {name=MKB w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -380 0 1 {name=l34 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1400 -200 0 1 {name=l35 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1180 -80 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -80 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l38 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1580 0 0 1 {name=l39 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1440 280 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 280 0 0 {name=l41 sig_type=std_logic lab=HOLD}
N 1400 -380 1400 -410 {lab=VDD}
N 1400 -410 1400 -500 {lab=VDD}
N 1440 -380 1480 -380 {lab=PBIAS}
N 1400 -350 1400 -200 {lab=CLAMP}
N 1400 -200 1400 -80 {lab=CLAMP}
N 1400 -80 1400 250 {lab=CLAMP}
N 1260 -80 1400 -80 {lab=CLAMP}
N 1400 -80 1540 -80 {lab=CLAMP}
N 1220 -80 1180 -80 {lab=VSS}
N 1580 -80 1620 -80 {lab=VSS}
N 1220 -110 1220 -500 {lab=VDD}
N 1580 -110 1580 -500 {lab=VDD}
N 1220 -50 1220 0 {lab=YA}
N 1580 -50 1580 0 {lab=YB}
N 1400 280 1440 280 {lab=VDD}
N 1360 280 1320 280 {lab=HOLD}
N 1400 310 1400 400 {lab=VSS}


C {lab_pin.sym} -1800 800 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1800 1700 0 0 {name=l46 sig_type=std_logic lab=VSS}
N -1800 800 -1200 800 {lab=VDD}
N -1200 800 -900 800 {lab=VDD}
N -900 800 -600 800 {lab=VDD}
N -600 800 100 800 {lab=VDD}
N 100 800 750 800 {lab=VDD}
N 750 800 1200 800 {lab=VDD}
N 1200 800 2240 800 {lab=VDD}
N -1800 1700 -1580 1700 {lab=VSS}
N -1580 1700 -1340 1700 {lab=VSS}
N -1340 1700 -1020 1700 {lab=VSS}
N -1020 1700 -780 1700 {lab=VSS}
N -780 1700 -460 1700 {lab=VSS}
N -460 1700 -220 1700 {lab=VSS}
N -220 1700 100 1700 {lab=VSS}
N 100 1700 220 1700 {lab=VSS}
N 220 1700 630 1700 {lab=VSS}
N 630 1700 870 1700 {lab=VSS}
N 870 1700 1200 1700 {lab=VSS}
N 1200 1700 1440 1700 {lab=VSS}
N 1440 1700 1920 1700 {lab=VSS}
N 1920 1700 2240 1700 {lab=VSS}
N 2240 1700 2460 1700 {lab=VSS}
N 2460 1700 2700 1700 {lab=VSS}
N 2700 1700 2820 1700 {lab=VSS}
N 2820 1700 2940 1700 {lab=VSS}
N 2940 1700 3060 1700 {lab=VSS}
N 3060 1700 3180 1700 {lab=VSS}

T {Carrier gate, 0.28 uA and a sixteenth of the held current} -1700 710 0 0 0.3 0.3 {}
T {GA and GB idle at the pair's source node, so each is read by an NMOS whose source is a follower
replica of that node. GX then falls only to that replica, and a PMOS inverter reads it.} -1700 745 0 0 0.2 0.2 {}
T {0.25 uA pull-up of GX} -890 938 0 0 0.2 0.2 {}
T {pulls GX down
while GA is high} -1010 1138 0 0 0.2 0.2 {}
T {pulls GX down
while GB is high} -790 1138 0 1 0.2 0.2 {}
T {replica of the INN half
of pair A, at its
current density} -1250 1200 0 1 0.2 0.2 {}
T {replica of the INP half
of pair B, at its
current density} -550 1200 0 0 0.2 0.2 {}
T {replica tail 0.5 uA,
same density as
the pair tails} -1030 1618 0 1 0.2 0.2 {}
T {replica tail 0.5 uA,
same density as
the pair tails} -770 1618 0 0 0.2 0.2 {}
T {threshold, about
1/16 of MHA} -1330 1438 0 0 0.2 0.2 {}
T {threshold, about
1/16 of MHB} -470 1438 0 1 0.2 0.2 {}
T {0.28 uA, keeps the gate
shut with no carrier
under mismatch, and
opens it after 6 dB down at ss_hot} -1570 1438 0 0 0.2 0.2 {}
T {0.28 uA, keeps the gate
shut with no carrier
under mismatch, and
opens it after 6 dB down at ss_hot} -230 1438 0 1 0.2 0.2 {}
T {gate inverter, PMOS because
GX only falls to the
replica source} 110 938 0 0 0.2 0.2 {}
T {0.5 uA pull-down of
the release enable} 10 1600 0 1 0.2 0.2 {}
T {50 fF, slows EN so a gate
near its threshold cannot
chatter at the carrier rate} 235 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 1400 0 0 {name=MHGA w=0.5u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 1400 0 1 {name=MHGB w=0.5u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 1400 0 0 {name=MIGA w=2.25u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1400 0 1 {name=MIGB w=2.25u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 1180 0 0 {name=MRA w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1580 0 1 {name=MRTA w=4u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 1180 0 1 {name=MRB w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1580 0 0 {name=MRTB w=4u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 1100 0 0 {name=MGA w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 1100 0 1 {name=MGB w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 900 0 0 {name=MGP w=2u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 900 0 0 {name=MGI w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1580 0 0 {name=MGD w=4u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 1400 0 0 {name=CEN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -980 900 0 0 {name=l47 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -900 975 0 1 {name=l48 sig_type=std_logic lab=GX}
C {lab_pin.sym} -980 1100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 1100 0 0 {name=l50 sig_type=std_logic lab=GA}
C {lab_pin.sym} -820 1100 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -700 1100 0 1 {name=l52 sig_type=std_logic lab=GB}
C {lab_pin.sym} -1160 1180 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1280 1180 0 0 {name=l54 sig_type=std_logic lab=INN}
C {lab_pin.sym} -640 1180 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 1180 0 1 {name=l56 sig_type=std_logic lab=INP}
C {lab_pin.sym} -1020 1400 0 1 {name=l57 sig_type=std_logic lab=SRA}
C {lab_pin.sym} -780 1400 0 0 {name=l58 sig_type=std_logic lab=SRB}
C {lab_pin.sym} -900 1640 0 0 {name=l59 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1420 1400 0 0 {name=l60 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -1660 1400 0 0 {name=l61 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1580 1300 0 0 {name=l62 sig_type=std_logic lab=GA}
C {lab_pin.sym} -380 1400 0 1 {name=l63 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -140 1400 0 1 {name=l64 sig_type=std_logic lab=IB}
C {lab_pin.sym} -220 1300 0 1 {name=l65 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 900 0 0 {name=l66 sig_type=std_logic lab=GX}
C {lab_pin.sym} 220 1250 0 1 {name=l67 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1580 0 0 {name=l68 sig_type=std_logic lab=IB}
N -900 900 -900 870 {lab=VDD}
N -900 870 -900 800 {lab=VDD}
N -940 900 -980 900 {lab=PBIAS}
N -900 930 -900 975 {lab=GX}
N -900 975 -900 1020 {lab=GX}
N -1020 1020 -900 1020 {lab=GX}
N -900 1020 -780 1020 {lab=GX}
N -1020 1020 -1020 1070 {lab=GX}
N -780 1020 -780 1070 {lab=GX}
N -1020 1100 -980 1100 {lab=VSS}
N -1060 1100 -1100 1100 {lab=GA}
N -780 1100 -820 1100 {lab=VSS}
N -740 1100 -700 1100 {lab=GB}
N -1200 1150 -1200 800 {lab=VDD}
N -1200 1180 -1160 1180 {lab=VSS}
N -1240 1180 -1280 1180 {lab=INN}
N -600 1150 -600 800 {lab=VDD}
N -600 1180 -640 1180 {lab=VSS}
N -560 1180 -520 1180 {lab=INP}
N -1020 1130 -1020 1250 {lab=SRA}
N -1200 1210 -1200 1250 {lab=SRA}
N -1200 1250 -1020 1250 {lab=SRA}
N -1020 1250 -1020 1400 {lab=SRA}
N -1020 1400 -1020 1550 {lab=SRA}
N -780 1130 -780 1250 {lab=SRB}
N -600 1210 -600 1250 {lab=SRB}
N -600 1250 -780 1250 {lab=SRB}
N -780 1250 -780 1400 {lab=SRB}
N -780 1400 -780 1550 {lab=SRB}
N -980 1580 -900 1580 {lab=IB}
N -900 1580 -820 1580 {lab=IB}
N -900 1580 -900 1640 {lab=IB}
N -1020 1580 -1020 1610 {lab=VSS}
N -1020 1610 -1020 1700 {lab=VSS}
N -780 1580 -780 1610 {lab=VSS}
N -780 1610 -780 1700 {lab=VSS}
N -1380 1400 -1420 1400 {lab=HOLD}
N -1340 1400 -1340 1430 {lab=VSS}
N -1340 1430 -1340 1700 {lab=VSS}
N -1620 1400 -1660 1400 {lab=IB}
N -1580 1400 -1580 1430 {lab=VSS}
N -1580 1430 -1580 1700 {lab=VSS}
N -1580 1370 -1580 1300 {lab=GA}
N -1580 1300 -1340 1300 {lab=GA}
N -1340 1300 -1340 1370 {lab=GA}
N -420 1400 -380 1400 {lab=HOLD}
N -460 1400 -460 1430 {lab=VSS}
N -460 1430 -460 1700 {lab=VSS}
N -180 1400 -140 1400 {lab=IB}
N -220 1400 -220 1430 {lab=VSS}
N -220 1430 -220 1700 {lab=VSS}
N -460 1370 -460 1300 {lab=GB}
N -460 1300 -220 1300 {lab=GB}
N -220 1300 -220 1370 {lab=GB}
N 100 900 100 870 {lab=VDD}
N 100 870 100 800 {lab=VDD}
N 60 900 20 900 {lab=GX}
N 100 930 100 1250 {lab=EN}
N 100 1250 100 1550 {lab=EN}
N 100 1250 220 1250 {lab=EN}
N 220 1250 220 1370 {lab=EN}
N 60 1580 20 1580 {lab=IB}
N 100 1580 100 1610 {lab=VSS}
N 100 1610 100 1700 {lab=VSS}
N 220 1430 220 1700 {lab=VSS}

T {Readout} 1780 -590 0 0 0.3 0.3 {}
T {readout mirror} 1850 -342 0 1 0.2 0.2 {}
T {readout mirror} 2050 -342 0 0 0.2 0.2 {}
T {over-level tap
at VPK/1.2} 2010 -112 0 1 0.2 0.2 {}
T {333 kOhm with RA,
250 kOhm with the error
amplifier's divider} 2010 82 0 1 0.2 0.2 {}
T {readout copy of MHA,
ratio 3/4, sets the
regulated level} 1870 318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 280 0 0 {name=MR w=3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -380 0 1 {name=MPR w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -380 0 0 {name=MPO w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2040 -100 0 0 {name=RA w=0.5e-6 l=107e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2040 100 0 0 {name=RB w=0.5e-6 l=535e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 0 0 0 {name=l42 sig_type=std_logic lab=RDIO}
C {lab_pin.sym} 2040 0 0 1 {name=l43 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1780 280 0 0 {name=l44 sig_type=std_logic lab=HOLD}
N 1860 -380 1860 -410 {lab=VDD}
N 1860 -410 1860 -500 {lab=VDD}
N 2040 -380 2040 -410 {lab=VDD}
N 2040 -410 2040 -500 {lab=VDD}
N 1900 -380 1950 -380 {lab=RDIO}
N 1950 -380 2000 -380 {lab=RDIO}
N 1950 -380 1950 -300 {lab=RDIO}
N 1860 -350 1860 -300 {lab=RDIO}
N 1860 -300 1950 -300 {lab=RDIO}
N 1860 -300 1860 0 {lab=RDIO}
N 1860 0 1860 250 {lab=RDIO}
N 2040 -350 2040 -200 {lab=VPK}
N 2040 -200 2040 -130 {lab=VPK}
N 2040 -200 2200 -200 {lab=VPK}
N 2040 -70 2040 0 {lab=TAP}
N 2040 0 2040 70 {lab=TAP}
N 2040 130 2040 400 {lab=VSS}
N 1820 280 1780 280 {lab=HOLD}
N 1860 280 1860 310 {lab=VSS}
N 1860 310 1860 400 {lab=VSS}

T {Over-level comparator} 550 710 0 0 0.3 0.3 {}
T {comparator tail
0.25 uA} 690 915 0 1 0.2 0.2 {}
T {over-level
comparator input} 580 1100 0 1 0.2 0.2 {}
T {over-level
comparator input} 920 1100 0 0 0.2 0.2 {}
T {comparator load} 620 1538 0 1 0.2 0.2 {}
T {comparator load} 880 1538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 900 0 0 {name=MOT w=2u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 1080 0 0 {name=MOA w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1080 0 1 {name=MOB w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1500 0 1 {name=MOL1 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1500 0 0 {name=MOL2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 900 0 0 {name=l69 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 750 955 0 1 {name=l70 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 670 1080 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 1080 0 0 {name=l72 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 830 1080 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 950 1080 0 1 {name=l74 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 630 1300 0 0 {name=l75 sig_type=std_logic lab=CDIO}
C {lab_pin.sym} 870 1300 0 1 {name=l76 sig_type=std_logic lab=OVER}
N 750 900 750 870 {lab=VDD}
N 750 870 750 800 {lab=VDD}
N 710 900 670 900 {lab=PBIAS}
N 750 930 750 955 {lab=CTAIL}
N 750 955 750 980 {lab=CTAIL}
N 630 980 750 980 {lab=CTAIL}
N 750 980 870 980 {lab=CTAIL}
N 630 980 630 1050 {lab=CTAIL}
N 870 980 870 1050 {lab=CTAIL}
N 630 1080 670 1080 {lab=VDD}
N 590 1080 550 1080 {lab=TAP}
N 870 1080 830 1080 {lab=VDD}
N 910 1080 950 1080 {lab=VREF}
N 630 1110 630 1300 {lab=CDIO}
N 630 1300 630 1400 {lab=CDIO}
N 630 1400 630 1470 {lab=CDIO}
N 630 1400 750 1400 {lab=CDIO}
N 750 1400 750 1500 {lab=CDIO}
N 670 1500 750 1500 {lab=CDIO}
N 750 1500 830 1500 {lab=CDIO}
N 870 1110 870 1300 {lab=OVER}
N 870 1300 870 1470 {lab=OVER}
N 630 1500 630 1530 {lab=VSS}
N 630 1530 630 1700 {lab=VSS}
N 870 1500 870 1530 {lab=VSS}
N 870 1530 870 1700 {lab=VSS}

T {Release} 1100 710 0 0 0.3 0.3 {}
T {release bias 125 nA} 1210 938 0 0 0.2 0.2 {}
T {wide diode, weak
inversion ratios} 1190 1618 0 1 0.2 0.2 {}
T {fast release sink,
about 0.7 us} 1450 1618 0 0 0.2 0.2 {}
T {release switch,
carrier} 1450 1288 0 0 0.2 0.2 {}
T {release switch,
over-level} 1730 1288 0 0 0.2 0.2 {}
T {droop sink, 1 to 3
mV/us on VPK} 1930 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 900 0 0 {name=MPS w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1580 0 1 {name=MSD w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1580 0 0 {name=MFS w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1250 0 0 {name=MSC w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1250 0 0 {name=MS3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1580 0 0 {name=MSS w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 900 0 0 {name=l77 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1200 1200 0 0 {name=l78 sig_type=std_logic lab=SLOWB}
C {lab_pin.sym} 1480 1250 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1250 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1760 1250 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1250 0 0 {name=l82 sig_type=std_logic lab=OVER}
C {lab_pin.sym} 1440 1450 0 1 {name=l83 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1440 1150 0 0 {name=l84 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1840 1580 0 0 {name=l85 sig_type=std_logic lab=SLOWB}
N 1200 900 1200 870 {lab=VDD}
N 1200 870 1200 800 {lab=VDD}
N 1160 900 1120 900 {lab=PBIAS}
N 1200 930 1200 1200 {lab=SLOWB}
N 1200 1200 1200 1500 {lab=SLOWB}
N 1200 1500 1200 1550 {lab=SLOWB}
N 1240 1580 1300 1580 {lab=SLOWB}
N 1300 1580 1300 1500 {lab=SLOWB}
N 1200 1500 1300 1500 {lab=SLOWB}
N 1300 1580 1400 1580 {lab=SLOWB}
N 1200 1580 1200 1610 {lab=VSS}
N 1200 1610 1200 1700 {lab=VSS}
N 1440 1580 1440 1610 {lab=VSS}
N 1440 1610 1440 1700 {lab=VSS}
N 1440 1250 1480 1250 {lab=VSS}
N 1400 1250 1360 1250 {lab=EN}
N 1720 1250 1760 1250 {lab=VSS}
N 1680 1250 1640 1250 {lab=OVER}
N 1440 1280 1440 1350 {lab=FAST}
N 1440 1350 1720 1350 {lab=FAST}
N 1720 1280 1720 1350 {lab=FAST}
N 1440 1350 1440 1450 {lab=FAST}
N 1440 1450 1440 1550 {lab=FAST}
N 1440 1220 1440 1150 {lab=HOLD}
N 1440 1150 1720 1150 {lab=HOLD}
N 1720 1150 1720 1220 {lab=HOLD}
N 1720 1150 1920 1150 {lab=HOLD}
N 1920 1150 1920 1550 {lab=HOLD}
N 1880 1580 1840 1580 {lab=SLOWB}
N 1920 1580 1920 1610 {lab=VSS}
N 1920 1610 1920 1700 {lab=VSS}

T {Hold clear at power-up} 2100 710 0 0 0.3 0.3 {}
T {POR stays high until the bias current
outweighs the pull-up, on any supply ramp.} 2100 745 0 0 0.2 0.2 {}
T {weak pull-up of POR, four
long devices in series} 2350 890 0 0 0.2 0.2 {}
T {weak pull-up of POR} 2350 1015 0 0 0.2 0.2 {}
T {weak pull-up of POR} 2350 1135 0 0 0.2 0.2 {}
T {weak pull-up of POR,
under 0.3 uA at ff_cold} 2350 1255 0 0 0.2 0.2 {}
T {1 uA once IB is up,
outweighs the pull-up} 2250 1618 0 0 0.2 0.2 {}
T {clears the hold capacitor
while POR is high} 2470 1538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 900 0 0 {name=MPU1 w=0.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1020 0 0 {name=MPU2 w=0.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1140 0 0 {name=MPU3 w=0.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1260 0 0 {name=MPU4 w=0.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1580 0 0 {name=MPD w=8u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1500 0 0 {name=MPOR w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1020 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1140 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1260 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 960 0 0 {name=l89 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 2240 1080 0 0 {name=l90 sig_type=std_logic lab=PU2}
C {lab_pin.sym} 2240 1200 0 0 {name=l91 sig_type=std_logic lab=PU3}
C {lab_pin.sym} 2170 1320 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 1400 0 0 {name=l93 sig_type=std_logic lab=POR}
C {lab_pin.sym} 2160 1580 0 0 {name=l94 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2460 1420 0 1 {name=l95 sig_type=std_logic lab=HOLD}
N 2240 900 2240 870 {lab=VDD}
N 2240 870 2240 800 {lab=VDD}
N 2240 1020 2280 1020 {lab=VDD}
N 2240 1140 2280 1140 {lab=VDD}
N 2240 1260 2280 1260 {lab=VDD}
N 2240 930 2240 960 {lab=PU1}
N 2240 960 2240 990 {lab=PU1}
N 2240 1050 2240 1080 {lab=PU2}
N 2240 1080 2240 1110 {lab=PU2}
N 2240 1170 2240 1200 {lab=PU3}
N 2240 1200 2240 1230 {lab=PU3}
N 2200 900 2170 900 {lab=VSS}
N 2170 900 2170 1020 {lab=VSS}
N 2200 1020 2170 1020 {lab=VSS}
N 2170 1020 2170 1140 {lab=VSS}
N 2200 1140 2170 1140 {lab=VSS}
N 2170 1140 2170 1260 {lab=VSS}
N 2200 1260 2170 1260 {lab=VSS}
N 2170 1260 2170 1320 {lab=VSS}
N 2240 1290 2240 1400 {lab=POR}
N 2240 1400 2240 1550 {lab=POR}
N 2240 1400 2380 1400 {lab=POR}
N 2380 1400 2380 1500 {lab=POR}
N 2380 1500 2420 1500 {lab=POR}
N 2200 1580 2160 1580 {lab=IB}
N 2240 1580 2240 1610 {lab=VSS}
N 2240 1610 2240 1700 {lab=VSS}
N 2460 1470 2460 1420 {lab=HOLD}
N 2460 1500 2460 1530 {lab=VSS}
N 2460 1530 2460 1700 {lab=VSS}

T {Wire estimates} 2660 710 0 0 0.3 0.3 {}
T {estimated wire load of each
long inner node} 2690 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1500 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2820 1500 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2940 1500 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3060 1500 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3180 1500 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 1430 0 1 {name=l96 sig_type=std_logic lab=YA}
C {lab_pin.sym} 2820 1430 0 1 {name=l97 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2940 1430 0 1 {name=l98 sig_type=std_logic lab=NA}
C {lab_pin.sym} 3060 1430 0 1 {name=l99 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3180 1430 0 1 {name=l100 sig_type=std_logic lab=HOLD}
N 2700 1470 2700 1430 {lab=YA}
N 2820 1470 2820 1430 {lab=YB}
N 2940 1470 2940 1430 {lab=NA}
N 3060 1470 3060 1430 {lab=NB}
N 3180 1470 3180 1430 {lab=HOLD}
N 2700 1530 2700 1700 {lab=VSS}
N 2820 1530 2820 1700 {lab=VSS}
N 2940 1530 2940 1700 {lab=VSS}
N 3060 1530 3060 1700 {lab=VSS}
N 3180 1530 3180 1700 {lab=VSS}
