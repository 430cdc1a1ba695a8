v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load, 20 nA mirror, above the 10 nA top photocurrent; long L for output resistance} 60 -340 0 0 0.25 0.25 {}
T {vpr 1.03 to 1.21 V at tt from 100 pA to 10 nA, 0.79 to 1.37 V over corners} 60 -250 0 0 0.25 0.25 {}
T {cascode, kept small because the loop hides its noise and a light source node keeps its pole far out} 60 -120 0 0 0.25 0.25 {}
T {cascode 0.30 to 0.36 V, M1 saturated} 60 -40 0 0 0.25 0.25 {}
T {input, weak inversion at 10 to 20 nA; the loop holds its noise off vpr} 60 80 0 0 0.25 0.25 {}
T {pd 0.47 to 0.49 V at tt, 0.36 to 0.57 V over corners} -240 130 0 0 0.25 0.25 {}
T {feedback, own n-well tied to vpr. Its 1/f noise reaches vpr directly, and 3 x 3 um balances that against the load it puts on vpr.} 340 -180 0 0 0.25 0.25 {}
T {damping, 64 fF; its zero cancels the vpr pole and sets the margin at 100 pA and 1 nA} 520 -60 0 0 0.25 0.25 {}
T {input load, 55 fF. With the 25 fF photodiode it brings pd back to about 85 fF, which keeps the crossover and the 100 pA bandwidth where they were (10 nA margin near 60 deg, 52 deg without it).} 520 170 0 0 0.25 0.25 {}
T {vpr wiring, M3 n-well to substrate} 680 -170 0 0 0.25 0.25 {}
T {pd wiring} 680 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vb_pr}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=vpr}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=vpr}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=cascode}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=cascode}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M3 l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=vfb}
C {lab_pin.sym} 320 -130 0 1 {name=l14 lab=vpr}
C {lab_pin.sym} 320 -100 0 1 {name=l15 lab=vpr}
C {lab_pin.sym} 320 -70 0 1 {name=l16 lab=pd_return}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l17 lab=vpr}
C {lab_pin.sym} 500 -70 0 1 {name=l18 lab=pd_return}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l25 lab=pd}
C {lab_pin.sym} 500 130 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 -130 0 1 {name=l19 lab=vpr}
C {lab_pin.sym} 680 -70 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l21 lab=vpr}
C {lab_pin.sym} 800 -70 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 100 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 70 0 1 {name=l23 lab=pd}
C {lab_pin.sym} 680 130 0 1 {name=l24 lab=vss}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=pd}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=pd_return}
C {opin.sym} -300 -320 0 0 {name=p5 lab=vpr}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=vb_pr}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=vcas}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=vfb}
