v {xschem version=3.4.4 file_version=1.2
* ==============================================================================
* preamp.sch  Folded-cascode preamplifier with servo injection
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -1360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -1320 0 0 {name=p3 lab=in}
C {ipin.sym} -200 -1280 0 0 {name=p4 lab=vref}
C {ipin.sym} -200 -1240 0 0 {name=p5 lab=out}
C {opin.sym} -200 -1200 0 0 {name=p6 lab=vo1}
C {ipin.sym} -200 -1160 0 0 {name=p7 lab=vlp}
C {ipin.sym} -200 -1120 0 0 {name=p10 lab=vlp_reference}
C {ipin.sym} -200 -1080 0 0 {name=p8 lab=lfp}
C {iopin.sym} -200 -1040 0 0 {name=p9 lab=ibias}
T {bias from ibias} 100 -1400 0 0 0.4 0.4 {}
T {M5 lifts bias_n while the supply rises. Without it the bias loop can rest with cascode_p at vdd and no current.} 800 -1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1300 0 0 {name=M1 l=16u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1270 0 0 {name=l1 lab=pin_source}
C {lab_pin.sym} 220 -1330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 180 -1300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 220 -1300 0 0 {name=l4 lab=vdd}
T {reference, 1 uA, four times the unit area for flicker} 140 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1300 0 0 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1270 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 720 -1330 0 0 {name=l6 lab=pin_source}
C {lab_pin.sym} 680 -1300 0 0 {name=l7 lab=cascode_p}
C {lab_pin.sym} 720 -1300 0 0 {name=l8 lab=vdd}
T {unit cascode, pin drives the gates} 640 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1300 0 0 {name=M3 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1270 0 0 {name=l9 lab=bias_n_source}
C {lab_pin.sym} 1220 -1330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1180 -1300 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 1220 -1300 0 0 {name=l12 lab=vdd}
T {half unit of 32/8 um, 0.5 uA} 1140 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1300 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1270 0 0 {name=l13 lab=bias_n}
C {lab_pin.sym} 1720 -1330 0 0 {name=l14 lab=bias_n_source}
C {lab_pin.sym} 1680 -1300 0 0 {name=l15 lab=cascode_p}
C {lab_pin.sym} 1720 -1300 0 0 {name=l16 lab=vdd}
T {half unit cascode} 1640 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1300 0 0 {name=M5 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1270 0 0 {name=l17 lab=bias_n}
C {lab_pin.sym} 2220 -1330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 2180 -1300 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 2220 -1300 0 0 {name=l20 lab=vdd}
T {start-up, about 1 nA in operation} 2140 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1100 0 0 {name=M6 l=36u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 0 {name=l21 lab=bias_n}
C {lab_pin.sym} 220 -1070 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 180 -1100 0 0 {name=l23 lab=bias_n}
C {lab_pin.sym} 220 -1100 0 0 {name=l24 lab=vss}
T {sink unit, 0.5 uA diode} 140 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1100 0 0 {name=M7 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1070 0 0 {name=l25 lab=cascode_n_source}
C {lab_pin.sym} 720 -1130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 680 -1100 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 720 -1100 0 0 {name=l28 lab=vdd}
T {quarter unit, 0.25 uA} 640 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1070 0 0 {name=l29 lab=cascode_n}
C {lab_pin.sym} 1220 -1130 0 0 {name=l30 lab=cascode_n_source}
C {lab_pin.sym} 1180 -1100 0 0 {name=l31 lab=cascode_p}
C {lab_pin.sym} 1220 -1100 0 0 {name=l32 lab=vdd}
T {quarter unit cascode} 1140 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1100 0 0 {name=M9 l=45u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -1130 0 0 {name=l33 lab=cascode_n}
C {lab_pin.sym} 1720 -1070 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1680 -1100 0 0 {name=l35 lab=cascode_n}
C {lab_pin.sym} 1720 -1100 0 0 {name=l36 lab=vss}
T {narrow diode, fold nodes near 0.3 V} 1640 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1100 0 0 {name=M10 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1070 0 0 {name=l37 lab=cascode_p}
C {lab_pin.sym} 2220 -1130 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2180 -1100 0 0 {name=l39 lab=cascode_p}
C {lab_pin.sym} 2220 -1100 0 0 {name=l40 lab=vdd}
T {narrow diode, sources get 0.14 V} 2140 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=M11 l=3u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 0 {name=l41 lab=cascode_p}
C {lab_pin.sym} 220 -870 0 0 {name=l42 lab=cascode_p_sink}
C {lab_pin.sym} 180 -900 0 0 {name=l43 lab=cascode_n}
C {lab_pin.sym} 220 -900 0 0 {name=l44 lab=vss}
T {cascode, fold cascode density} 140 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=M12 l=36u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -930 0 0 {name=l45 lab=cascode_p_sink}
C {lab_pin.sym} 720 -870 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 680 -900 0 0 {name=l47 lab=bias_n}
C {lab_pin.sym} 720 -900 0 0 {name=l48 lab=vss}
T {half sink unit, 0.25 uA} 640 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=M13 l=28u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 0 {name=l49 lab=cascode_load}
C {lab_pin.sym} 1220 -930 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=l51 lab=cascode_load}
C {lab_pin.sym} 1220 -900 0 0 {name=l52 lab=vdd}
T {narrow diode, loads get 0.28 V} 1140 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -900 0 0 {name=M14 l=3u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 0 {name=l53 lab=cascode_load}
C {lab_pin.sym} 1720 -870 0 0 {name=l54 lab=cascode_load_sink}
C {lab_pin.sym} 1680 -900 0 0 {name=l55 lab=cascode_n}
C {lab_pin.sym} 1720 -900 0 0 {name=l56 lab=vss}
T {cascode, fold cascode density} 1640 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -900 0 0 {name=M15 l=36u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 0 {name=l57 lab=cascode_load_sink}
C {lab_pin.sym} 2220 -870 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2180 -900 0 0 {name=l59 lab=bias_n}
C {lab_pin.sym} 2220 -900 0 0 {name=l60 lab=vss}
T {half sink unit, 0.25 uA} 2140 -840 0 0 0.2 0.2 {}
T {input stage and injection} 100 -640 0 0 0.4 0.4 {}
T {M18, M19, M22 and M23 have their bulks on their own sources, which removes the body effect that the 1.08 V headroom cannot afford.} 800 -630 0 0 0.25 0.25 {}
T {M18 and M19 leak about 0.1 nA from each gate at 27 C and 0.24 nA at 70 C, so the electrode resistance shifts in by up to 28 mV.} 800 -590 0 0 0.25 0.25 {}
T {The injection tail has no cascode. With -20 mV of electrode offset at ss_cold vlp sits 85 mV above vref, and the tail node near 0.92 V leaves 1.08 V room for one saturated device but not two.} 800 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -540 0 0 {name=M16 l=8u w=320u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 0 {name=l61 lab=tail_source}
C {lab_pin.sym} 220 -570 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 180 -540 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 220 -540 0 0 {name=l64 lab=vdd}
T {tail, 10 units, 10 uA} 140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -540 0 0 {name=M17 l=1u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 720 -570 0 0 {name=l66 lab=tail_source}
C {lab_pin.sym} 680 -540 0 0 {name=l67 lab=cascode_p}
C {lab_pin.sym} 720 -540 0 0 {name=l68 lab=vdd}
T {tail cascode, 10 units} 640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -540 0 0 {name=M18 l=3.6u w=500u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 0 {name=l69 lab=fold_left}
C {lab_pin.sym} 1220 -570 0 0 {name=l70 lab=tail}
C {lab_pin.sym} 1180 -540 0 0 {name=l71 lab=in}
C {lab_pin.sym} 1220 -540 0 0 {name=l72 lab=tail}
T {input, gm/Id 26, 1800 um2 for flicker} 1140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -540 0 0 {name=M19 l=3.6u w=500u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 0 {name=l73 lab=fold_right}
C {lab_pin.sym} 1720 -570 0 0 {name=l74 lab=tail}
C {lab_pin.sym} 1680 -540 0 0 {name=l75 lab=inn}
C {lab_pin.sym} 1720 -540 0 0 {name=l76 lab=tail}
T {input, matches M18} 1640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -540 0 0 {name=M20 l=8u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -510 0 0 {name=l77 lab=inject_tail}
C {lab_pin.sym} 2220 -570 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2180 -540 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 2220 -540 0 0 {name=l80 lab=vdd}
T {injection tail, 7 units, at most half steered} 2140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=M22 l=0.5u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 0 {name=l85 lab=fold_left}
C {lab_pin.sym} 720 -370 0 0 {name=l86 lab=inject_left}
C {lab_pin.sym} 680 -340 0 0 {name=l87 lab=vlp}
C {lab_pin.sym} 720 -340 0 0 {name=l88 lab=inject_left}
T {injection, 180 um2 for flicker, W/L 720 for Vsg} 640 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=M23 l=0.5u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l89 lab=fold_right}
C {lab_pin.sym} 1220 -370 0 0 {name=l90 lab=inject_right}
C {lab_pin.sym} 1180 -340 0 0 {name=l91 lab=vlp_reference}
C {lab_pin.sym} 1220 -340 0 0 {name=l92 lab=inject_right}
T {injection, matches M22} 1140 -280 0 0 0.2 0.2 {}
T {folded cascode and load} 100 -80 0 0 0.4 0.4 {}
T {M32 holds fold_right at a copy of the sink gate voltage and drives M27, which adds about 33 dB of DC gain.} 800 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M24 l=36u w=64.2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l93 lab=fold_left}
C {lab_pin.sym} 220 50 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 180 20 0 0 {name=l95 lab=bias_n}
C {lab_pin.sym} 220 20 0 0 {name=l96 lab=vss}
T {fold sink, 21.4 units: input 5 uA, injection 3.5 uA, fold 2 uA} 140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=M25 l=36u w=64.2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 0 {name=l97 lab=fold_right}
C {lab_pin.sym} 720 50 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 680 20 0 0 {name=l99 lab=bias_n}
C {lab_pin.sym} 720 20 0 0 {name=l100 lab=vss}
T {fold sink, matches M24} 640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=M26 l=3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l101 lab=gate_load}
C {lab_pin.sym} 1220 50 0 0 {name=l102 lab=fold_left}
C {lab_pin.sym} 1180 20 0 0 {name=l103 lab=cascode_n}
C {lab_pin.sym} 1220 20 0 0 {name=l104 lab=vss}
T {fold cascode, 2 uA} 1140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 20 0 0 {name=M27 l=3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 0 {name=l105 lab=vo1}
C {lab_pin.sym} 1720 50 0 0 {name=l106 lab=fold_right}
C {lab_pin.sym} 1680 20 0 0 {name=l107 lab=boost_gate}
C {lab_pin.sym} 1720 20 0 0 {name=l108 lab=vss}
T {fold cascode, boosted gate} 1640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 20 0 0 {name=M28 l=20u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 50 0 0 {name=l109 lab=load_left}
C {lab_pin.sym} 2220 -10 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2180 20 0 0 {name=l111 lab=gate_load}
C {lab_pin.sym} 2220 20 0 0 {name=l112 lab=vdd}
T {mirror load, gm/Id 10, long for flicker} 2140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M29 l=20u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l113 lab=load_right}
C {lab_pin.sym} 220 190 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 180 220 0 0 {name=l115 lab=gate_load}
C {lab_pin.sym} 220 220 0 0 {name=l116 lab=vdd}
T {mirror load, matches M28} 140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=M30 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l117 lab=gate_load}
C {lab_pin.sym} 720 190 0 0 {name=l118 lab=load_left}
C {lab_pin.sym} 680 220 0 0 {name=l119 lab=cascode_load}
C {lab_pin.sym} 720 220 0 0 {name=l120 lab=vdd}
T {load cascode, 2 uA} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=M31 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l121 lab=vo1}
C {lab_pin.sym} 1220 190 0 0 {name=l122 lab=load_right}
C {lab_pin.sym} 1180 220 0 0 {name=l123 lab=cascode_load}
C {lab_pin.sym} 1220 220 0 0 {name=l124 lab=vdd}
T {load cascode, matches M30} 1140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=M32 l=36u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 190 0 0 {name=l125 lab=boost_gate}
C {lab_pin.sym} 1720 250 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1680 220 0 0 {name=l127 lab=fold_right}
C {lab_pin.sym} 1720 220 0 0 {name=l128 lab=vss}
T {booster, tracks the sink Vgs} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=M33 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 250 0 0 {name=l129 lab=boost_source}
C {lab_pin.sym} 2220 190 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2180 220 0 0 {name=l131 lab=ibias}
C {lab_pin.sym} 2220 220 0 0 {name=l132 lab=vdd}
T {quarter unit, booster load} 2140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=M34 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l133 lab=boost_gate}
C {lab_pin.sym} 220 390 0 0 {name=l134 lab=boost_source}
C {lab_pin.sym} 180 420 0 0 {name=l135 lab=cascode_p}
C {lab_pin.sym} 220 420 0 0 {name=l136 lab=vdd}
T {quarter unit cascode} 140 480 0 0 0.2 0.2 {}
T {band switch} 100 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l137 lab=lfp_bottom}
C {lab_pin.sym} 220 810 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 180 780 0 0 {name=l139 lab=lfp}
C {lab_pin.sym} 220 780 0 0 {name=l140 lab=vss}
T {switch, a few kOhm on} 140 840 0 0 0.2 0.2 {}
T {gain divider and band capacitors} 100 1040 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 200 1140 0 0 {name=R1 w=1e-6 l=1.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1110 0 0 {name=l141 lab=inn}
C {lab_pin.sym} 200 1170 0 0 {name=l142 lab=vref}
T {gain foot, 2.5 kOhm for its thermal noise} 140 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 1140 0 0 {name=R2 w=1e-6 l=282e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1110 0 0 {name=l143 lab=out}
C {lab_pin.sym} 700 1170 0 0 {name=l144 lab=inn}
T {160 x R1 with contacts, same width} 640 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1340 0 0 {name=C1 model=cap_cmim w=40.5e-6 l=40.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1310 0 0 {name=l145 lab=vo1}
C {lab_pin.sym} 200 1370 0 0 {name=l146 lab=vss}
T {C band, 4 x 2.5 pF; the drawn vo1 adds about 2 pF, upper edge 7.3 kHz or more at ff_hot_low} 140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 1340 0 0 {name=C2 model=cap_cmim w=40.5e-6 l=40.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 1310 0 0 {name=l147 lab=vo1}
C {lab_pin.sym} 450 1370 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 1340 0 0 {name=C3 model=cap_cmim w=40.5e-6 l=40.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1310 0 0 {name=l149 lab=vo1}
C {lab_pin.sym} 700 1370 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 1340 0 0 {name=C4 model=cap_cmim w=40.5e-6 l=40.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 1310 0 0 {name=l151 lab=vo1}
C {lab_pin.sym} 950 1370 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1340 0 0 {name=C5 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1310 0 0 {name=l153 lab=vo1}
C {lab_pin.sym} 1200 1370 0 0 {name=l154 lab=lfp_bottom}
T {C lfp, 4 x 4.4 pF, field-potential edge 200 to 400 Hz with the drawn vo1} 1140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 1340 0 0 {name=C6 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 1310 0 0 {name=l155 lab=vo1}
C {lab_pin.sym} 1450 1370 0 0 {name=l156 lab=lfp_bottom}
C {sg13g2_pr/cap_cmim.sym} 1700 1340 0 0 {name=C7 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1310 0 0 {name=l157 lab=vo1}
C {lab_pin.sym} 1700 1370 0 0 {name=l158 lab=lfp_bottom}
C {sg13g2_pr/cap_cmim.sym} 1950 1340 0 0 {name=C8 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 1310 0 0 {name=l159 lab=vo1}
C {lab_pin.sym} 1950 1370 0 0 {name=l160 lab=lfp_bottom}
C {sg13g2_pr/cap_cmim.sym} 2200 1340 0 0 {name=C9 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1310 0 0 {name=l300 lab=boost_gate}
C {lab_pin.sym} 2200 1370 0 0 {name=l301 lab=vss}
T {booster compensation, 0.6 pF. Without it the booster loop rings after a supply step.} 2240 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 -340 0 0 {name=R3 w=4e-6 l=56.22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -370 0 0 {name=l310 lab=degeneration_left}
C {lab_pin.sym} 1700 -310 0 0 {name=l311 lab=inject_left}
T {degeneration, 19 kOhm, wide for flicker} 1740 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 -340 0 0 {name=R4 w=4e-6 l=56.22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -370 0 0 {name=l312 lab=degeneration_right}
C {lab_pin.sym} 2000 -310 0 0 {name=l313 lab=inject_right}
T {matches R3} 2040 -360 0 0 0.2 0.2 {}
T {range degeneration} 100 1640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1740 0 0 {name=M36 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l320 lab=degeneration_left}
C {lab_pin.sym} 220 1710 0 0 {name=l321 lab=inject_tail}
C {lab_pin.sym} 180 1740 0 0 {name=l322 lab=lfp}
C {lab_pin.sym} 220 1740 0 0 {name=l323 lab=vdd}
T {bypass, on in full band, 7.5 um2 for flicker} 140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1740 0 0 {name=M37 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l324 lab=degeneration_right}
C {lab_pin.sym} 720 1710 0 0 {name=l325 lab=inject_tail}
C {lab_pin.sym} 680 1740 0 0 {name=l326 lab=lfp}
C {lab_pin.sym} 720 1740 0 0 {name=l327 lab=vdd}
T {matches M36} 640 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1740 0 0 {name=R5 w=1e-6 l=204.71e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1710 0 0 {name=l328 lab=inject_tail}
C {lab_pin.sym} 1200 1770 0 0 {name=l329 lab=degeneration_left}
T {field-potential degeneration, 15 x R3} 1140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 1740 0 0 {name=R6 w=1e-6 l=204.71e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 1710 0 0 {name=l330 lab=inject_tail}
C {lab_pin.sym} 1450 1770 0 0 {name=l331 lab=degeneration_right}
T {matches R5} 1390 1800 0 0 0.2 0.2 {}
T {start-up} 100 1940 0 0 0.4 0.4 {}
T {M38 to M41 pull cascode_p down and lift bias_n while bias_n is low. Without them the channel has two dead states, one with cascode_p at vdd and one with the fold nodes near vdd, where the fold sinks' drain-edge tunnelling holds bias_n down.} 800 1950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=M38 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l340 lab=startup}
C {lab_pin.sym} 220 2070 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 180 2100 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l343 lab=vdd}
T {weak pull-up, long so that M39 wins at a sixteenth of the bias} 140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=M39 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l344 lab=startup}
C {lab_pin.sym} 720 2130 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 680 2100 0 0 {name=l346 lab=bias_n}
C {lab_pin.sym} 720 2100 0 0 {name=l347 lab=vss}
T {wins once bias_n is up, wide for the field-potential bias_n} 640 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M40 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l348 lab=cascode_p}
C {lab_pin.sym} 1220 2130 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 1180 2100 0 0 {name=l350 lab=startup}
C {lab_pin.sym} 1220 2100 0 0 {name=l351 lab=vss}
T {pulls cascode_p down} 1140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2100 0 0 {name=M41 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2070 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} 1720 2130 0 0 {name=l353 lab=bias_n}
C {lab_pin.sym} 1680 2100 0 0 {name=l354 lab=startup}
C {lab_pin.sym} 1720 2100 0 0 {name=l355 lab=vss}
T {follower, lifts bias_n} 1640 2160 0 0 0.2 0.2 {}
