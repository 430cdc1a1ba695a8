v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -560 0 0 {name=p3 lab=vsf}
C {opin.sym} -1400 -540 0 0 {name=p4 lab=vpga}
C {iopin.sym} -1400 -520 0 0 {name=p5 lab=vx}
C {ipin.sym} -1400 -500 0 0 {name=p6 lab=vx_amp}
C {ipin.sym} -1400 -480 0 0 {name=p7 lab=vref}
C {ipin.sym} -1400 -460 0 0 {name=p8 lab=vb_pga}
C {ipin.sym} -1400 -440 0 0 {name=p9 lab=gain}
C {ipin.sym} -1400 -420 0 0 {name=p10 lab=rst}
T {Two-stage amplifier, split-length nFET pair with indirect compensation} -1400 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 100 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 70 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -1220 100 0 0 {name=l2 lab=vb_pga}
C {lab_pin.sym} -1180 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -1180 100 0 1 {name=l4 lab=vss}
T {tail unit, same W/L as the bias diode, long L for rout} -1110 90 0 0 0.25 0.25 {}
T {tail ~0.6 V} -1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -20 0 0 {name=M1L l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -50 0 1 {name=l5 lab=ma}
C {lab_pin.sym} -1320 -20 0 0 {name=l6 lab=vx_amp}
C {lab_pin.sym} -1280 10 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -1280 -20 0 1 {name=l8 lab=vss}
T {lower half of the split input device} -1210 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -120 0 0 {name=M1U l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -150 0 1 {name=l9 lab=n1d}
C {lab_pin.sym} -1320 -120 0 0 {name=l10 lab=vx_amp}
C {lab_pin.sym} -1280 -90 0 1 {name=l11 lab=ma}
C {lab_pin.sym} -1280 -120 0 1 {name=l12 lab=vss}
T {input pair, large WL for 1/f noise, weak inversion} -1210 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -20 0 0 {name=M2L l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -50 0 1 {name=l13 lab=mb}
C {lab_pin.sym} -1020 -20 0 0 {name=l14 lab=vref}
C {lab_pin.sym} -980 10 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -980 -20 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -120 0 0 {name=M2U l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -150 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -1020 -120 0 0 {name=l18 lab=vref}
C {lab_pin.sym} -980 -90 0 1 {name=l19 lab=mb}
C {lab_pin.sym} -980 -120 0 1 {name=l20 lab=vss}
T {mb ~ vref - 0.45 V, low impedance, Cc lands here} -960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -260 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -1320 -260 0 0 {name=l22 lab=n1d}
C {lab_pin.sym} -1280 -230 0 1 {name=l23 lab=n1d}
C {lab_pin.sym} -1280 -260 0 1 {name=l24 lab=vdd}
T {mirror load, long L for gain and low noise} -1210 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -260 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -1020 -260 0 0 {name=l26 lab=n1d}
C {lab_pin.sym} -980 -230 0 1 {name=l27 lab=n1}
C {lab_pin.sym} -980 -260 0 1 {name=l28 lab=vdd}
T {n1 ~ vdd - 0.75 V} -960 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -260 0 0 {name=M6 l=4u w=1u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -720 -260 0 0 {name=l30 lab=n1}
C {lab_pin.sym} -680 -230 0 1 {name=l31 lab=vpga}
C {lab_pin.sym} -680 -260 0 1 {name=l32 lab=vdd}
T {second stage, 5 mirror units so n1 sits at the mirror voltage} -610 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 100 0 0 {name=M7 l=4u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 70 0 1 {name=l33 lab=vpga}
C {lab_pin.sym} -720 100 0 0 {name=l34 lab=vb_pga}
C {lab_pin.sym} -680 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -680 100 0 1 {name=l36 lab=vss}
T {output sink, 2 tail units} -610 90 0 0 0.25 0.25 {}
T {vpga = vref +- 0.9 V} -660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -60 0 0 {name=CC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -90 0 1 {name=l37 lab=mb}
C {lab_pin.sym} -500 -30 0 1 {name=l38 lab=vpga}
T {Cc into the cascode node of M2, so no RHP zero and the output pole splits away. 8 x 8 um (about 96 fF): at 6.5 um the drawn n1 and vpga loads left the loop ringing while the reset switch is closed.} -470 -70 0 0 0.2 0.2 {}
T {Input and feedback capacitors, every unit its own instance, bottom plates on vx} -200 -800 0 0 0.4 0.4 {}
T {We put MINUS on vx because the kit model hangs a 55 mohm series resistor on PLUS. With 72 of them on vx, double-precision rounding alone acts as a false pA current into vx and drifts vpga in transient.} -200 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -700 0 0 {name=CIN1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -730 0 1 {name=l39 lab=vsf}
C {lab_pin.sym} -200 -670 0 1 {name=l40 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -140 -700 0 0 {name=CIN2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 -730 0 1 {name=l41 lab=vsf}
C {lab_pin.sym} -140 -670 0 1 {name=l42 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -80 -700 0 0 {name=CIN3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -730 0 1 {name=l43 lab=vsf}
C {lab_pin.sym} -80 -670 0 1 {name=l44 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -20 -700 0 0 {name=CIN4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -730 0 1 {name=l45 lab=vsf}
C {lab_pin.sym} -20 -670 0 1 {name=l46 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 40 -700 0 0 {name=CIN5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -730 0 1 {name=l47 lab=vsf}
C {lab_pin.sym} 40 -670 0 1 {name=l48 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 100 -700 0 0 {name=CIN6 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -730 0 1 {name=l49 lab=vsf}
C {lab_pin.sym} 100 -670 0 1 {name=l50 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 160 -700 0 0 {name=CIN7 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -730 0 1 {name=l51 lab=vsf}
C {lab_pin.sym} 160 -670 0 1 {name=l52 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 220 -700 0 0 {name=CIN8 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l53 lab=vsf}
C {lab_pin.sym} 220 -670 0 1 {name=l54 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 280 -700 0 0 {name=CIN9 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -730 0 1 {name=l55 lab=vsf}
C {lab_pin.sym} 280 -670 0 1 {name=l56 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 340 -700 0 0 {name=CIN10 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -730 0 1 {name=l57 lab=vsf}
C {lab_pin.sym} 340 -670 0 1 {name=l58 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 400 -700 0 0 {name=CIN11 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 1 {name=l59 lab=vsf}
C {lab_pin.sym} 400 -670 0 1 {name=l60 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 460 -700 0 0 {name=CIN12 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -730 0 1 {name=l61 lab=vsf}
C {lab_pin.sym} 460 -670 0 1 {name=l62 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 520 -700 0 0 {name=CIN13 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=l63 lab=vsf}
C {lab_pin.sym} 520 -670 0 1 {name=l64 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 580 -700 0 0 {name=CIN14 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -730 0 1 {name=l65 lab=vsf}
C {lab_pin.sym} 580 -670 0 1 {name=l66 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 640 -700 0 0 {name=CIN15 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -730 0 1 {name=l67 lab=vsf}
C {lab_pin.sym} 640 -670 0 1 {name=l68 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 700 -700 0 0 {name=CIN16 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -730 0 1 {name=l69 lab=vsf}
C {lab_pin.sym} 700 -670 0 1 {name=l70 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -200 -580 0 0 {name=CIN17 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -610 0 1 {name=l71 lab=vsf}
C {lab_pin.sym} -200 -550 0 1 {name=l72 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -140 -580 0 0 {name=CIN18 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 -610 0 1 {name=l73 lab=vsf}
C {lab_pin.sym} -140 -550 0 1 {name=l74 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -80 -580 0 0 {name=CIN19 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -610 0 1 {name=l75 lab=vsf}
C {lab_pin.sym} -80 -550 0 1 {name=l76 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -20 -580 0 0 {name=CIN20 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -610 0 1 {name=l77 lab=vsf}
C {lab_pin.sym} -20 -550 0 1 {name=l78 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 40 -580 0 0 {name=CIN21 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -610 0 1 {name=l79 lab=vsf}
C {lab_pin.sym} 40 -550 0 1 {name=l80 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 100 -580 0 0 {name=CIN22 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -610 0 1 {name=l81 lab=vsf}
C {lab_pin.sym} 100 -550 0 1 {name=l82 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 160 -580 0 0 {name=CIN23 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -610 0 1 {name=l83 lab=vsf}
C {lab_pin.sym} 160 -550 0 1 {name=l84 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 220 -580 0 0 {name=CIN24 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -610 0 1 {name=l85 lab=vsf}
C {lab_pin.sym} 220 -550 0 1 {name=l86 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 280 -580 0 0 {name=CIN25 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -610 0 1 {name=l87 lab=vsf}
C {lab_pin.sym} 280 -550 0 1 {name=l88 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 340 -580 0 0 {name=CIN26 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -610 0 1 {name=l89 lab=vsf}
C {lab_pin.sym} 340 -550 0 1 {name=l90 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 400 -580 0 0 {name=CIN27 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -610 0 1 {name=l91 lab=vsf}
C {lab_pin.sym} 400 -550 0 1 {name=l92 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 460 -580 0 0 {name=CIN28 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -610 0 1 {name=l93 lab=vsf}
C {lab_pin.sym} 460 -550 0 1 {name=l94 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 520 -580 0 0 {name=CIN29 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -610 0 1 {name=l95 lab=vsf}
C {lab_pin.sym} 520 -550 0 1 {name=l96 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 580 -580 0 0 {name=CIN30 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -610 0 1 {name=l97 lab=vsf}
C {lab_pin.sym} 580 -550 0 1 {name=l98 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 640 -580 0 0 {name=CIN31 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -610 0 1 {name=l99 lab=vsf}
C {lab_pin.sym} 640 -550 0 1 {name=l100 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 700 -580 0 0 {name=CIN32 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -610 0 1 {name=l101 lab=vsf}
C {lab_pin.sym} 700 -550 0 1 {name=l102 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -200 -460 0 0 {name=CIN33 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -490 0 1 {name=l103 lab=vsf}
C {lab_pin.sym} -200 -430 0 1 {name=l104 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -140 -460 0 0 {name=CIN34 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 -490 0 1 {name=l105 lab=vsf}
C {lab_pin.sym} -140 -430 0 1 {name=l106 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -80 -460 0 0 {name=CIN35 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -490 0 1 {name=l107 lab=vsf}
C {lab_pin.sym} -80 -430 0 1 {name=l108 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -20 -460 0 0 {name=CIN36 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -490 0 1 {name=l109 lab=vsf}
C {lab_pin.sym} -20 -430 0 1 {name=l110 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 40 -460 0 0 {name=CIN37 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -490 0 1 {name=l111 lab=vsf}
C {lab_pin.sym} 40 -430 0 1 {name=l112 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 100 -460 0 0 {name=CIN38 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -490 0 1 {name=l113 lab=vsf}
C {lab_pin.sym} 100 -430 0 1 {name=l114 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 160 -460 0 0 {name=CIN39 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -490 0 1 {name=l115 lab=vsf}
C {lab_pin.sym} 160 -430 0 1 {name=l116 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 220 -460 0 0 {name=CIN40 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -490 0 1 {name=l117 lab=vsf}
C {lab_pin.sym} 220 -430 0 1 {name=l118 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 280 -460 0 0 {name=CIN41 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -490 0 1 {name=l119 lab=vsf}
C {lab_pin.sym} 280 -430 0 1 {name=l120 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 340 -460 0 0 {name=CIN42 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -490 0 1 {name=l121 lab=vsf}
C {lab_pin.sym} 340 -430 0 1 {name=l122 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 400 -460 0 0 {name=CIN43 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -490 0 1 {name=l123 lab=vsf}
C {lab_pin.sym} 400 -430 0 1 {name=l124 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 460 -460 0 0 {name=CIN44 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -490 0 1 {name=l125 lab=vsf}
C {lab_pin.sym} 460 -430 0 1 {name=l126 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 520 -460 0 0 {name=CIN45 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -490 0 1 {name=l127 lab=vsf}
C {lab_pin.sym} 520 -430 0 1 {name=l128 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 580 -460 0 0 {name=CIN46 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -490 0 1 {name=l129 lab=vsf}
C {lab_pin.sym} 580 -430 0 1 {name=l130 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 640 -460 0 0 {name=CIN47 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -490 0 1 {name=l131 lab=vsf}
C {lab_pin.sym} 640 -430 0 1 {name=l132 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 700 -460 0 0 {name=CIN48 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -490 0 1 {name=l133 lab=vsf}
C {lab_pin.sym} 700 -430 0 1 {name=l134 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -200 -340 0 0 {name=CIN49 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -370 0 1 {name=l135 lab=vsf}
C {lab_pin.sym} -200 -310 0 1 {name=l136 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -140 -340 0 0 {name=CIN50 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 -370 0 1 {name=l137 lab=vsf}
C {lab_pin.sym} -140 -310 0 1 {name=l138 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -80 -340 0 0 {name=CIN51 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -370 0 1 {name=l139 lab=vsf}
C {lab_pin.sym} -80 -310 0 1 {name=l140 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -20 -340 0 0 {name=CIN52 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -370 0 1 {name=l141 lab=vsf}
C {lab_pin.sym} -20 -310 0 1 {name=l142 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 40 -340 0 0 {name=CIN53 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -370 0 1 {name=l143 lab=vsf}
C {lab_pin.sym} 40 -310 0 1 {name=l144 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 100 -340 0 0 {name=CIN54 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -370 0 1 {name=l145 lab=vsf}
C {lab_pin.sym} 100 -310 0 1 {name=l146 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 160 -340 0 0 {name=CIN55 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -370 0 1 {name=l147 lab=vsf}
C {lab_pin.sym} 160 -310 0 1 {name=l148 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 220 -340 0 0 {name=CIN56 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l149 lab=vsf}
C {lab_pin.sym} 220 -310 0 1 {name=l150 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 280 -340 0 0 {name=CIN57 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -370 0 1 {name=l151 lab=vsf}
C {lab_pin.sym} 280 -310 0 1 {name=l152 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 340 -340 0 0 {name=CIN58 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -370 0 1 {name=l153 lab=vsf}
C {lab_pin.sym} 340 -310 0 1 {name=l154 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 400 -340 0 0 {name=CIN59 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -370 0 1 {name=l155 lab=vsf}
C {lab_pin.sym} 400 -310 0 1 {name=l156 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 460 -340 0 0 {name=CIN60 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -370 0 1 {name=l157 lab=vsf}
C {lab_pin.sym} 460 -310 0 1 {name=l158 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 520 -340 0 0 {name=CIN61 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l159 lab=vsf}
C {lab_pin.sym} 520 -310 0 1 {name=l160 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 580 -340 0 0 {name=CIN62 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -370 0 1 {name=l161 lab=vsf}
C {lab_pin.sym} 580 -310 0 1 {name=l162 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 640 -340 0 0 {name=CIN63 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -370 0 1 {name=l163 lab=vsf}
C {lab_pin.sym} 640 -310 0 1 {name=l164 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 700 -340 0 0 {name=CIN64 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -370 0 1 {name=l165 lab=vsf}
C {lab_pin.sym} 700 -310 0 1 {name=l166 lab=vx}
T {Cin = 64 Cu, Cu = 1.6 x 1.6 um (4.1 fF); vsf ~ 2 V DC, vx = vref} -200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -120 0 0 {name=CFB1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -150 0 1 {name=l167 lab=vpga}
C {lab_pin.sym} -200 -90 0 1 {name=l168 lab=vx}
T {Cfb = 1 Cu} -180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 -120 0 0 {name=CGRP1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -150 0 1 {name=l169 lab=grp}
C {lab_pin.sym} -80 -90 0 1 {name=l170 lab=vx}
C {sg13g2_pr/cap_cmim.sym} -20 -120 0 0 {name=CGRP2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 1 {name=l171 lab=grp}
C {lab_pin.sym} -20 -90 0 1 {name=l172 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 40 -120 0 0 {name=CGRP3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -150 0 1 {name=l173 lab=grp}
C {lab_pin.sym} 40 -90 0 1 {name=l174 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 100 -120 0 0 {name=CGRP4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l175 lab=grp}
C {lab_pin.sym} 100 -90 0 1 {name=l176 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 160 -120 0 0 {name=CGRP5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -150 0 1 {name=l177 lab=grp}
C {lab_pin.sym} 160 -90 0 1 {name=l178 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 220 -120 0 0 {name=CGRP6 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l179 lab=grp}
C {lab_pin.sym} 220 -90 0 1 {name=l180 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 280 -120 0 0 {name=CGRP7 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 1 {name=l181 lab=grp}
C {lab_pin.sym} 280 -90 0 1 {name=l182 lab=vx}
T {7 Cu group, top plates to vpga (gain=0) or parked at vref (gain=1)} -80 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 80 0 0 {name=MGOP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l183 lab=vpga}
C {lab_pin.sym} 480 80 0 0 {name=l184 lab=gain}
C {lab_pin.sym} 520 110 0 1 {name=l185 lab=grp}
C {lab_pin.sym} 520 80 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MGON l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l187 lab=grp}
C {lab_pin.sym} 480 200 0 0 {name=l188 lab=gain_b}
C {lab_pin.sym} 520 230 0 1 {name=l189 lab=vpga}
C {lab_pin.sym} 520 200 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=MGRP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l191 lab=vref}
C {lab_pin.sym} 780 80 0 0 {name=l192 lab=gain_b}
C {lab_pin.sym} 820 110 0 1 {name=l193 lab=grp}
C {lab_pin.sym} 820 80 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MGRN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l195 lab=grp}
C {lab_pin.sym} 780 200 0 0 {name=l196 lab=gain}
C {lab_pin.sym} 820 230 0 1 {name=l197 lab=vref}
C {lab_pin.sym} 820 200 0 1 {name=l198 lab=vss}
T {minimum transmission gates, they only drive 29 fF} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 100 0 0 {name=MPR1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l199 lab=vx}
C {lab_pin.sym} -220 100 0 0 {name=l200 lab=prm}
C {lab_pin.sym} -180 130 0 1 {name=l201 lab=prm}
C {lab_pin.sym} -180 100 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 220 0 0 {name=MPR2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l203 lab=vpga}
C {lab_pin.sym} -220 220 0 0 {name=l204 lab=prm}
C {lab_pin.sym} -180 250 0 1 {name=l205 lab=prm}
C {lab_pin.sym} -180 220 0 1 {name=l206 lab=vdd}
T {pseudo-resistor, minimum W for least well leakage on vx, long L for low conductance} -110 90 0 0 0.2 0.2 {}
T {gates on the middle node, so both devices sit at Vsg = 0 and the current saturates} -110 110 0 0 0.2 0.2 {}
T {prm floats above vx on its own well leakage, about 0.15 V at 27 C and 1.3 to 1.6 V at 70 C} -110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MRST l=0.93u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l207 lab=vpga}
C {lab_pin.sym} 80 100 0 0 {name=l208 lab=rst_sw}
C {lab_pin.sym} 120 130 0 1 {name=l209 lab=vx}
C {lab_pin.sym} 120 100 0 1 {name=l210 lab=vss}
T {reset switch, minimum W, L trimmed on the extracted layout with the dummy (0.05 um moves the release step by 2 to 5 mV). A wider or shorter switch passes more of the rst_sw edge that reaches vpga while it is still on, and that share swings most at ff_hot.} 190 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 220 0 0 {name=MDUM l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l211 lab=vx}
C {lab_pin.sym} 80 220 0 0 {name=l212 lab=rst_b}
C {lab_pin.sym} 120 250 0 1 {name=l213 lab=vx}
C {lab_pin.sym} 120 220 0 1 {name=l214 lab=vss}
T {dummy, minimum W, L trimmed on the extracted layout with the switch. Its channel takes back the vx charge of the switch and of the rst_sw kick that the switch lets through.} 190 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MIGP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1080 -100 0 0 {name=l216 lab=gain}
C {lab_pin.sym} 1120 -70 0 1 {name=l217 lab=gain_b}
C {lab_pin.sym} 1120 -100 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MIGN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l219 lab=gain_b}
C {lab_pin.sym} 1080 0 0 0 {name=l220 lab=gain}
C {lab_pin.sym} 1120 30 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MIRP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1280 -100 0 0 {name=l224 lab=rst}
C {lab_pin.sym} 1320 -70 0 1 {name=l225 lab=rst_n}
C {lab_pin.sym} 1320 -100 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MIRN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l227 lab=rst_n}
C {lab_pin.sym} 1280 0 0 0 {name=l228 lab=rst}
C {lab_pin.sym} 1320 30 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l230 lab=vss}
T {static inverters for gain_b and the reset chain} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=CL model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 1 {name=l300 lab=cl_top}
C {lab_pin.sym} 1000 280 0 1 {name=l301 lab=vss}
T {output load, about 300 fF: each Crst dump kicks the modulator's virtual ground, and through its Cin the kick lands on vpga; this holds vpga while the loop recovers, and phase margin stays above 50 deg in the wide range} 700 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MIRSP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l238 lab=rst_n}
C {lab_pin.sym} 1520 -70 0 1 {name=l239 lab=rst_sw}
C {lab_pin.sym} 1520 -100 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MIRSN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l241 lab=rst_sw}
C {lab_pin.sym} 1480 0 0 0 {name=l242 lab=rst_n}
C {lab_pin.sym} 1520 30 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=MIRDP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1680 -100 0 0 {name=l246 lab=rst_sw}
C {lab_pin.sym} 1720 -70 0 1 {name=l247 lab=rst_b}
C {lab_pin.sym} 1720 -100 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MIRDN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l249 lab=rst_b}
C {lab_pin.sym} 1680 0 0 0 {name=l250 lab=rst_sw}
C {lab_pin.sym} 1720 30 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l252 lab=vss}
T {The switch gate is buffered so that it falls in about a nanosecond even when rst creeps down over a microsecond. A slow edge lets the follower and the amplifier move charge through Cin while the switch is still on, and that charge comes back as a step of 64x on vpga.} 1300 100 0 0 0.2 0.2 {}
T {rst_b rises one gate after rst_sw falls, so the dummy takes its charge only once the switch is open} 1300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MCLN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l302 lab=vpga}
C {lab_pin.sym} 780 480 0 0 {name=l303 lab=rst_b}
C {lab_pin.sym} 820 510 0 1 {name=l304 lab=cl_top}
C {lab_pin.sym} 820 480 0 1 {name=l305 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=MCLP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l306 lab=vpga}
C {lab_pin.sym} 980 480 0 0 {name=l307 lab=rst_sw}
C {lab_pin.sym} 1020 510 0 1 {name=l308 lab=cl_top}
C {lab_pin.sym} 1020 480 0 1 {name=l309 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MCLR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l310 lab=cl_top}
C {lab_pin.sym} 1180 480 0 0 {name=l311 lab=rst_sw}
C {lab_pin.sym} 1220 510 0 1 {name=l312 lab=vref}
C {lab_pin.sym} 1220 480 0 1 {name=l313 lab=vss}
T {CL leaves vpga while the reset switch is closed and waits at vref. With CL on the output the unity-gain reset loop rang for some 100 us; without it the output settles in about 40 us.} 800 560 0 0 0.2 0.2 {}
T {wide gate so CL still takes a dump kick within about 10 ns} 800 600 0 0 0.2 0.2 {}
T {rst_sw opens the vref switch and the reset switch before the pFET turns on, and rst_b closes the nFET after them, so vpga never touches vref while vx is sampled} 800 620 0 0 0.2 0.2 {}
T {cl_top = vpga in operation, vref in reset} 1100 530 0 0 0.2 0.2 {}
