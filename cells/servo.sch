v {xschem version=3.4.4 file_version=1.2
* ==============================================================================
* servo.sch  Servo integrator, pseudo-resistor stacks and gate switch
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vpr}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vset}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=settle}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=ovl}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vint}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=sum}
C {opin.sym} -400 0 0 0 {name=p11 lab=vlp}
C {iopin.sym} -400 40 0 0 {name=p12 lab=ibias}
C {iopin.sym} -400 80 0 0 {name=p13 lab=replica}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPB l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {reference diode, 0.25 uA} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MPM l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
T {one finger, 62.5 nA} 680 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {tail mirror diode} 1100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MT l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vss}
T {tail 125 nA, two fingers} 1520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MIN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l17 lab=right}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=sum}
C {lab_pin.sym} 1900 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=vss}
T {small gate area, low tunnelling} 1940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MIP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=left}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=replica}
C {lab_pin.sym} 2320 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=vss}
T {matches MIN} 2360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MDP l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=left}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=left}
C {lab_pin.sym} 220 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vdd}
T {input load diode, 64 um2 for flicker} 260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=MDN l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l29 lab=right}
C {lab_pin.sym} 600 200 0 0 {name=l30 lab=right}
C {lab_pin.sym} 640 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 640 200 0 1 {name=l32 lab=vdd}
T {input load diode, 64 um2 for flicker} 680 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MQP l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=vint}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=left}
C {lab_pin.sym} 1060 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vdd}
T {output pull-up, 62.5 nA, 64 um2} 1100 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=MQN l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l37 lab=down}
C {lab_pin.sym} 1440 200 0 0 {name=l38 lab=right}
C {lab_pin.sym} 1480 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 200 0 1 {name=l40 lab=vdd}
T {copy to the pull-down, 64 um2} 1520 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 200 0 0 {name=MXD l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l41 lab=down}
C {lab_pin.sym} 1860 200 0 0 {name=l42 lab=down}
C {lab_pin.sym} 1900 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1900 200 0 1 {name=l44 lab=vss}
T {pull-down mirror diode, 64 um2} 1940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MXO l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l45 lab=vint}
C {lab_pin.sym} 2280 200 0 0 {name=l46 lab=down}
C {lab_pin.sym} 2320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l48 lab=vss}
T {output pull-down, 64 um2} 2360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l49 lab=vint}
C {lab_pin.sym} 200 430 0 1 {name=l50 lab=vss}
T {1 pF, dominant pole of the OTA} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 400 0 0 {name=CI model=cap_cmim w=141.4u l=141.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l51 lab=vint}
C {lab_pin.sym} 620 430 0 1 {name=l52 lab=sum}
T {C_int 30 pF. Its second terminal is on sum, because the kit model's 55 mOhm in series with the first would sit on a 1e13 Ohm node and defeat the operating point.} 680 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MS1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l53 lab=input1}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 1060 370 0 1 {name=l55 lab=out}
C {lab_pin.sym} 1060 400 0 1 {name=l56 lab=out}
T {unit pseudo-resistor, bulk on source} 1100 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=MS2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l57 lab=input2}
C {lab_pin.sym} 1440 400 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 1480 370 0 1 {name=l59 lab=input1}
C {lab_pin.sym} 1480 400 0 1 {name=l60 lab=input1}
T {unit pseudo-resistor, bulk on source} 1520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=MS3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 430 0 1 {name=l61 lab=input3}
C {lab_pin.sym} 1860 400 0 0 {name=l62 lab=gate}
C {lab_pin.sym} 1900 370 0 1 {name=l63 lab=input2}
C {lab_pin.sym} 1900 400 0 1 {name=l64 lab=input2}
T {unit pseudo-resistor, bulk on source} 1940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MS4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 430 0 1 {name=l65 lab=sum}
C {lab_pin.sym} 2280 400 0 0 {name=l66 lab=gate}
C {lab_pin.sym} 2320 370 0 1 {name=l67 lab=input3}
C {lab_pin.sym} 2320 400 0 1 {name=l68 lab=input3}
T {unit pseudo-resistor, bulk on source} 2360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MR1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l69 lab=replica1}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=gate}
C {lab_pin.sym} 220 570 0 1 {name=l71 lab=vref}
C {lab_pin.sym} 220 600 0 1 {name=l72 lab=vref}
T {replica of the input stack} 260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MR2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l73 lab=replica2}
C {lab_pin.sym} 600 600 0 0 {name=l74 lab=gate}
C {lab_pin.sym} 640 570 0 1 {name=l75 lab=replica1}
C {lab_pin.sym} 640 600 0 1 {name=l76 lab=replica1}
T {replica of the input stack} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MR3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l77 lab=replica3}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=gate}
C {lab_pin.sym} 1060 570 0 1 {name=l79 lab=replica2}
C {lab_pin.sym} 1060 600 0 1 {name=l80 lab=replica2}
T {replica of the input stack} 1100 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=MR4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l81 lab=replica}
C {lab_pin.sym} 1440 600 0 0 {name=l82 lab=gate}
C {lab_pin.sym} 1480 570 0 1 {name=l83 lab=replica3}
C {lab_pin.sym} 1480 600 0 1 {name=l84 lab=replica3}
T {replica of the input stack} 1520 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 600 0 0 {name=CR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 570 0 1 {name=l85 lab=vref}
C {lab_pin.sym} 1880 630 0 1 {name=l86 lab=replica}
T {2 pF replica capacitor, returned to vref so that the integrator follows the reference in band, second terminal on replica as for C_int} 1940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 600 0 0 {name=RL w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 570 0 1 {name=l87 lab=vint}
C {lab_pin.sym} 2300 630 0 1 {name=l88 lab=vlp}
T {isolation, 100 kOhm. The injection gate leakage of a few pA drops under 1 uV here.} 2340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CL model=cap_cmim w=109.5u l=109.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l99 lab=vlp}
C {lab_pin.sym} 1040 830 0 1 {name=l100 lab=vref}
T {18 pF on vlp, returned to vref so that vlp follows the reference in band. With the OTA output it forms the low-pass.} 1100 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 800 0 0 {name=MX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l101 lab=settle_inverted}
C {lab_pin.sym} 1440 800 0 0 {name=l102 lab=settle}
C {lab_pin.sym} 1480 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1480 800 0 1 {name=l104 lab=vdd}
T {inverter} 1520 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l105 lab=settle_inverted}
C {lab_pin.sym} 1860 800 0 0 {name=l106 lab=settle}
C {lab_pin.sym} 1900 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1900 800 0 1 {name=l108 lab=vss}
T {inverter} 1940 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=MX3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 1 {name=l109 lab=nor_middle}
C {lab_pin.sym} 2280 800 0 0 {name=l110 lab=settle}
C {lab_pin.sym} 2320 770 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2320 800 0 1 {name=l112 lab=vdd}
T {nor, series pull-up} 2360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MX4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l113 lab=normal}
C {lab_pin.sym} 180 1000 0 0 {name=l114 lab=ovl}
C {lab_pin.sym} 220 970 0 1 {name=l115 lab=nor_middle}
C {lab_pin.sym} 220 1000 0 1 {name=l116 lab=vdd}
T {nor, series pull-up} 260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1000 0 0 {name=MX5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l117 lab=normal}
C {lab_pin.sym} 600 1000 0 0 {name=l118 lab=settle}
C {lab_pin.sym} 640 1030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 640 1000 0 1 {name=l120 lab=vss}
T {nor pull-down} 680 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MX6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l121 lab=normal}
C {lab_pin.sym} 1020 1000 0 0 {name=l122 lab=ovl}
C {lab_pin.sym} 1060 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l124 lab=vss}
T {nor pull-down} 1100 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1000 0 0 {name=MX7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l125 lab=normal_inverted}
C {lab_pin.sym} 1440 1000 0 0 {name=l126 lab=normal}
C {lab_pin.sym} 1480 970 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1480 1000 0 1 {name=l128 lab=vdd}
T {inverter} 1520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MX8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l129 lab=normal_inverted}
C {lab_pin.sym} 1860 1000 0 0 {name=l130 lab=normal}
C {lab_pin.sym} 1900 1030 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1900 1000 0 1 {name=l132 lab=vss}
T {inverter} 1940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=MX9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 1 {name=l133 lab=hold_inverted}
C {lab_pin.sym} 2280 1000 0 0 {name=l134 lab=ovl}
C {lab_pin.sym} 2320 970 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2320 1000 0 1 {name=l136 lab=vdd}
T {nand pull-up} 2360 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MX10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l137 lab=hold_inverted}
C {lab_pin.sym} 180 1200 0 0 {name=l138 lab=settle_inverted}
C {lab_pin.sym} 220 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l140 lab=vdd}
T {nand pull-up} 260 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MX11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l141 lab=hold_inverted}
C {lab_pin.sym} 600 1200 0 0 {name=l142 lab=ovl}
C {lab_pin.sym} 640 1230 0 1 {name=l143 lab=nand_middle}
C {lab_pin.sym} 640 1200 0 1 {name=l144 lab=vss}
T {nand, series pull-down} 680 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MX12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l145 lab=nand_middle}
C {lab_pin.sym} 1020 1200 0 0 {name=l146 lab=settle_inverted}
C {lab_pin.sym} 1060 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l148 lab=vss}
T {nand, series pull-down} 1100 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MW1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l149 lab=gate}
C {lab_pin.sym} 1440 1200 0 0 {name=l150 lab=normal}
C {lab_pin.sym} 1480 1230 0 1 {name=l151 lab=vpr}
C {lab_pin.sym} 1480 1200 0 1 {name=l152 lab=vss}
T {normal level} 1520 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1200 0 0 {name=MW2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1230 0 1 {name=l153 lab=gate}
C {lab_pin.sym} 1860 1200 0 0 {name=l154 lab=normal_inverted}
C {lab_pin.sym} 1900 1170 0 1 {name=l155 lab=vpr}
C {lab_pin.sym} 1900 1200 0 1 {name=l156 lab=vdd}
T {normal level} 1940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MW3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l157 lab=gate}
C {lab_pin.sym} 2280 1200 0 0 {name=l158 lab=settle}
C {lab_pin.sym} 2320 1230 0 1 {name=l159 lab=vset}
C {lab_pin.sym} 2320 1200 0 1 {name=l160 lab=vss}
T {settle level} 2360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MW4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l161 lab=gate}
C {lab_pin.sym} 180 1400 0 0 {name=l162 lab=settle_inverted}
C {lab_pin.sym} 220 1370 0 1 {name=l163 lab=vset}
C {lab_pin.sym} 220 1400 0 1 {name=l164 lab=vdd}
T {settle level} 260 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1400 0 0 {name=MW5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 1 {name=l165 lab=gate}
C {lab_pin.sym} 600 1400 0 0 {name=l166 lab=hold_inverted}
C {lab_pin.sym} 640 1370 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 640 1400 0 1 {name=l168 lab=vdd}
T {hold level} 680 1330 0 0 0.2 0.2 {}
