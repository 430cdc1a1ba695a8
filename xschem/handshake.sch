v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kasdel handshake cell} 0 -400 0 0 0.6 0.6 {}
T {Every net is a full-swing logic level, 0 or vdd (3.0 to 3.6 V), except the starved nodes d1_n and d2_n, which fall as ramps} 0 -330 0 0 0.3 0.3 {}
T {(about 3 V/us and 1.5 V/us), d3_n (0.025 V/us), d4_n (0.16 V/us), and the biases vb_d1 and vb_d2 (about 0.5 to 0.7 V).} 0 -300 0 0 0.3 0.3 {}
T {Idle state: cmp_on = cmp_off = 0, ack_n = 1, run = 1, clr = 0, r_on_n = r_off_n = 1, q_on = q_off = 0, phi_h = phi_l = phi_s = 0, ack_late = 1, req_on_n = req_off_n = 1. In reset (rst or rst_dm high): run = 0, trig = 0 and every phase low.} 0 -270 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=cmp_on}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=cmp_off}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=ack_n}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=rst}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=vb_d1}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=vb_d2}
C {opin.sym} -300 -60 0 0 {name=p9 lab=req_on_n}
C {opin.sym} -300 -30 0 0 {name=p10 lab=req_off_n}
C {opin.sym} -300 0 0 0 {name=p11 lab=phi_h}
C {opin.sym} -300 30 0 0 {name=p12 lab=phi_h_n}
C {opin.sym} -300 60 0 0 {name=p13 lab=phi_l}
C {opin.sym} -300 90 0 0 {name=p14 lab=phi_l_n}
C {opin.sym} -300 120 0 0 {name=p15 lab=phi_s}
C {opin.sym} -300 150 0 0 {name=p16 lab=phi_s_n}
C {opin.sym} -300 180 0 0 {name=p17 lab=rst_dm}
C {opin.sym} -300 210 0 0 {name=p18 lab=rst_dm_n}
C {opin.sym} -300 240 0 0 {name=p19 lab=rst_pga}
T {reset polarity} 0 -150 0 0 0.4 0.4 {}
T {static CMOS at minimum size: the cell only switches at event rate} 0 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mi_rstp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rst_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=Mi_rstn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 20 110 0 1 {name=l6 lab=rst_n}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {Delay1, rising edge} 400 -150 0 0 0.4 0.4 {}
T {starved NOR of both comparators: 36 nA into about 10 fF gives 0.50 to 0.61 us, and a shorter comparator pulse is filtered out. The 2 um inverter limits crowbar current on the slow ramp} 400 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Md1p0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=cmp_on}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=Md1_p}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=Md1p1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l13 lab=cmp_off}
C {lab_pin.sym} 420 110 0 1 {name=l14 lab=Md1_p}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=d1_n}
C {lab_pin.sym} 420 140 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 280 0 0 {name=Md1n0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l17 lab=cmp_on}
C {lab_pin.sym} 420 250 0 1 {name=l18 lab=d1_n}
C {lab_pin.sym} 420 310 0 1 {name=l19 lab=Md1_s}
C {lab_pin.sym} 420 280 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=Md1n1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=l21 lab=cmp_off}
C {lab_pin.sym} 420 390 0 1 {name=l22 lab=d1_n}
C {lab_pin.sym} 420 450 0 1 {name=l23 lab=Md1_s}
C {lab_pin.sym} 420 420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=Md1b l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 560 0 0 {name=l25 lab=vb_d1}
C {lab_pin.sym} 420 530 0 1 {name=l26 lab=Md1_r}
C {lab_pin.sym} 420 590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=Mi_d1p l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l29 lab=d1_n}
C {lab_pin.sym} 420 670 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 420 730 0 1 {name=l31 lab=trig}
C {lab_pin.sym} 420 700 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=Mi_d1n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 840 0 0 {name=l33 lab=d1_n}
C {lab_pin.sym} 420 810 0 1 {name=l34 lab=trig}
C {lab_pin.sym} 420 870 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 840 0 1 {name=l36 lab=vss}
T {ON request} 800 -150 0 0 0.4 0.4 {}
T {r_on_n = NAND(trig, cmp_on, phi_s_n, run). It has no hold path of its own: a hold enabled by cmp_on and trig is the set path itself, so the idle gate has one state. The request stays set from trig until the dump, because cmp_on stays tripped until phi_s moves vdm back. Minimum size, event-rate logic} 800 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mr_onp0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l37 lab=trig}
C {lab_pin.sym} 820 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l39 lab=r_on_n}
C {lab_pin.sym} 820 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 140 0 0 {name=Mr_onp1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l41 lab=cmp_on}
C {lab_pin.sym} 820 110 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 170 0 1 {name=l43 lab=r_on_n}
C {lab_pin.sym} 820 140 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 420 0 0 {name=Mr_onp3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 420 0 0 {name=l49 lab=phi_s_n}
C {lab_pin.sym} 820 390 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 820 450 0 1 {name=l51 lab=r_on_n}
C {lab_pin.sym} 820 420 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 560 0 0 {name=Mr_onp4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 560 0 0 {name=l53 lab=run}
C {lab_pin.sym} 820 530 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 820 590 0 1 {name=l55 lab=r_on_n}
C {lab_pin.sym} 820 560 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=Mr_onn0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l57 lab=trig}
C {lab_pin.sym} 820 670 0 1 {name=l58 lab=r_on_n}
C {lab_pin.sym} 820 730 0 1 {name=l59 lab=Mr_on_a}
C {lab_pin.sym} 820 700 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 840 0 0 {name=Mr_onn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 840 0 0 {name=l61 lab=cmp_on}
C {lab_pin.sym} 820 810 0 1 {name=l62 lab=Mr_on_a}
C {lab_pin.sym} 820 870 0 1 {name=l63 lab=Mr_on_b}
C {lab_pin.sym} 820 840 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1120 0 0 {name=Mr_onn3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1120 0 0 {name=l69 lab=phi_s_n}
C {lab_pin.sym} 820 1090 0 1 {name=l70 lab=Mr_on_b}
C {lab_pin.sym} 820 1150 0 1 {name=l71 lab=Mr_on_c}
C {lab_pin.sym} 820 1120 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1260 0 0 {name=Mr_onn4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1260 0 0 {name=l73 lab=run}
C {lab_pin.sym} 820 1230 0 1 {name=l74 lab=Mr_on_c}
C {lab_pin.sym} 820 1290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 1260 0 1 {name=l76 lab=vss}
T {OFF request} 1200 -150 0 0 0.4 0.4 {}
T {r_off_n = NAND(trig, cmp_off, phi_s_n, run), as for the ON request. Minimum size, event-rate logic} 1200 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mr_offp0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l77 lab=trig}
C {lab_pin.sym} 1220 -30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l79 lab=r_off_n}
C {lab_pin.sym} 1220 0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 140 0 0 {name=Mr_offp1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l81 lab=cmp_off}
C {lab_pin.sym} 1220 110 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 170 0 1 {name=l83 lab=r_off_n}
C {lab_pin.sym} 1220 140 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 420 0 0 {name=Mr_offp3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 420 0 0 {name=l89 lab=phi_s_n}
C {lab_pin.sym} 1220 390 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1220 450 0 1 {name=l91 lab=r_off_n}
C {lab_pin.sym} 1220 420 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 560 0 0 {name=Mr_offp4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 560 0 0 {name=l93 lab=run}
C {lab_pin.sym} 1220 530 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 590 0 1 {name=l95 lab=r_off_n}
C {lab_pin.sym} 1220 560 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=Mr_offn0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l97 lab=trig}
C {lab_pin.sym} 1220 670 0 1 {name=l98 lab=r_off_n}
C {lab_pin.sym} 1220 730 0 1 {name=l99 lab=Mr_off_a}
C {lab_pin.sym} 1220 700 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 840 0 0 {name=Mr_offn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 840 0 0 {name=l101 lab=cmp_off}
C {lab_pin.sym} 1220 810 0 1 {name=l102 lab=Mr_off_a}
C {lab_pin.sym} 1220 870 0 1 {name=l103 lab=Mr_off_b}
C {lab_pin.sym} 1220 840 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1120 0 0 {name=Mr_offn3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1120 0 0 {name=l109 lab=phi_s_n}
C {lab_pin.sym} 1220 1090 0 1 {name=l110 lab=Mr_off_b}
C {lab_pin.sym} 1220 1150 0 1 {name=l111 lab=Mr_off_c}
C {lab_pin.sym} 1220 1120 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1260 0 0 {name=Mr_offn4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1260 0 0 {name=l113 lab=run}
C {lab_pin.sym} 1220 1230 0 1 {name=l114 lab=Mr_off_c}
C {lab_pin.sym} 1220 1290 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1260 0 1 {name=l116 lab=vss}
T {mutual exclusion} 1600 -150 0 0 0.4 0.4 {}
T {cross-coupled NORs: q_on and q_off can never both be high, because each one forces the other low. The pair is bistable only while both request gates are low, where it arbitrates; otherwise q_on and q_off follow their own request gate} 1600 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=Mm_onp0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l117 lab=r_on_n}
C {lab_pin.sym} 1620 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l119 lab=Mm_on_p}
C {lab_pin.sym} 1620 0 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 140 0 0 {name=Mm_onp1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 140 0 0 {name=l121 lab=q_off}
C {lab_pin.sym} 1620 110 0 1 {name=l122 lab=Mm_on_p}
C {lab_pin.sym} 1620 170 0 1 {name=l123 lab=q_on}
C {lab_pin.sym} 1620 140 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 280 0 0 {name=Mm_onn0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 280 0 0 {name=l125 lab=r_on_n}
C {lab_pin.sym} 1620 250 0 1 {name=l126 lab=q_on}
C {lab_pin.sym} 1620 310 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1620 280 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 420 0 0 {name=Mm_onn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 420 0 0 {name=l129 lab=q_off}
C {lab_pin.sym} 1620 390 0 1 {name=l130 lab=q_on}
C {lab_pin.sym} 1620 450 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1620 420 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 560 0 0 {name=Mm_offp0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 560 0 0 {name=l133 lab=r_off_n}
C {lab_pin.sym} 1620 530 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1620 590 0 1 {name=l135 lab=Mm_off_p}
C {lab_pin.sym} 1620 560 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=Mm_offp1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l137 lab=q_on}
C {lab_pin.sym} 1620 670 0 1 {name=l138 lab=Mm_off_p}
C {lab_pin.sym} 1620 730 0 1 {name=l139 lab=q_off}
C {lab_pin.sym} 1620 700 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 840 0 0 {name=Mm_offn0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 840 0 0 {name=l141 lab=r_off_n}
C {lab_pin.sym} 1620 810 0 1 {name=l142 lab=q_off}
C {lab_pin.sym} 1620 870 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1620 840 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 980 0 0 {name=Mm_offn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 980 0 0 {name=l145 lab=q_on}
C {lab_pin.sym} 1620 950 0 1 {name=l146 lab=q_off}
C {lab_pin.sym} 1620 1010 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 980 0 1 {name=l148 lab=vss}
T {request outputs} 2000 -150 0 0 0.4 0.4 {}
T {drive the 50 fF column wire in a few ns} 2000 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mi_qonp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l149 lab=q_on}
C {lab_pin.sym} 2020 -30 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l151 lab=req_on_n}
C {lab_pin.sym} 2020 0 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 140 0 0 {name=Mi_qonn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 140 0 0 {name=l153 lab=q_on}
C {lab_pin.sym} 2020 110 0 1 {name=l154 lab=req_on_n}
C {lab_pin.sym} 2020 170 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 280 0 0 {name=Mi_qoffp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 280 0 0 {name=l157 lab=q_off}
C {lab_pin.sym} 2020 250 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 2020 310 0 1 {name=l159 lab=req_off_n}
C {lab_pin.sym} 2020 280 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 420 0 0 {name=Mi_qoffn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 420 0 0 {name=l161 lab=q_off}
C {lab_pin.sym} 2020 390 0 1 {name=l162 lab=req_off_n}
C {lab_pin.sym} 2020 450 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2020 420 0 1 {name=l164 lab=vss}
T {charge phases} 2400 -150 0 0 0.4 0.4 {}
T {phi_h and phi_l charge Crst while the request waits for its acknowledge, and the mutual exclusion keeps them apart} 2400 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Mhp0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l165 lab=q_on}
C {lab_pin.sym} 2420 -30 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l167 lab=phi_h_n}
C {lab_pin.sym} 2420 0 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 140 0 0 {name=Mhp1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 140 0 0 {name=l169 lab=ack_n}
C {lab_pin.sym} 2420 110 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 2420 170 0 1 {name=l171 lab=phi_h_n}
C {lab_pin.sym} 2420 140 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 280 0 0 {name=Mhn0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 280 0 0 {name=l173 lab=q_on}
C {lab_pin.sym} 2420 250 0 1 {name=l174 lab=phi_h_n}
C {lab_pin.sym} 2420 310 0 1 {name=l175 lab=Mh_s0}
C {lab_pin.sym} 2420 280 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 420 0 0 {name=Mhn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 420 0 0 {name=l177 lab=ack_n}
C {lab_pin.sym} 2420 390 0 1 {name=l178 lab=Mh_s0}
C {lab_pin.sym} 2420 450 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2420 420 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 560 0 0 {name=Mi_hp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 560 0 0 {name=l181 lab=phi_h_n}
C {lab_pin.sym} 2420 530 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 2420 590 0 1 {name=l183 lab=phi_h}
C {lab_pin.sym} 2420 560 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 700 0 0 {name=Mi_hn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l185 lab=phi_h_n}
C {lab_pin.sym} 2420 670 0 1 {name=l186 lab=phi_h}
C {lab_pin.sym} 2420 730 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 840 0 0 {name=Mlp0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 840 0 0 {name=l189 lab=q_off}
C {lab_pin.sym} 2420 810 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2420 870 0 1 {name=l191 lab=phi_l_n}
C {lab_pin.sym} 2420 840 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 980 0 0 {name=Mlp1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 980 0 0 {name=l193 lab=ack_n}
C {lab_pin.sym} 2420 950 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 2420 1010 0 1 {name=l195 lab=phi_l_n}
C {lab_pin.sym} 2420 980 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1120 0 0 {name=Mln0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1120 0 0 {name=l197 lab=q_off}
C {lab_pin.sym} 2420 1090 0 1 {name=l198 lab=phi_l_n}
C {lab_pin.sym} 2420 1150 0 1 {name=l199 lab=Ml_s0}
C {lab_pin.sym} 2420 1120 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1260 0 0 {name=Mln1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1260 0 0 {name=l201 lab=ack_n}
C {lab_pin.sym} 2420 1230 0 1 {name=l202 lab=Ml_s0}
C {lab_pin.sym} 2420 1290 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2420 1260 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1400 0 0 {name=Mi_lp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1400 0 0 {name=l205 lab=phi_l_n}
C {lab_pin.sym} 2420 1370 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 2420 1430 0 1 {name=l207 lab=phi_l}
C {lab_pin.sym} 2420 1400 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1540 0 0 {name=Mi_ln l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1540 0 0 {name=l209 lab=phi_l_n}
C {lab_pin.sym} 2420 1510 0 1 {name=l210 lab=phi_l}
C {lab_pin.sym} 2420 1570 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2420 1540 0 1 {name=l212 lab=vss}
T {Delay2, rising edge} 2800 -150 0 0 0.4 0.4 {}
T {starved pull-down: 18 nA into about 10 fF holds phi_s 0.99 to 1.18 us after the acknowledge is released over the corners, three comparator releases or more. The 2 um inverter limits crowbar current on the slow ramp} 2800 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=Md2p l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l213 lab=ack_n}
C {lab_pin.sym} 2820 -30 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l215 lab=d2_n}
C {lab_pin.sym} 2820 0 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 140 0 0 {name=Md2n l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 140 0 0 {name=l217 lab=ack_n}
C {lab_pin.sym} 2820 110 0 1 {name=l218 lab=d2_n}
C {lab_pin.sym} 2820 170 0 1 {name=l219 lab=Md2_s}
C {lab_pin.sym} 2820 140 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 280 0 0 {name=Md2b l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 280 0 0 {name=l221 lab=vb_d2}
C {lab_pin.sym} 2820 250 0 1 {name=l222 lab=Md2_s}
C {lab_pin.sym} 2820 310 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2820 280 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 420 0 0 {name=Mi_d2p l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 420 0 0 {name=l225 lab=d2_n}
C {lab_pin.sym} 2820 390 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 2820 450 0 1 {name=l227 lab=ack_late}
C {lab_pin.sym} 2820 420 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 560 0 0 {name=Mi_d2n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 560 0 0 {name=l229 lab=d2_n}
C {lab_pin.sym} 2820 530 0 1 {name=l230 lab=ack_late}
C {lab_pin.sym} 2820 590 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2820 560 0 1 {name=l232 lab=vss}
T {dump phase} 3200 -150 0 0 0.4 0.4 {}
T {phi_s rises with the acknowledge once phi_h and phi_l are low (break before make) and falls Delay2 after the acknowledge is released. clr holds it low until rst_dm falls} 3200 -110 0 0 0.25 0.25 {}
T {the four-high pFET stack is drawn 0.6 um wide: at minimum width, with every input holding it off, its output was too weakly defined for the operating point to converge} 3200 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=Msp0 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l233 lab=ack_late}
C {lab_pin.sym} 3220 -30 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=l235 lab=Ms_p0}
C {lab_pin.sym} 3220 0 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 140 0 0 {name=Msp1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 140 0 0 {name=l237 lab=phi_h}
C {lab_pin.sym} 3220 110 0 1 {name=l238 lab=Ms_p0}
C {lab_pin.sym} 3220 170 0 1 {name=l239 lab=Ms_p1}
C {lab_pin.sym} 3220 140 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 280 0 0 {name=Msp2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 280 0 0 {name=l241 lab=phi_l}
C {lab_pin.sym} 3220 250 0 1 {name=l242 lab=Ms_p1}
C {lab_pin.sym} 3220 310 0 1 {name=l243 lab=Ms_p2}
C {lab_pin.sym} 3220 280 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 420 0 0 {name=Msp3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 420 0 0 {name=l245 lab=clr}
C {lab_pin.sym} 3220 390 0 1 {name=l246 lab=Ms_p2}
C {lab_pin.sym} 3220 450 0 1 {name=l247 lab=phi_s}
C {lab_pin.sym} 3220 420 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 560 0 0 {name=Msn0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 560 0 0 {name=l249 lab=ack_late}
C {lab_pin.sym} 3220 530 0 1 {name=l250 lab=phi_s}
C {lab_pin.sym} 3220 590 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3220 560 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 700 0 0 {name=Msn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 700 0 0 {name=l253 lab=phi_h}
C {lab_pin.sym} 3220 670 0 1 {name=l254 lab=phi_s}
C {lab_pin.sym} 3220 730 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3220 700 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 840 0 0 {name=Msn2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 840 0 0 {name=l257 lab=phi_l}
C {lab_pin.sym} 3220 810 0 1 {name=l258 lab=phi_s}
C {lab_pin.sym} 3220 870 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 3220 840 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 980 0 0 {name=Msn3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 980 0 0 {name=l261 lab=clr}
C {lab_pin.sym} 3220 950 0 1 {name=l262 lab=phi_s}
C {lab_pin.sym} 3220 1010 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3220 980 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1120 0 0 {name=Mi_sp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 1120 0 0 {name=l265 lab=phi_s}
C {lab_pin.sym} 3220 1090 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 3220 1150 0 1 {name=l267 lab=phi_s_n}
C {lab_pin.sym} 3220 1120 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1260 0 0 {name=Mi_sn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1260 0 0 {name=l269 lab=phi_s}
C {lab_pin.sym} 3220 1230 0 1 {name=l270 lab=phi_s_n}
C {lab_pin.sym} 3220 1290 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 3220 1260 0 1 {name=l272 lab=vss}
T {CC-PGA reset stretch} 4400 -150 0 0 0.4 0.4 {}
T {0.3/4 um starving device, about 5 nA from the Delay2 bias, into about 240 fF: the CC-PGA switch stays closed about 75 us after rst falls (at least 65 us at the hot corners), over 1.3 times the 46 to 49 us that the CC-PGA takes at 70 C to come back from 0.9 V, whatever the width of the periphery reset} 4400 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 0 0 0 {name=Md3p l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 0 0 0 {name=l409 lab=rst_n}
C {lab_pin.sym} 4420 -30 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} 4420 30 0 1 {name=l411 lab=d3_n}
C {lab_pin.sym} 4420 0 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 140 0 0 {name=Md3n l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 140 0 0 {name=l413 lab=rst_n}
C {lab_pin.sym} 4420 110 0 1 {name=l414 lab=d3_n}
C {lab_pin.sym} 4420 170 0 1 {name=l415 lab=Md3_s}
C {lab_pin.sym} 4420 140 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 280 0 0 {name=Md3b l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 280 0 0 {name=l417 lab=vb_d2}
C {lab_pin.sym} 4420 250 0 1 {name=l418 lab=Md3_s}
C {lab_pin.sym} 4420 310 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 4420 280 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 420 0 0 {name=Mi_d3p l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 420 0 0 {name=l421 lab=d3_n}
C {lab_pin.sym} 4420 390 0 1 {name=l422 lab=vdd}
C {lab_pin.sym} 4420 450 0 1 {name=l423 lab=rst_pga_n}
C {lab_pin.sym} 4420 420 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 560 0 0 {name=Mi_d3n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 560 0 0 {name=l425 lab=d3_n}
C {lab_pin.sym} 4420 530 0 1 {name=l426 lab=rst_pga_n}
C {lab_pin.sym} 4420 590 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 4420 560 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 700 0 0 {name=Mi_pgap l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 700 0 0 {name=l429 lab=rst_pga_n}
C {lab_pin.sym} 4420 670 0 1 {name=l430 lab=vdd}
C {lab_pin.sym} 4420 730 0 1 {name=l431 lab=rst_pga}
C {lab_pin.sym} 4420 700 0 1 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 840 0 0 {name=Mi_pgan l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 840 0 0 {name=l433 lab=rst_pga_n}
C {lab_pin.sym} 4420 810 0 1 {name=l434 lab=rst_pga}
C {lab_pin.sym} 4420 870 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 4420 840 0 1 {name=l436 lab=vss}
T {modulator reset release} 4800 -150 0 0 0.4 0.4 {}
T {0.3/4 um starving device on the Delay2 bias, about 5 nA, into about 100 fF: rst_dm is released about 30 us after rst_pga. The CC-PGA output is within 2.5 mV of its final value 1 to 7 us after its release, and a switch step left by mismatch (10 mV) takes about 25 us more at 70 C} 4800 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=Md4p l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l437 lab=rst_pga_n}
C {lab_pin.sym} 4820 -30 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 4820 30 0 1 {name=l439 lab=d4_n}
C {lab_pin.sym} 4820 0 0 1 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 140 0 0 {name=Md4n l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 140 0 0 {name=l441 lab=rst_pga_n}
C {lab_pin.sym} 4820 110 0 1 {name=l442 lab=d4_n}
C {lab_pin.sym} 4820 170 0 1 {name=l443 lab=Md4_s}
C {lab_pin.sym} 4820 140 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 280 0 0 {name=Md4b l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 280 0 0 {name=l445 lab=vb_d2}
C {lab_pin.sym} 4820 250 0 1 {name=l446 lab=Md4_s}
C {lab_pin.sym} 4820 310 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 4820 280 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 420 0 0 {name=Mi_d4p l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 420 0 0 {name=l449 lab=d4_n}
C {lab_pin.sym} 4820 390 0 1 {name=l450 lab=vdd}
C {lab_pin.sym} 4820 450 0 1 {name=l451 lab=rst_dm_n}
C {lab_pin.sym} 4820 420 0 1 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 560 0 0 {name=Mi_d4n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 560 0 0 {name=l453 lab=d4_n}
C {lab_pin.sym} 4820 530 0 1 {name=l454 lab=rst_dm_n}
C {lab_pin.sym} 4820 590 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 4820 560 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 700 0 0 {name=Mi_dmp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 700 0 0 {name=l457 lab=rst_dm_n}
C {lab_pin.sym} 4820 670 0 1 {name=l458 lab=vdd}
C {lab_pin.sym} 4820 730 0 1 {name=l459 lab=rst_dm}
C {lab_pin.sym} 4820 700 0 1 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 840 0 0 {name=Mi_dmn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 840 0 0 {name=l461 lab=rst_dm_n}
C {lab_pin.sym} 4820 810 0 1 {name=l462 lab=rst_dm}
C {lab_pin.sym} 4820 870 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 4820 840 0 1 {name=l464 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5200 600 0 0 {name=C_d1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 570 0 1 {name=l465 lab=d1_n}
C {lab_pin.sym} 5200 630 0 1 {name=l466 lab=vss}
T {about 4 fF plus gates and junctions} 5240 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 800 0 0 {name=C_d2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 770 0 1 {name=l467 lab=d2_n}
C {lab_pin.sym} 5200 830 0 1 {name=l468 lab=vss}
T {about 5 fF plus gates and junctions} 5240 790 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 1000 0 0 {name=C_d3 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 970 0 1 {name=l469 lab=d3_n}
C {lab_pin.sym} 5200 1030 0 1 {name=l470 lab=vss}
T {about 240 fF} 5240 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 1200 0 0 {name=C_d4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 1170 0 1 {name=l471 lab=d4_n}
C {lab_pin.sym} 5200 1230 0 1 {name=l472 lab=vss}
T {about 97 fF} 5240 1190 0 0 0.25 0.25 {}
T {wire loads} 5600 -150 0 0 0.4 0.4 {}
T {estimated local wiring on every logic node, about 1 fF for a short net and 2 fF where the net crosses the cell} 5600 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 60 0 0 {name=Cw_trig model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5600 30 0 1 {name=l501 lab=trig}
C {lab_pin.sym} 5600 90 0 1 {name=l502 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5720 60 0 0 {name=Cw_r_on_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5720 30 0 1 {name=l503 lab=r_on_n}
C {lab_pin.sym} 5720 90 0 1 {name=l504 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 60 0 0 {name=Cw_r_off_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5840 30 0 1 {name=l505 lab=r_off_n}
C {lab_pin.sym} 5840 90 0 1 {name=l506 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5960 60 0 0 {name=Cw_q_on model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5960 30 0 1 {name=l507 lab=q_on}
C {lab_pin.sym} 5960 90 0 1 {name=l508 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 200 0 0 {name=Cw_q_off model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5600 170 0 1 {name=l509 lab=q_off}
C {lab_pin.sym} 5600 230 0 1 {name=l510 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5720 200 0 0 {name=Cw_phi_h_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5720 170 0 1 {name=l511 lab=phi_h_n}
C {lab_pin.sym} 5720 230 0 1 {name=l512 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 200 0 0 {name=Cw_phi_l_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5840 170 0 1 {name=l513 lab=phi_l_n}
C {lab_pin.sym} 5840 230 0 1 {name=l514 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5960 200 0 0 {name=Cw_ack_late model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5960 170 0 1 {name=l515 lab=ack_late}
C {lab_pin.sym} 5960 230 0 1 {name=l516 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 340 0 0 {name=Cw_phi_s_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5600 310 0 1 {name=l517 lab=phi_s_n}
C {lab_pin.sym} 5600 370 0 1 {name=l518 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5720 340 0 0 {name=Cw_rst_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5720 310 0 1 {name=l519 lab=rst_n}
C {lab_pin.sym} 5720 370 0 1 {name=l520 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 340 0 0 {name=Cw_rst_pga_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5840 310 0 1 {name=l521 lab=rst_pga_n}
C {lab_pin.sym} 5840 370 0 1 {name=l522 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5960 340 0 0 {name=Cw_rst_dm_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5960 310 0 1 {name=l523 lab=rst_dm_n}
C {lab_pin.sym} 5960 370 0 1 {name=l524 lab=vss}
T {run = NOR(rst, rst_dm): high once the stretched modulator reset has ended; clr is its complement. Minimum size, they switch only at a reset} 0 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mrunp0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l601 lab=rst}
C {lab_pin.sym} 20 270 0 1 {name=l602 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l603 lab=Mrun_p}
C {lab_pin.sym} 20 300 0 1 {name=l604 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=Mrunp1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l605 lab=rst_dm}
C {lab_pin.sym} 20 410 0 1 {name=l606 lab=Mrun_p}
C {lab_pin.sym} 20 470 0 1 {name=l607 lab=run}
C {lab_pin.sym} 20 440 0 1 {name=l608 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=Mrunn0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l609 lab=rst}
C {lab_pin.sym} 20 550 0 1 {name=l610 lab=run}
C {lab_pin.sym} 20 610 0 1 {name=l611 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l612 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=Mrunn1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l613 lab=rst_dm}
C {lab_pin.sym} 20 690 0 1 {name=l614 lab=run}
C {lab_pin.sym} 20 750 0 1 {name=l615 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l616 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=Mi_clrp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 860 0 0 {name=l617 lab=run}
C {lab_pin.sym} 20 830 0 1 {name=l618 lab=vdd}
C {lab_pin.sym} 20 890 0 1 {name=l619 lab=clr}
C {lab_pin.sym} 20 860 0 1 {name=l620 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=Mi_clrn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l621 lab=run}
C {lab_pin.sym} 20 970 0 1 {name=l622 lab=clr}
C {lab_pin.sym} 20 1030 0 1 {name=l623 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l624 lab=vss}
T {d1_n held high and trig low until run rises. Minimum size: the clear switch sits in series with the starving device, which sets the current} 400 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 980 0 0 {name=Md1pr l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 980 0 0 {name=l625 lab=run}
C {lab_pin.sym} 420 950 0 1 {name=l626 lab=vdd}
C {lab_pin.sym} 420 1010 0 1 {name=l627 lab=d1_n}
C {lab_pin.sym} 420 980 0 1 {name=l628 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1120 0 0 {name=Md1nr l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1120 0 0 {name=l629 lab=run}
C {lab_pin.sym} 420 1090 0 1 {name=l630 lab=Md1_s}
C {lab_pin.sym} 420 1150 0 1 {name=l631 lab=Md1_r}
C {lab_pin.sym} 420 1120 0 1 {name=l632 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 480 0 0 {name=Cw_run model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5600 450 0 1 {name=l633 lab=run}
C {lab_pin.sym} 5600 510 0 1 {name=l634 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5720 480 0 0 {name=Cw_clr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5720 450 0 1 {name=l635 lab=clr}
C {lab_pin.sym} 5720 510 0 1 {name=l636 lab=vss}
