v {xschem version=3.4.7 file_version=1.2
* npn13G2 with its base left open, for the netlister's failure test
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/iopin.sym} 20 -30 0 0 {name=p1 lab=C}
C {devices/iopin.sym} 20 30 0 0 {name=p2 lab=E}
C {devices/iopin.sym} 20 0 0 0 {name=p3 lab=SUB}
