v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
hpf.sch
High-pass coupling between VGA stages
------------------------------------------------------------------} -260 -520 0 0 0.3 0.3 {}
T {series C: 4 x 0.5 pF per side, bottom plate on the driven side} -260 -420 0 0 0.2 0.2 {}
T {2 pF, over 10 times the next stage's input} -260 -395 0 0 0.2 0.2 {}
T {530 kOhm, 150 kHz corner with 2 pF} 170 -100 0 0 0.2 0.2 {}
T {530 kOhm, 150 kHz corner with 2 pF} 170 80 0 0 0.2 0.2 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 180 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 0 0 0 {name=p3 lab=VCM}
C {opin.sym} 200 -180 0 0 {name=p4 lab=OUTP}
C {opin.sym} 200 180 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -200 400 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -300 1 0 {name=C1 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -240 1 0 {name=C2 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -180 1 0 {name=C3 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -120 1 0 {name=C4 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 120 1 0 {name=C5 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 180 1 0 {name=C6 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 240 1 0 {name=C7 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 300 1 0 {name=C8 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 150 -90 0 0 {name=R1 w=0.5e-6 l=1040e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 150 90 2 0 {name=R2 w=0.5e-6 l=1040e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
N -200 -180 -30 -180 {lab=INP}
N -30 -300 -30 -240 {lab=INP}
N -30 -240 -30 -180 {lab=INP}
N -30 -180 -30 -120 {lab=INP}
N 30 -300 30 -240 {lab=OUTP}
N 30 -240 30 -180 {lab=OUTP}
N 30 -180 30 -120 {lab=OUTP}
N 30 -180 150 -180 {lab=OUTP}
N 150 -180 200 -180 {lab=OUTP}
N 150 -180 150 -120 {lab=OUTP}
N 150 -60 150 0 {lab=VCM}
N -200 0 150 0 {lab=VCM}
N 150 0 150 60 {lab=VCM}
N 150 120 150 180 {lab=OUTN}
N 30 180 150 180 {lab=OUTN}
N 150 180 200 180 {lab=OUTN}
N 30 120 30 180 {lab=OUTN}
N 30 180 30 240 {lab=OUTN}
N 30 240 30 300 {lab=OUTN}
N -200 180 -30 180 {lab=INN}
N -30 120 -30 180 {lab=INN}
N -30 180 -30 240 {lab=INN}
N -30 240 -30 300 {lab=INN}
