v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delta modulator: switched-capacitor amplifier with charge subtraction} -700 -900 0 0 0.40 0.40 {}
T {Amplifier} -300 -840 0 0 0.30 0.30 {}
T {tail, 80 nA, same W/L as its bias diode} -30 -780 0 0 0.20 0.20 {}
T {unequal pair of equal 2/2 um units, one on vref (16 nA) and four on vg_amp (64 nA), so the loop sees 0.8 of the tail as gm instead of 0.5. L 2 um keeps the gate load on vg small: with the earlier 8/4 um device a dump was still settling when phi_s ended} -150 -660 0 0 0.20 0.20 {}
T {1:4 mirror of equal 0.5/8 um units. Units of one width keep the narrow-width shift out of the ratio: a 0.5 um diode against a 2 um output put vg 10 mV below vref} -150 -500 0 0 0.20 0.20 {}
T {tail: about vref + 0.9 V, raised by the body effect so vdm can pass vrefh} -60 -720 0 0 0.25 0.25 {}
T {mirror: about 0.6 V (0.5 to 0.7 V over the corners)} -150 -410 0 0 0.25 0.25 {}
T {offset: vg about 1.6 mV below vref, sigma about 3.7 mV from the kit mismatch figures, two thirds of it from the mirror} -150 -380 0 0 0.20 0.20 {}
T {vdm: vref at rest, swings from 0.2 V up to about tail - 0.1 V} 60 -440 0 0 0.25 0.25 {}
T {Capacitors, 2.5 x 2.5 um units of about 10 fF} 400 -840 0 0 0.30 0.30 {}
T {Bottom plates (MINUS) face vg. The kit model puts its 55 mOhm series resistor on PLUS, and on a node that carries fA that resistor turns double-precision rounding into pA of false current. The Metal5 bottom plate adds little capacitance to vg.} 400 -900 0 0 0.20 0.20 {}
T {Cin, 16 units, top plates on vpga} 400 -790 0 0 0.25 0.25 {}
T {Cfb, top plate on vdm} 470 -580 0 0 0.20 0.20 {}
T {Crst 2.2 x 2.2 um (7.6 fF), bottom plate on vss. With the 3.7 fF of switch junctions and wire on its top plate it moves vdm by vtheta through Cfb and the amplifier's finite gain} 770 -580 0 0 0.20 0.20 {}
T {vg: vref, held by the loop} 400 -650 0 0 0.25 0.25 {}
T {reset_cap: vrefh or vrefl, then vref} 780 -620 0 0 0.25 0.25 {}
T {Charge subtraction} -300 -340 0 0 0.30 0.30 {}
T {transmission gates, off the virtual ground} -150 -260 0 0 0.20 0.20 {}
T {S2 (phi_h), S1 (phi_l)} -220 -300 0 0 0.25 0.25 {}
T {S0 is complementary with no dummies. It is sized so that the two channels and overlaps move vdm by at most 6 mV when it opens (phi_s held long, all corners), and so that the charge each takes from Crst at turn-on cancels too, which keeps the ON and OFF deltas within 2 % of each other. The nFET-only switch with its half-size dummy left about 28 mV at tt. The pFET puts a p+ junction on vg} 490 -290 0 0 0.20 0.20 {}
T {Across Cfb} 700 -340 0 0 0.30 0.30 {}
T {reset switch, complementary like S0, sized for a step of vdm under 10 mV when it opens} 770 -260 0 0 0.20 0.20 {}
T {pseudo-resistor, body at vdd} 1070 -260 0 0 0.20 0.20 {}
T {Wire loads} 1300 -340 0 0 0.30 0.30 {}
T {vg wiring} 1370 -260 0 0 0.20 0.20 {}
T {vdm to both comparators} 1520 -260 0 0 0.20 0.20 {}
C {iopin.sym} -680 -840 0 0 {name=p1 lab=vdd}
C {iopin.sym} -680 -810 0 0 {name=p2 lab=vss}
C {ipin.sym} -680 -780 0 0 {name=p3 lab=vpga}
C {opin.sym} -680 -750 0 0 {name=p4 lab=vdm}
C {iopin.sym} -680 -720 0 0 {name=p5 lab=vg}
C {ipin.sym} -680 -690 0 0 {name=p6 lab=vg_amp}
C {ipin.sym} -680 -660 0 0 {name=p7 lab=vref}
C {ipin.sym} -680 -630 0 0 {name=p8 lab=vrefh}
C {ipin.sym} -680 -600 0 0 {name=p9 lab=vrefl}
C {ipin.sym} -680 -570 0 0 {name=p10 lab=vb_dm}
C {ipin.sym} -680 -540 0 0 {name=p11 lab=phi_h}
C {ipin.sym} -680 -510 0 0 {name=p12 lab=phi_h_n}
C {ipin.sym} -680 -480 0 0 {name=p13 lab=phi_l}
C {ipin.sym} -680 -450 0 0 {name=p14 lab=phi_l_n}
C {ipin.sym} -680 -420 0 0 {name=p15 lab=phi_s}
C {ipin.sym} -680 -390 0 0 {name=p16 lab=phi_s_n}
C {ipin.sym} -680 -360 0 0 {name=p17 lab=rst_dm}
C {ipin.sym} -680 -330 0 0 {name=p18 lab=rst_dm_n}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -760 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -790 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -120 -760 0 0 {name=l20 lab=vb_dm}
C {lab_pin.sym} -80 -730 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -80 -760 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -620 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -650 0 1 {name=l23 lab=tail}
C {lab_pin.sym} -240 -620 0 0 {name=l24 lab=vref}
C {lab_pin.sym} -200 -590 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} -200 -620 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -620 0 0 {name=M3 l=2u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -650 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 0 -620 0 0 {name=l28 lab=vg_amp}
C {lab_pin.sym} 40 -590 0 1 {name=l29 lab=vdm}
C {lab_pin.sym} 40 -620 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -460 0 0 {name=M4 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -490 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} -240 -460 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} -200 -430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -200 -460 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -460 0 0 {name=M5 l=8u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -490 0 1 {name=l35 lab=vdm}
C {lab_pin.sym} 0 -460 0 0 {name=l36 lab=mirror}
C {lab_pin.sym} 40 -430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 40 -460 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -720 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -750 0 1 {name=l39 lab=vpga}
C {lab_pin.sym} 400 -690 0 1 {name=l40 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 470 -720 0 0 {name=C2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 470 -750 0 1 {name=l41 lab=vpga}
C {lab_pin.sym} 470 -690 0 1 {name=l42 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 540 -720 0 0 {name=C3 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -750 0 1 {name=l43 lab=vpga}
C {lab_pin.sym} 540 -690 0 1 {name=l44 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 610 -720 0 0 {name=C4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 610 -750 0 1 {name=l45 lab=vpga}
C {lab_pin.sym} 610 -690 0 1 {name=l46 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 680 -720 0 0 {name=C5 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -750 0 1 {name=l47 lab=vpga}
C {lab_pin.sym} 680 -690 0 1 {name=l48 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 750 -720 0 0 {name=C6 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -750 0 1 {name=l49 lab=vpga}
C {lab_pin.sym} 750 -690 0 1 {name=l50 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 820 -720 0 0 {name=C7 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -750 0 1 {name=l51 lab=vpga}
C {lab_pin.sym} 820 -690 0 1 {name=l52 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 890 -720 0 0 {name=C8 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 890 -750 0 1 {name=l53 lab=vpga}
C {lab_pin.sym} 890 -690 0 1 {name=l54 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 960 -720 0 0 {name=C9 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -750 0 1 {name=l55 lab=vpga}
C {lab_pin.sym} 960 -690 0 1 {name=l56 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 1030 -720 0 0 {name=C10 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1030 -750 0 1 {name=l57 lab=vpga}
C {lab_pin.sym} 1030 -690 0 1 {name=l58 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 1100 -720 0 0 {name=C11 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -750 0 1 {name=l59 lab=vpga}
C {lab_pin.sym} 1100 -690 0 1 {name=l60 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 1170 -720 0 0 {name=C12 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1170 -750 0 1 {name=l61 lab=vpga}
C {lab_pin.sym} 1170 -690 0 1 {name=l62 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 1240 -720 0 0 {name=C13 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -750 0 1 {name=l63 lab=vpga}
C {lab_pin.sym} 1240 -690 0 1 {name=l64 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 1310 -720 0 0 {name=C14 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1310 -750 0 1 {name=l65 lab=vpga}
C {lab_pin.sym} 1310 -690 0 1 {name=l66 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 1380 -720 0 0 {name=C15 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -750 0 1 {name=l67 lab=vpga}
C {lab_pin.sym} 1380 -690 0 1 {name=l68 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 1450 -720 0 0 {name=C16 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -750 0 1 {name=l69 lab=vpga}
C {lab_pin.sym} 1450 -690 0 1 {name=l70 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 400 -560 0 0 {name=C17 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -590 0 1 {name=l71 lab=vdm}
C {lab_pin.sym} 400 -530 0 1 {name=l72 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 700 -560 0 0 {name=C18 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -590 0 1 {name=l73 lab=reset_cap}
C {lab_pin.sym} 700 -530 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -240 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -270 0 1 {name=l75 lab=reset_cap}
C {lab_pin.sym} -240 -240 0 0 {name=l76 lab=phi_h}
C {lab_pin.sym} -200 -210 0 1 {name=l77 lab=vrefh}
C {lab_pin.sym} -200 -240 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -100 0 0 {name=M7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l79 lab=reset_cap}
C {lab_pin.sym} -240 -100 0 0 {name=l80 lab=phi_h_n}
C {lab_pin.sym} -200 -70 0 1 {name=l81 lab=vrefh}
C {lab_pin.sym} -200 -100 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l83 lab=reset_cap}
C {lab_pin.sym} 80 -240 0 0 {name=l84 lab=phi_l}
C {lab_pin.sym} 120 -210 0 1 {name=l85 lab=vrefl}
C {lab_pin.sym} 120 -240 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M9 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l87 lab=reset_cap}
C {lab_pin.sym} 80 -100 0 0 {name=l88 lab=phi_l_n}
C {lab_pin.sym} 120 -70 0 1 {name=l89 lab=vrefl}
C {lab_pin.sym} 120 -100 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -240 0 0 {name=M10 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -270 0 1 {name=l91 lab=reset_cap}
C {lab_pin.sym} 400 -240 0 0 {name=l92 lab=dump_gate}
C {lab_pin.sym} 440 -210 0 1 {name=l93 lab=vg}
C {lab_pin.sym} 440 -240 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -100 0 0 {name=M11 l=0.4u w=0.43u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 1 {name=l95 lab=reset_cap}
C {lab_pin.sym} 400 -100 0 0 {name=l96 lab=phi_s_n}
C {lab_pin.sym} 440 -70 0 1 {name=l97 lab=vg}
C {lab_pin.sym} 440 -100 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -240 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l103 lab=vg}
C {lab_pin.sym} 680 -240 0 0 {name=l104 lab=reset_gate}
C {lab_pin.sym} 720 -210 0 1 {name=l105 lab=vdm}
C {lab_pin.sym} 720 -240 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M13 l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l107 lab=vg}
C {lab_pin.sym} 680 -100 0 0 {name=l108 lab=reset_gate_n}
C {lab_pin.sym} 720 -70 0 1 {name=l109 lab=vdm}
C {lab_pin.sym} 720 -100 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -100 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -130 0 1 {name=l171 lab=reset_cap}
C {lab_pin.sym} 830 -100 0 0 {name=l172 lab=rst_dm}
C {lab_pin.sym} 870 -70 0 1 {name=l173 lab=vref}
C {lab_pin.sym} 870 -100 0 1 {name=l174 lab=vss}
T {Crst plate to vref in reset, so every node of the cell has a DC level; minimum size, its injection is erased by the next phi_h or phi_l} 850 -40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=M14 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l111 lab=pseudo}
C {lab_pin.sym} 980 -240 0 0 {name=l112 lab=vdm}
C {lab_pin.sym} 1020 -210 0 1 {name=l113 lab=vdm}
C {lab_pin.sym} 1020 -240 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l115 lab=vg}
C {lab_pin.sym} 980 -100 0 0 {name=l116 lab=pseudo}
C {lab_pin.sym} 1020 -70 0 1 {name=l117 lab=pseudo}
C {lab_pin.sym} 1020 -100 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1300 -240 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l119 lab=vg}
C {lab_pin.sym} 1300 -210 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 -240 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1450 -270 0 1 {name=l121 lab=vdm}
C {lab_pin.sym} 1450 -210 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -240 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -270 0 1 {name=l123 lab=reset_cap}
C {lab_pin.sym} 1600 -210 0 1 {name=l124 lab=vss}
T {Switch gate drivers} 300 20 0 0 0.30 0.30 {}
T {Each switch pair is driven from sharp edges one inverter apart. The handshake's phi_s falls slowly for its first volt, so an nFET on phi_s opened about 7 ns before the pFET on phi_s_n and the two charges no longer cancelled. Both now turn off within about 1 ns. phi_s and rst_dm_n are not used} 300 50 0 0 0.20 0.20 {}
T {dump_gate: phi_s, one inverter after phi_s_n} 430 340 0 0 0.25 0.25 {}
T {reset_gate_n, reset_gate: rst_dm through one and two inverters} 700 340 0 0 0.25 0.25 {}
T {minimum inverters: each drives one switch gate of about 1 fF} 430 370 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=M21 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 400 160 0 0 {name=l202 lab=phi_s_n}
C {lab_pin.sym} 440 190 0 1 {name=l203 lab=dump_gate}
C {lab_pin.sym} 440 160 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 280 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l205 lab=dump_gate}
C {lab_pin.sym} 400 280 0 0 {name=l206 lab=phi_s_n}
C {lab_pin.sym} 440 310 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 440 280 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=M23 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 680 160 0 0 {name=l210 lab=rst_dm}
C {lab_pin.sym} 720 190 0 1 {name=l211 lab=reset_gate_n}
C {lab_pin.sym} 720 160 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 0 {name=M22 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l213 lab=reset_gate_n}
C {lab_pin.sym} 680 280 0 0 {name=l214 lab=rst_dm}
C {lab_pin.sym} 720 310 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 720 280 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 160 0 0 {name=M25 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 130 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 830 160 0 0 {name=l218 lab=reset_gate_n}
C {lab_pin.sym} 870 190 0 1 {name=l219 lab=reset_gate}
C {lab_pin.sym} 870 160 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 280 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 250 0 1 {name=l221 lab=reset_gate}
C {lab_pin.sym} 830 280 0 0 {name=l222 lab=reset_gate_n}
C {lab_pin.sym} 870 310 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 870 280 0 1 {name=l224 lab=vss}
