v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comla output stage} 0 -1000 0 0 0.6 0.6 {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=in1 sim_pinnumber=1}
C {ipin.sym} 60 -870 0 0 {name=p2 lab=in2 sim_pinnumber=2}
C {ipin.sym} 60 -840 0 0 {name=p3 lab=in3 sim_pinnumber=3}
C {ipin.sym} 60 -810 0 0 {name=p4 lab=in4 sim_pinnumber=4}
C {iopin.sym} 60 -780 0 0 {name=p5 lab=col1 sim_pinnumber=5}
C {iopin.sym} 60 -750 0 0 {name=p6 lab=col2 sim_pinnumber=6}
C {iopin.sym} 60 -720 0 0 {name=p7 lab=col3 sim_pinnumber=7}
C {iopin.sym} 60 -690 0 0 {name=p8 lab=col4 sim_pinnumber=8}
C {iopin.sym} 60 -660 0 0 {name=p9 lab=emit1 sim_pinnumber=9}
C {iopin.sym} 60 -630 0 0 {name=p10 lab=emit2 sim_pinnumber=10}
C {iopin.sym} 60 -600 0 0 {name=p11 lab=emit3 sim_pinnumber=11}
C {iopin.sym} 60 -570 0 0 {name=p12 lab=emit4 sim_pinnumber=12}
C {iopin.sym} 60 -540 0 0 {name=p13 lab=col sim_pinnumber=13}
C {opin.sym} 60 -510 0 0 {name=p14 lab=out sim_pinnumber=14}
C {ipin.sym} 60 -480 0 0 {name=p15 lab=iref sim_pinnumber=15}
C {iopin.sym} 60 -450 0 0 {name=p16 lab=vcc sim_pinnumber=16}
C {iopin.sym} 60 -420 0 0 {name=p17 lab=vddl sim_pinnumber=17}
C {iopin.sym} 60 -390 0 0 {name=p18 lab=gnd sim_pinnumber=18}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=CC[4..1] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
N 1400 -530 1400 -550 {lab=in1}
C {lab_pin.sym} 1400 -550 0 1 {name=l1 sig_type=std_logic lab=in1}
C {sg13g2_pr/rppd.sym} 1680 -540 0 0 {name=RB[4..1] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 1680 -570 1680 -590 {lab=bias}
C {lab_pin.sym} 1680 -590 0 1 {name=l2 sig_type=std_logic lab=bias}
N 1400 -470 1400 -400 {lab=bb[4..1] bus=true}
N 1400 -400 1680 -400 {lab=bb[4..1] bus=true}
N 1680 -510 1680 -400 {lab=bb[4..1] bus=true}
C {sg13g2_pr/rppd.sym} 1840 -370 0 0 {name=RS[4..1] w=20e-6 l=0.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=11.9}
N 1680 -400 1840 -400 {lab=bb[4..1] bus=true}
C {lab_wire.sym} 1760 -400 0 0 {name=l3 sig_type=std_logic lab=bb[4..1]}
C {sg13g2_pr/npn13G2.sym} 2100 -300 0 0 {name=Q[4..1] model=npn13G2 spiceprefix=X Nx=1}
N 2120 -330 2120 -350 {lab=col1}
C {lab_pin.sym} 2120 -350 0 1 {name=l4 sig_type=std_logic lab=col1}
N 2120 -270 2120 -250 {lab=emit1}
C {lab_pin.sym} 2120 -250 0 1 {name=l5 sig_type=std_logic lab=emit1}
N 2120 -300 2210 -300 {lab=gnd}
C {lab_pin.sym} 2210 -300 0 1 {name=l6 sig_type=std_logic lab=gnd}
N 1840 -340 1840 -300 {lab=b[4..1] bus=true}
N 1840 -300 2080 -300 {lab=b[4..1] bus=true}
C {lab_wire.sym} 1960 -300 0 0 {name=l7 sig_type=std_logic lab=b[4..1]}
T {group 1} 1600 -680 0 0 0.4 0.4 {}
T {8.0 fF: series arm of the high-pass interstage} 1300 -620 0 0 0.25 0.25 {}
T {3.1 kohm ballast: thermal loop gain below 0.5} 1600 -640 0 0 0.25 0.25 {}
T {12 ohm, 20 um wide: 1.7 fF to substrate each end} 1760 -250 0 0 0.25 0.25 {}
T {1.0 mA each: fT 303 GHz, swing peak under 3 mA} 2020 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -500 0 0 {name=CC[8..5] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
N 2400 -530 2400 -550 {lab=in2}
C {lab_pin.sym} 2400 -550 0 1 {name=l8 sig_type=std_logic lab=in2}
C {sg13g2_pr/rppd.sym} 2680 -540 0 0 {name=RB[8..5] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 2680 -570 2680 -590 {lab=bias}
C {lab_pin.sym} 2680 -590 0 1 {name=l9 sig_type=std_logic lab=bias}
N 2400 -470 2400 -400 {lab=bb[8..5] bus=true}
N 2400 -400 2680 -400 {lab=bb[8..5] bus=true}
N 2680 -510 2680 -400 {lab=bb[8..5] bus=true}
C {sg13g2_pr/rppd.sym} 2840 -370 0 0 {name=RS[8..5] w=20e-6 l=0.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=11.9}
N 2680 -400 2840 -400 {lab=bb[8..5] bus=true}
C {lab_wire.sym} 2760 -400 0 0 {name=l10 sig_type=std_logic lab=bb[8..5]}
C {sg13g2_pr/npn13G2.sym} 3100 -300 0 0 {name=Q[8..5] model=npn13G2 spiceprefix=X Nx=1}
N 3120 -330 3120 -350 {lab=col2}
C {lab_pin.sym} 3120 -350 0 1 {name=l11 sig_type=std_logic lab=col2}
N 3120 -270 3120 -250 {lab=emit2}
C {lab_pin.sym} 3120 -250 0 1 {name=l12 sig_type=std_logic lab=emit2}
N 3120 -300 3210 -300 {lab=gnd}
C {lab_pin.sym} 3210 -300 0 1 {name=l13 sig_type=std_logic lab=gnd}
N 2840 -340 2840 -300 {lab=b[8..5] bus=true}
N 2840 -300 3080 -300 {lab=b[8..5] bus=true}
C {lab_wire.sym} 2960 -300 0 0 {name=l14 sig_type=std_logic lab=b[8..5]}
T {group 2} 2600 -680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -500 0 0 {name=CC[12..9] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
N 3400 -530 3400 -550 {lab=in3}
C {lab_pin.sym} 3400 -550 0 1 {name=l15 sig_type=std_logic lab=in3}
C {sg13g2_pr/rppd.sym} 3680 -540 0 0 {name=RB[12..9] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 3680 -570 3680 -590 {lab=bias}
C {lab_pin.sym} 3680 -590 0 1 {name=l16 sig_type=std_logic lab=bias}
N 3400 -470 3400 -400 {lab=bb[12..9] bus=true}
N 3400 -400 3680 -400 {lab=bb[12..9] bus=true}
N 3680 -510 3680 -400 {lab=bb[12..9] bus=true}
C {sg13g2_pr/rppd.sym} 3840 -370 0 0 {name=RS[12..9] w=20e-6 l=0.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=11.9}
N 3680 -400 3840 -400 {lab=bb[12..9] bus=true}
C {lab_wire.sym} 3760 -400 0 0 {name=l17 sig_type=std_logic lab=bb[12..9]}
C {sg13g2_pr/npn13G2.sym} 4100 -300 0 0 {name=Q[12..9] model=npn13G2 spiceprefix=X Nx=1}
N 4120 -330 4120 -350 {lab=col3}
C {lab_pin.sym} 4120 -350 0 1 {name=l18 sig_type=std_logic lab=col3}
N 4120 -270 4120 -250 {lab=emit3}
C {lab_pin.sym} 4120 -250 0 1 {name=l19 sig_type=std_logic lab=emit3}
N 4120 -300 4210 -300 {lab=gnd}
C {lab_pin.sym} 4210 -300 0 1 {name=l20 sig_type=std_logic lab=gnd}
N 3840 -340 3840 -300 {lab=b[12..9] bus=true}
N 3840 -300 4080 -300 {lab=b[12..9] bus=true}
C {lab_wire.sym} 3960 -300 0 0 {name=l21 sig_type=std_logic lab=b[12..9]}
T {group 3} 3600 -680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 4400 -500 0 0 {name=CC[16..13] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
N 4400 -530 4400 -550 {lab=in4}
C {lab_pin.sym} 4400 -550 0 1 {name=l22 sig_type=std_logic lab=in4}
C {sg13g2_pr/rppd.sym} 4680 -540 0 0 {name=RB[16..13] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 4680 -570 4680 -590 {lab=bias}
C {lab_pin.sym} 4680 -590 0 1 {name=l23 sig_type=std_logic lab=bias}
N 4400 -470 4400 -400 {lab=bb[16..13] bus=true}
N 4400 -400 4680 -400 {lab=bb[16..13] bus=true}
N 4680 -510 4680 -400 {lab=bb[16..13] bus=true}
C {sg13g2_pr/rppd.sym} 4840 -370 0 0 {name=RS[16..13] w=20e-6 l=0.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=11.9}
N 4680 -400 4840 -400 {lab=bb[16..13] bus=true}
C {lab_wire.sym} 4760 -400 0 0 {name=l24 sig_type=std_logic lab=bb[16..13]}
C {sg13g2_pr/npn13G2.sym} 5100 -300 0 0 {name=Q[16..13] model=npn13G2 spiceprefix=X Nx=1}
N 5120 -330 5120 -350 {lab=col4}
C {lab_pin.sym} 5120 -350 0 1 {name=l25 sig_type=std_logic lab=col4}
N 5120 -270 5120 -250 {lab=emit4}
C {lab_pin.sym} 5120 -250 0 1 {name=l26 sig_type=std_logic lab=emit4}
N 5120 -300 5210 -300 {lab=gnd}
C {lab_pin.sym} 5210 -300 0 1 {name=l27 sig_type=std_logic lab=gnd}
N 4840 -340 4840 -300 {lab=b[16..13] bus=true}
N 4840 -300 5080 -300 {lab=b[16..13] bus=true}
C {lab_wire.sym} 4960 -300 0 0 {name=l28 sig_type=std_logic lab=b[16..13]}
T {group 4} 4600 -680 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2000 -800 0 0 {name=RG1 w=4e-6 l=0.50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=50}
N 2000 -830 2000 -850 {lab=in1}
C {lab_pin.sym} 2000 -850 0 1 {name=l29 sig_type=std_logic lab=in1}
N 2000 -770 2000 -750 {lab=in2}
C {lab_pin.sym} 2000 -750 0 1 {name=l30 sig_type=std_logic lab=in2}
C {sg13g2_pr/rppd.sym} 3000 -800 0 0 {name=RG2 w=4e-6 l=0.50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=50}
N 3000 -830 3000 -850 {lab=in2}
C {lab_pin.sym} 3000 -850 0 1 {name=l31 sig_type=std_logic lab=in2}
N 3000 -770 3000 -750 {lab=in3}
C {lab_pin.sym} 3000 -750 0 1 {name=l32 sig_type=std_logic lab=in3}
C {sg13g2_pr/rppd.sym} 4000 -800 0 0 {name=RG3 w=4e-6 l=0.50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=50}
N 4000 -830 4000 -850 {lab=in3}
C {lab_pin.sym} 4000 -850 0 1 {name=l33 sig_type=std_logic lab=in3}
N 4000 -770 4000 -750 {lab=in4}
C {lab_pin.sym} 4000 -750 0 1 {name=l34 sig_type=std_logic lab=in4}
T {50 ohm: damps group-to-group modes, no DC, no even-mode current} 1900 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4460 -460 0 0 {name=CO model=cap_cmim w=10.74e-6 l=10.74e-6 m=1 spiceprefix=X}
N 4460 -490 4460 -510 {lab=col}
C {lab_pin.sym} 4460 -510 0 1 {name=lb8 sig_type=std_logic lab=col}
N 4460 -430 4460 -410 {lab=out}
C {lab_pin.sym} 4460 -410 0 1 {name=lb9 sig_type=std_logic lab=out}
T {output DC block, series arm of the output match} 4400 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4840 -460 0 0 {name=CD model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 4840 -490 4840 -510 {lab=vcc}
C {lab_pin.sym} 4840 -510 0 1 {name=lb10 sig_type=std_logic lab=vcc}
N 4840 -430 4840 -410 {lab=gnd}
C {lab_pin.sym} 4840 -410 0 1 {name=lb11 sig_type=std_logic lab=gnd}
T {vcc decoupling} 4780 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5040 -460 0 0 {name=CDL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 5040 -490 5040 -510 {lab=vddl}
C {lab_pin.sym} 5040 -510 0 1 {name=lb12 sig_type=std_logic lab=vddl}
N 5040 -430 5040 -410 {lab=gnd}
C {lab_pin.sym} 5040 -410 0 1 {name=lb13 sig_type=std_logic lab=gnd}
T {vddl decoupling} 4980 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -30 0 0 {name=MH l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -60 320 -80 {lab=vddl}
C {lab_pin.sym} 320 -80 0 1 {name=lb14 sig_type=std_logic lab=vddl}
N 280 -30 260 -30 {lab=iref}
C {lab_pin.sym} 260 -30 0 0 {name=lb15 sig_type=std_logic lab=iref}
N 320 -30 430 -30 {lab=gnd}
C {lab_pin.sym} 430 -30 0 1 {name=lb16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 320 120 0 0 {name=RP w=0.5e-6 l=34e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=17.6k}
N 320 0 320 50 {lab=bias}
N 320 50 320 90 {lab=bias}
N 320 50 240 50 {lab=bias}
C {lab_pin.sym} 240 50 0 0 {name=lb17 sig_type=std_logic lab=bias}
N 320 150 320 170 {lab=gnd}
C {lab_pin.sym} 320 170 0 1 {name=lb18 sig_type=std_logic lab=gnd}
T {40 um: low VGS keeps iref pin under 1.6 V} 200 -130 0 0 0.25 0.25 {}
T {about 50 uA of follower current} 240 210 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=RBR w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 700 30 700 10 {lab=bias}
C {lab_pin.sym} 700 10 0 1 {name=lb19 sig_type=std_logic lab=bias}
C {sg13g2_pr/npn13G2.sym} 900 120 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 700 90 700 120 {lab=bref}
N 700 120 880 120 {lab=bref}
C {lab_wire.sym} 800 120 0 0 {name=lb20 sig_type=std_logic lab=bref}
C {sg13g2_pr/rppd.sym} 920 20 0 0 {name=RD w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=500}
N 920 -10 920 -30 {lab=iref}
C {lab_pin.sym} 920 -30 0 1 {name=lb21 sig_type=std_logic lab=iref}
N 920 50 920 90 {lab=cref}
C {lab_wire.sym} 920 70 0 0 {name=lb22 sig_type=std_logic lab=cref}
N 920 150 920 170 {lab=emit2}
C {lab_pin.sym} 920 170 0 1 {name=lb23 sig_type=std_logic lab=emit2}
N 920 120 1010 120 {lab=gnd}
C {lab_pin.sym} 1010 120 0 1 {name=lb24 sig_type=std_logic lab=gnd}
T {reference ballast, same as one output unit} 560 210 0 0 0.25 0.25 {}
T {reference unit, mirror 1:16, beside group 2} 860 240 0 0 0.25 0.25 {}
T {drops the iref pin to the array VCE} 860 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 120 0 0 {name=CI model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
N 1300 90 1300 70 {lab=iref}
C {lab_pin.sym} 1300 70 0 1 {name=lb25 sig_type=std_logic lab=iref}
N 1300 150 1300 170 {lab=gnd}
C {lab_pin.sym} 1300 170 0 1 {name=lb26 sig_type=std_logic lab=gnd}
T {5.4 pF: bias loop crosses near 1 GHz} 1200 210 0 0 0.25 0.25 {}
