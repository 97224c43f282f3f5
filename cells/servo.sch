v {xschem version=3.4.4 file_version=1.2
* ==============================================================================
* servo.sch  Difference amplifier, R_p stack, follower and low-pass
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
C {ipin.sym} -400 -200 0 0 {name=p6 lab=settle}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=ovl}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=lfp}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vint}
C {opin.sym} -400 -40 0 0 {name=p10 lab=vlp}
C {iopin.sym} -400 0 0 0 {name=p11 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPB l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {reference diode, 0.25 uA from bias} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MPN l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
T {copy for the NMOS sinks, 0.25 uA} 680 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MND l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {sink diode} 1100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MT l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vss}
T {difference tail, 2 uA: R_g C_int above 2 kHz} 1520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MA l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l17 lab=drive}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1900 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=vss}
T {80 um2 for offset and flicker, weak inversion} 1940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MB l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 2320 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=vss}
T {matches MA} 2360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MD l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vdd}
T {mirror diode on the vref side, so drive falls as out rises} 260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=MO l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 200 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 640 230 0 1 {name=l31 lab=drive}
C {lab_pin.sym} 640 200 0 1 {name=l32 lab=vdd}
T {mirror output, matches MD} 680 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 200 0 0 {name=RG w=0.5e-6 l=352e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l33 lab=drive}
C {lab_pin.sym} 1040 230 0 1 {name=l34 lab=level}
T {gain resistor, 960 kOhm, A_d about 11; its current stays off vref} 1100 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=MRS l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1440 200 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 1480 230 0 1 {name=l37 lab=level_up}
C {lab_pin.sym} 1480 200 0 1 {name=l38 lab=vdd}
T {level source, 0.5 uA} 1520 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 200 0 0 {name=MRP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l39 lab=level_up}
C {lab_pin.sym} 1860 200 0 0 {name=l40 lab=vref}
C {lab_pin.sym} 1900 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1900 200 0 1 {name=l42 lab=level_up}
T {follower of vref, draws nothing from it} 1940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MRN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2280 200 0 0 {name=l44 lab=level_up}
C {lab_pin.sym} 2320 230 0 1 {name=l45 lab=level}
C {lab_pin.sym} 2320 200 0 1 {name=l46 lab=vss}
T {follower back down, so level sits near vref at every corner} 2360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MRK l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l47 lab=level}
C {lab_pin.sym} 180 400 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 220 430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l50 lab=vss}
T {level sink, 2 uA, above the largest current of RG} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MI1 l=128u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 600 400 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 640 430 0 1 {name=l53 lab=settle_n}
C {lab_pin.sym} 640 400 0 1 {name=l54 lab=vdd}
T {0.25 nA pull-up into CS1, so the switch opens over about 30 ms} 680 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l55 lab=settle_n}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=settle}
C {lab_pin.sym} 1060 430 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l58 lab=vss}
T {inverter} 1100 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=MH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1440 400 0 0 {name=l60 lab=ovl}
C {lab_pin.sym} 1480 430 0 1 {name=l61 lab=hold_n}
C {lab_pin.sym} 1480 400 0 1 {name=l62 lab=vdd}
T {nand, hold while ovl and not settle} 1520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=MH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1860 400 0 0 {name=l64 lab=settle_n}
C {lab_pin.sym} 1900 430 0 1 {name=l65 lab=hold_n}
C {lab_pin.sym} 1900 400 0 1 {name=l66 lab=vdd}
T {nand} 1940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l67 lab=hold_n}
C {lab_pin.sym} 2280 400 0 0 {name=l68 lab=ovl}
C {lab_pin.sym} 2320 430 0 1 {name=l69 lab=nand_middle}
C {lab_pin.sym} 2320 400 0 1 {name=l70 lab=vss}
T {nand} 2360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l71 lab=nand_middle}
C {lab_pin.sym} 180 600 0 0 {name=l72 lab=settle_n}
C {lab_pin.sym} 220 630 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l74 lab=vss}
T {nand} 260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l75 lab=gate_p}
C {lab_pin.sym} 600 600 0 0 {name=l76 lab=hold_n}
C {lab_pin.sym} 640 630 0 1 {name=l77 lab=drive}
C {lab_pin.sym} 640 600 0 1 {name=l78 lab=vss}
T {stack gates on drive, in settle too, so the release moves no gate charge onto vint} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MPU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l80 lab=hold_n}
C {lab_pin.sym} 1060 630 0 1 {name=l81 lab=gate_p}
C {lab_pin.sym} 1060 600 0 1 {name=l82 lab=vdd}
T {stack gates to vdd in hold over about 10 us; a fast edge stopped the overload bench} 1100 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2700 0 0 {name=MH5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2670 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 600 2700 0 0 {name=l361 lab=hold_n}
C {lab_pin.sym} 640 2730 0 1 {name=l362 lab=hold}
C {lab_pin.sym} 640 2700 0 1 {name=l363 lab=vdd}
T {inverter for the PMOS pass, minimum: it drives one gate} 680 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=MH6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 1 {name=l364 lab=hold}
C {lab_pin.sym} 1020 2700 0 0 {name=l365 lab=hold_n}
C {lab_pin.sym} 1060 2730 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 1060 2700 0 1 {name=l367 lab=vss}
T {inverter, minimum} 1100 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2700 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2670 0 1 {name=l368 lab=drive}
C {lab_pin.sym} 1440 2700 0 0 {name=l369 lab=hold}
C {lab_pin.sym} 1480 2730 0 1 {name=l370 lab=gate_p}
C {lab_pin.sym} 1480 2700 0 1 {name=l371 lab=vdd}
T {PMOS half of the stack gate pass, minimum as MPS, since the gates draw no current. The NMOS half alone lets go of the gates once drive is within its threshold of vdd, as at ss_cold with -20 mV.} 1520 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=MS l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l83 lab=drive}
C {lab_pin.sym} 1440 600 0 0 {name=l84 lab=switch_gate}
C {lab_pin.sym} 1480 630 0 1 {name=l85 lab=vint}
C {lab_pin.sym} 1480 600 0 1 {name=l86 lab=drive}
T {settle switch, well on drive; minimum width for its gate charge, 1 um long, since 10 um cut the settle-mode margin to 36 deg} 1520 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MP1 l=800u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l91 lab=drive}
C {lab_pin.sym} 2280 600 0 0 {name=l92 lab=gate_p}
C {lab_pin.sym} 2320 630 0 1 {name=l93 lab=rp1}
C {lab_pin.sym} 2320 600 0 1 {name=l94 lab=drive}
T {R_p, minimum width for edge current, length for resistance} 2360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP2 l=800u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l95 lab=rp1}
C {lab_pin.sym} 180 800 0 0 {name=l96 lab=gate_p}
C {lab_pin.sym} 220 830 0 1 {name=l97 lab=rp2}
C {lab_pin.sym} 220 800 0 1 {name=l98 lab=rp1}
T {R_p} 260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 800 0 0 {name=MP3 l=800u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l99 lab=rp2}
C {lab_pin.sym} 600 800 0 0 {name=l100 lab=gate_p}
C {lab_pin.sym} 640 830 0 1 {name=l101 lab=rp3}
C {lab_pin.sym} 640 800 0 1 {name=l102 lab=rp2}
T {R_p} 680 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MP4 l=800u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l103 lab=rp3}
C {lab_pin.sym} 1020 800 0 0 {name=l104 lab=gate_p}
C {lab_pin.sym} 1060 830 0 1 {name=l105 lab=vint}
C {lab_pin.sym} 1060 800 0 1 {name=l106 lab=rp3}
T {R_p} 1100 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 800 0 0 {name=CI model=cap_cmim w=316u l=316u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l107 lab=vref}
C {lab_pin.sym} 1460 830 0 1 {name=l108 lab=vint}
T {C_int 150 pF; vint on the second terminal, off the 55 mOhm of the first} 1520 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l109 lab=follower_drain}
C {lab_pin.sym} 1860 800 0 0 {name=l110 lab=vint}
C {lab_pin.sym} 1900 830 0 1 {name=l111 lab=follow}
C {lab_pin.sym} 1900 800 0 1 {name=l112 lab=vss}
T {follower, one minimum gate on vint; its drain follows it, so no drain voltage tunnels into it. A 1/0.13 um follower gave vint 75 mV more room under vdd but lost the overload recovery at ff_hot.} 1940 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MFK l=64u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l113 lab=follow}
C {lab_pin.sym} 2280 800 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 2320 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2320 800 0 1 {name=l116 lab=vss}
T {follower sink, 1.2 nA; at 60 nA the minimum follower left drive at its ceiling at ss_cold with -20 mV} 2360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MGS l=32u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 220 1030 0 1 {name=l119 lab=gate_lowpass}
C {lab_pin.sym} 220 1000 0 1 {name=l120 lab=vdd}
T {gate source, 1 nA in both ranges} 260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MGT l=64u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 600 1000 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 640 1030 0 1 {name=l123 lab=full_band_source}
C {lab_pin.sym} 640 1000 0 1 {name=l124 lab=vdd}
T {half as much again in full band; a threefold step left 48 deg of servo margin in the field-potential band at ff_hot_low} 680 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MGW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l125 lab=full_band_source}
C {lab_pin.sym} 1020 1000 0 0 {name=l126 lab=lfp}
C {lab_pin.sym} 1060 1030 0 1 {name=l127 lab=gate_lowpass}
C {lab_pin.sym} 1060 1000 0 1 {name=l128 lab=vdd}
T {range switch} 1100 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1000 0 0 {name=MGF l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 1 {name=l129 lab=gate_lowpass}
C {lab_pin.sym} 1440 1000 0 0 {name=l130 lab=vlp}
C {lab_pin.sym} 1480 1030 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1480 1000 0 1 {name=l132 lab=gate_lowpass}
T {PMOS follower from vlp, so the NMOS stack gates track its threshold} 1520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1000 0 0 {name=MHS l=32u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1860 1000 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 1900 1030 0 1 {name=l135 lab=gate_follow}
C {lab_pin.sym} 1900 1000 0 1 {name=l136 lab=vdd}
T {as MGS, for the stack whose gates follow follow} 1940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=MHT l=64u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2280 1000 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 2320 1030 0 1 {name=l139 lab=full_band_follow}
C {lab_pin.sym} 2320 1000 0 1 {name=l140 lab=vdd}
T {as MGT} 2360 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MHW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l141 lab=full_band_follow}
C {lab_pin.sym} 180 1200 0 0 {name=l142 lab=lfp}
C {lab_pin.sym} 220 1230 0 1 {name=l143 lab=gate_follow}
C {lab_pin.sym} 220 1200 0 1 {name=l144 lab=vdd}
T {as MGW} 260 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1200 0 0 {name=MHF l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l145 lab=gate_follow}
C {lab_pin.sym} 600 1200 0 0 {name=l146 lab=follow}
C {lab_pin.sym} 640 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 640 1200 0 1 {name=l148 lab=gate_follow}
T {as MGF, from follow} 680 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=ML1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l149 lab=lp1}
C {lab_pin.sym} 1020 1200 0 0 {name=l150 lab=gate_lowpass}
C {lab_pin.sym} 1060 1230 0 1 {name=l151 lab=follow}
C {lab_pin.sym} 1060 1200 0 1 {name=l152 lab=vss}
T {R_lp, twelve devices; gates above vlp, so it conducts harder as vlp rises above follow} 1100 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=ML2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l153 lab=lp2}
C {lab_pin.sym} 1440 1200 0 0 {name=l154 lab=gate_lowpass}
C {lab_pin.sym} 1480 1230 0 1 {name=l155 lab=lp1}
C {lab_pin.sym} 1480 1200 0 1 {name=l156 lab=vss}
T {R_lp} 1520 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1200 0 0 {name=ML3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l157 lab=lp3}
C {lab_pin.sym} 1860 1200 0 0 {name=l158 lab=gate_lowpass}
C {lab_pin.sym} 1900 1230 0 1 {name=l159 lab=lp2}
C {lab_pin.sym} 1900 1200 0 1 {name=l160 lab=vss}
T {R_lp} 1940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=ML4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l161 lab=lp4}
C {lab_pin.sym} 2280 1200 0 0 {name=l162 lab=gate_lowpass}
C {lab_pin.sym} 2320 1230 0 1 {name=l163 lab=lp3}
C {lab_pin.sym} 2320 1200 0 1 {name=l164 lab=vss}
T {R_lp} 2360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=ML5 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l165 lab=lp5}
C {lab_pin.sym} 180 1400 0 0 {name=l166 lab=gate_lowpass}
C {lab_pin.sym} 220 1430 0 1 {name=l167 lab=lp4}
C {lab_pin.sym} 220 1400 0 1 {name=l168 lab=vss}
T {R_lp} 260 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1400 0 0 {name=ML6 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l169 lab=lp6}
C {lab_pin.sym} 600 1400 0 0 {name=l170 lab=gate_lowpass}
C {lab_pin.sym} 640 1430 0 1 {name=l171 lab=lp5}
C {lab_pin.sym} 640 1400 0 1 {name=l172 lab=vss}
T {R_lp} 680 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=ML7 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l173 lab=lp7}
C {lab_pin.sym} 1020 1400 0 0 {name=l174 lab=gate_lowpass}
C {lab_pin.sym} 1060 1430 0 1 {name=l175 lab=lp6}
C {lab_pin.sym} 1060 1400 0 1 {name=l176 lab=vss}
T {R_lp} 1100 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1400 0 0 {name=ML8 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 1 {name=l177 lab=lp8}
C {lab_pin.sym} 1440 1400 0 0 {name=l178 lab=gate_lowpass}
C {lab_pin.sym} 1480 1430 0 1 {name=l179 lab=lp7}
C {lab_pin.sym} 1480 1400 0 1 {name=l180 lab=vss}
T {R_lp} 1520 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1400 0 0 {name=ML9 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l181 lab=lp9}
C {lab_pin.sym} 1860 1400 0 0 {name=l182 lab=gate_lowpass}
C {lab_pin.sym} 1900 1430 0 1 {name=l183 lab=lp8}
C {lab_pin.sym} 1900 1400 0 1 {name=l184 lab=vss}
T {R_lp} 1940 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=ML10 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l185 lab=lp10}
C {lab_pin.sym} 2280 1400 0 0 {name=l186 lab=gate_lowpass}
C {lab_pin.sym} 2320 1430 0 1 {name=l187 lab=lp9}
C {lab_pin.sym} 2320 1400 0 1 {name=l188 lab=vss}
T {R_lp} 2360 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=ML11 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l189 lab=lp11}
C {lab_pin.sym} 180 1600 0 0 {name=l190 lab=gate_lowpass}
C {lab_pin.sym} 220 1630 0 1 {name=l191 lab=lp10}
C {lab_pin.sym} 220 1600 0 1 {name=l192 lab=vss}
T {R_lp} 260 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=ML12 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l193 lab=vlp}
C {lab_pin.sym} 600 1600 0 0 {name=l194 lab=gate_lowpass}
C {lab_pin.sym} 640 1630 0 1 {name=l195 lab=lp11}
C {lab_pin.sym} 640 1600 0 1 {name=l196 lab=vss}
T {R_lp} 680 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MK1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l197 lab=lq1}
C {lab_pin.sym} 1020 1600 0 0 {name=l198 lab=gate_follow}
C {lab_pin.sym} 1060 1630 0 1 {name=l199 lab=follow}
C {lab_pin.sym} 1060 1600 0 1 {name=l200 lab=vss}
T {R_lp, second stack in parallel; its gates follow follow, so one of the two always conducts harder as the drop grows, whichever way the gate current flows} 1100 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=MK2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l201 lab=lq2}
C {lab_pin.sym} 1440 1600 0 0 {name=l202 lab=gate_follow}
C {lab_pin.sym} 1480 1630 0 1 {name=l203 lab=lq1}
C {lab_pin.sym} 1480 1600 0 1 {name=l204 lab=vss}
T {R_lp, second stack} 1520 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1600 0 0 {name=MK3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l205 lab=lq3}
C {lab_pin.sym} 1860 1600 0 0 {name=l206 lab=gate_follow}
C {lab_pin.sym} 1900 1630 0 1 {name=l207 lab=lq2}
C {lab_pin.sym} 1900 1600 0 1 {name=l208 lab=vss}
T {R_lp, second stack} 1940 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MK4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l209 lab=lq4}
C {lab_pin.sym} 2280 1600 0 0 {name=l210 lab=gate_follow}
C {lab_pin.sym} 2320 1630 0 1 {name=l211 lab=lq3}
C {lab_pin.sym} 2320 1600 0 1 {name=l212 lab=vss}
T {R_lp, second stack} 2360 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MK5 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l213 lab=lq5}
C {lab_pin.sym} 180 1800 0 0 {name=l214 lab=gate_follow}
C {lab_pin.sym} 220 1830 0 1 {name=l215 lab=lq4}
C {lab_pin.sym} 220 1800 0 1 {name=l216 lab=vss}
T {R_lp, second stack} 260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1800 0 0 {name=MK6 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l217 lab=lq6}
C {lab_pin.sym} 600 1800 0 0 {name=l218 lab=gate_follow}
C {lab_pin.sym} 640 1830 0 1 {name=l219 lab=lq5}
C {lab_pin.sym} 640 1800 0 1 {name=l220 lab=vss}
T {R_lp, second stack} 680 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MK7 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l221 lab=lq7}
C {lab_pin.sym} 1020 1800 0 0 {name=l222 lab=gate_follow}
C {lab_pin.sym} 1060 1830 0 1 {name=l223 lab=lq6}
C {lab_pin.sym} 1060 1800 0 1 {name=l224 lab=vss}
T {R_lp, second stack} 1100 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1800 0 0 {name=MK8 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l225 lab=lq8}
C {lab_pin.sym} 1440 1800 0 0 {name=l226 lab=gate_follow}
C {lab_pin.sym} 1480 1830 0 1 {name=l227 lab=lq7}
C {lab_pin.sym} 1480 1800 0 1 {name=l228 lab=vss}
T {R_lp, second stack} 1520 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MK9 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l229 lab=lq9}
C {lab_pin.sym} 1860 1800 0 0 {name=l230 lab=gate_follow}
C {lab_pin.sym} 1900 1830 0 1 {name=l231 lab=lq8}
C {lab_pin.sym} 1900 1800 0 1 {name=l232 lab=vss}
T {R_lp, second stack} 1940 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=MK10 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l233 lab=lq10}
C {lab_pin.sym} 2280 1800 0 0 {name=l234 lab=gate_follow}
C {lab_pin.sym} 2320 1830 0 1 {name=l235 lab=lq9}
C {lab_pin.sym} 2320 1800 0 1 {name=l236 lab=vss}
T {R_lp, second stack} 2360 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MK11 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l237 lab=lq11}
C {lab_pin.sym} 180 2000 0 0 {name=l238 lab=gate_follow}
C {lab_pin.sym} 220 2030 0 1 {name=l239 lab=lq10}
C {lab_pin.sym} 220 2000 0 1 {name=l240 lab=vss}
T {R_lp, second stack} 260 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2000 0 0 {name=MK12 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1970 0 1 {name=l241 lab=vlp}
C {lab_pin.sym} 600 2000 0 0 {name=l242 lab=gate_follow}
C {lab_pin.sym} 640 2030 0 1 {name=l243 lab=lq11}
C {lab_pin.sym} 640 2000 0 1 {name=l244 lab=vss}
T {R_lp, second stack} 680 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2000 0 0 {name=CL model=cap_cmim w=447u l=447u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 1 {name=l245 lab=vref}
C {lab_pin.sym} 1040 2030 0 1 {name=l246 lab=vlp}
T {C_lp 300 pF, returned to vref so that vlp starts with the reference at power-up} 1100 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 2300 0 0 {name=CS1 model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 2270 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 1880 2330 0 1 {name=l317 lab=settle_n}
T {20 pF; settle_n on the second terminal} 1940 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2500 0 0 {name=MG1 l=128u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 180 2500 0 0 {name=l335 lab=ibias}
C {lab_pin.sym} 220 2530 0 1 {name=l336 lab=switch_gate}
C {lab_pin.sym} 220 2500 0 1 {name=l337 lab=vdd}
T {0.25 nA pull-up into CS2, so the switch opens over about 30 ms} 260 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2500 0 0 {name=MG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2470 0 1 {name=l338 lab=switch_gate}
C {lab_pin.sym} 600 2500 0 0 {name=l339 lab=settle}
C {lab_pin.sym} 640 2530 0 1 {name=l340 lab=vss}
C {lab_pin.sym} 640 2500 0 1 {name=l341 lab=vss}
T {minimum, switch gate to vss in settle} 680 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2700 0 0 {name=CS2 model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2670 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 200 2730 0 1 {name=l359 lab=switch_gate}
T {20 pF; switch_gate on the second terminal} 260 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2500 0 0 {name=MFB l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2470 0 1 {name=l350 lab=follower_drain}
C {lab_pin.sym} 1860 2500 0 0 {name=l351 lab=follow}
C {lab_pin.sym} 1900 2530 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 1900 2500 0 1 {name=l353 lab=follower_drain}
T {follower drain a source-gate voltage over follow, within 0.1 V of vint; 4 um long, so its source-gate voltage at 10 nA matches the gate-source voltage of MF} 1940 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2500 0 0 {name=MFS l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2470 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 2280 2500 0 0 {name=l355 lab=ibias}
C {lab_pin.sym} 2320 2530 0 1 {name=l356 lab=follower_drain}
C {lab_pin.sym} 2320 2500 0 1 {name=l357 lab=vdd}
T {about 10 nA, above the follower sink, so MFB always conducts} 2360 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2500 0 0 {name=MGC l=128u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2470 0 1 {name=l342 lab=switch_gate}
C {lab_pin.sym} 1020 2500 0 0 {name=l343 lab=drive}
C {lab_pin.sym} 1060 2530 0 1 {name=l344 lab=drive}
C {lab_pin.sym} 1060 2500 0 1 {name=l345 lab=vdd}
T {clamp diode, well on vdd for its threshold: the switch gate rests 0.3 V over drive at ff_hot, 0.45 V at ss_cold; 128 um long, so the 0.25 nA of MG1 sets that drop} 1100 2430 0 0 0.2 0.2 {}
T {vpr is not connected yet. The R_p gates sit on drive, the zero-offset case.} -400 -560 0 0 0.3 0.3 {}
T {The injection gate leaks 5 to 100 pA into vlp. R_lp carries it to follow, and the loop absorbs the drop.} -400 -520 0 0 0.3 0.3 {}
