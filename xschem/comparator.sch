v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: pFET pair with nFET mirror, clamped gain stage, inverter} -560 -560 0 0 0.40 0.40 {}
T {tail, 39 nA: 1.3 x the 30 nA bias diode, same L; 1 nA left of the 40 nA budget} 70 -440 0 0 0.20 0.20 {}
T {input pair, 3 um2 each, 3.7 mV offset sigma for the pair; bulk at tail so vdm sees less gate charge, which keeps the modulator settling} -50 -300 0 0 0.20 0.20 {}
T {mirror, 10 um2 each, 3.1 mV share; the 4.8 mV total sets this area, and a larger one slows the mirror pole} -50 -140 0 0 0.20 0.20 {}
T {tail: 2.4 to 2.8 V} 40 -370 0 0 0.25 0.25 {}
T {mirror: about 0.6 V} -300 -160 0 0 0.25 0.25 {}
T {stage1: near vss at rest, 0.6 V trip, clamped near 0.65 V when tripped} 160 -170 0 0 0.25 0.25 {}
T {120 nA, only while tripped; pulls stage2 up fast on release} 490 -300 0 0 0.20 0.20 {}
T {minimum gate keeps stage1 light} 490 -140 0 0 0.20 0.20 {}
T {stage2: vdd at rest, about 0.1 V when tripped} 460 -200 0 0 0.25 0.25 {}
T {minimum inverter} 830 -300 0 0 0.20 0.20 {}
T {out: vss at rest} 800 -200 0 0 0.25 0.25 {}
C {iopin.sym} -540 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -540 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -540 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -540 -390 0 0 {name=p4 lab=inn}
C {opin.sym} -540 -360 0 0 {name=p5 lab=out}
C {ipin.sym} -540 -330 0 0 {name=p6 lab=vb_cmp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=M1 l=4u w=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -20 -420 0 0 {name=l8 lab=vb_cmp}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 -420 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -280 0 0 {name=M2 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -310 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -140 -280 0 0 {name=l12 lab=inp}
C {lab_pin.sym} -100 -250 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} -100 -280 0 1 {name=l14 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -280 0 0 {name=M3 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -310 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 100 -280 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 140 -250 0 1 {name=l17 lab=stage1}
C {lab_pin.sym} 140 -280 0 1 {name=l18 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -120 0 0 {name=M4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -150 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} -140 -120 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} -100 -90 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -100 -120 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -120 0 0 {name=M5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -150 0 1 {name=l23 lab=stage1}
C {lab_pin.sym} 100 -120 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 140 -90 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 140 -120 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -280 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -310 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 400 -280 0 0 {name=l28 lab=vb_cmp}
C {lab_pin.sym} 440 -250 0 1 {name=l29 lab=stage2}
C {lab_pin.sym} 440 -280 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -120 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -150 0 1 {name=l31 lab=stage2}
C {lab_pin.sym} 400 -120 0 0 {name=l32 lab=stage1}
C {lab_pin.sym} 440 -90 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 440 -120 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -280 0 0 {name=M8 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -310 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 -280 0 0 {name=l36 lab=stage2}
C {lab_pin.sym} 780 -250 0 1 {name=l37 lab=out}
C {lab_pin.sym} 780 -280 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -120 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 1 {name=l39 lab=out}
C {lab_pin.sym} 740 -120 0 0 {name=l40 lab=stage2}
C {lab_pin.sym} 780 -90 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 780 -120 0 1 {name=l42 lab=vss}
T {clamp: conducts only once stage2 is low, so stage1 stops near 0.65 V and has little to fall on release; 1/3 of the M7 W/L so stage2 still goes low} 560 -60 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=M10 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l43 lab=stage1}
C {lab_pin.sym} 580 -120 0 0 {name=l44 lab=stage1}
C {lab_pin.sym} 620 -90 0 1 {name=l45 lab=stage2}
C {lab_pin.sym} 620 -120 0 1 {name=l46 lab=vss}
T {wire loads, about 1 fF of local wiring on each inner net} 900 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 -360 0 0 {name=Cw_tail model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 -390 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 900 -330 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 -360 0 0 {name=Cw_mirror model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 1020 -330 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -240 0 0 {name=Cw_stage1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 -270 0 1 {name=l51 lab=stage1}
C {lab_pin.sym} 900 -210 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 -240 0 0 {name=Cw_stage2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l53 lab=stage2}
C {lab_pin.sym} 1020 -210 0 1 {name=l54 lab=vss}
