v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comla output stage} 0 -1000 0 0 0.6 0.6 {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=in sim_pinnumber=1}
C {iopin.sym} 60 -870 0 0 {name=p2 lab=col sim_pinnumber=2}
C {iopin.sym} 60 -840 0 0 {name=p3 lab=emit sim_pinnumber=3}
C {opin.sym} 60 -810 0 0 {name=p4 lab=out sim_pinnumber=4}
C {ipin.sym} 60 -780 0 0 {name=p5 lab=iref sim_pinnumber=5}
C {iopin.sym} 60 -750 0 0 {name=p6 lab=vcc sim_pinnumber=6}
C {iopin.sym} 60 -720 0 0 {name=p7 lab=vddl sim_pinnumber=7}
C {iopin.sym} 60 -690 0 0 {name=p8 lab=gnd sim_pinnumber=8}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=CC[16..1] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 200 -530 200 -550 {lab=in}
C {lab_pin.sym} 200 -550 0 1 {name=l1 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} 480 -540 0 0 {name=RB[16..1] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 480 -570 480 -590 {lab=bias}
C {lab_pin.sym} 480 -590 0 1 {name=l2 sig_type=std_logic lab=bias}
N 200 -470 200 -400 {lab=bb[16..1] bus=true}
N 200 -400 480 -400 {lab=bb[16..1] bus=true}
N 480 -510 480 -400 {lab=bb[16..1] bus=true}
T {9.8 fF: high-pass part of the interstage} 100 -590 0 0 0.25 0.25 {}
T {3.1 kohm ballast: thermal loop gain below 0.5} 400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 -370 0 0 {name=RS[16..1] w=10e-6 l=1.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=38.2}
N 480 -400 640 -400 {lab=bb[16..1] bus=true}
C {lab_wire.sym} 560 -400 0 0 {name=l3 sig_type=std_logic lab=bb[16..1]}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=Q[16..1] model=npn13G2 spiceprefix=X Nx=1}
N 920 -330 920 -350 {lab=col}
C {lab_pin.sym} 920 -350 0 1 {name=l4 sig_type=std_logic lab=col}
N 920 -270 920 -250 {lab=emit}
C {lab_pin.sym} 920 -250 0 1 {name=l5 sig_type=std_logic lab=emit}
N 920 -300 1010 -300 {lab=gnd}
C {lab_pin.sym} 1010 -300 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {1.0 mA each: fT 303 GHz, swing peak under 3 mA} 820 -220 0 0 0.25 0.25 {}
N 640 -340 640 -300 {lab=b[16..1] bus=true}
N 640 -300 880 -300 {lab=b[16..1] bus=true}
C {lab_wire.sym} 760 -300 0 0 {name=l7 sig_type=std_logic lab=b[16..1]}
T {38 ohm: damps the 20 GHz gain peak} 560 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1160 -460 0 0 {name=CO model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
N 1160 -490 1160 -510 {lab=col}
C {lab_pin.sym} 1160 -510 0 1 {name=l8 sig_type=std_logic lab=col}
N 1160 -430 1160 -410 {lab=out}
C {lab_pin.sym} 1160 -410 0 1 {name=l9 sig_type=std_logic lab=out}
T {output DC block, series arm of the output match} 1100 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -460 0 0 {name=CD model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1540 -490 1540 -510 {lab=vcc}
C {lab_pin.sym} 1540 -510 0 1 {name=l10 sig_type=std_logic lab=vcc}
N 1540 -430 1540 -410 {lab=gnd}
C {lab_pin.sym} 1540 -410 0 1 {name=l11 sig_type=std_logic lab=gnd}
T {vcc decoupling} 1480 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -460 0 0 {name=CDL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1740 -490 1740 -510 {lab=vddl}
C {lab_pin.sym} 1740 -510 0 1 {name=l12 sig_type=std_logic lab=vddl}
N 1740 -430 1740 -410 {lab=gnd}
C {lab_pin.sym} 1740 -410 0 1 {name=l13 sig_type=std_logic lab=gnd}
T {vddl decoupling} 1680 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -30 0 0 {name=MH l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -60 320 -80 {lab=vddl}
C {lab_pin.sym} 320 -80 0 1 {name=l14 sig_type=std_logic lab=vddl}
N 280 -30 260 -30 {lab=iref}
C {lab_pin.sym} 260 -30 0 0 {name=l15 sig_type=std_logic lab=iref}
N 320 -30 430 -30 {lab=gnd}
C {lab_pin.sym} 430 -30 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 320 120 0 0 {name=RP w=0.5e-6 l=34e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=17.6k}
N 320 0 320 50 {lab=bias}
N 320 50 320 90 {lab=bias}
N 320 50 240 50 {lab=bias}
C {lab_pin.sym} 240 50 0 0 {name=l17 sig_type=std_logic lab=bias}
N 320 150 320 170 {lab=gnd}
C {lab_pin.sym} 320 170 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {40 um: low VGS keeps iref pin under 1.6 V} 200 -130 0 0 0.25 0.25 {}
T {about 50 uA of follower current} 240 210 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=RBR w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 700 30 700 10 {lab=bias}
C {lab_pin.sym} 700 10 0 1 {name=l19 sig_type=std_logic lab=bias}
C {sg13g2_pr/npn13G2.sym} 900 120 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 700 90 700 120 {lab=bref}
N 700 120 880 120 {lab=bref}
C {lab_wire.sym} 800 120 0 0 {name=l20 sig_type=std_logic lab=bref}
C {sg13g2_pr/rppd.sym} 920 20 0 0 {name=RD w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=500}
N 920 -10 920 -30 {lab=iref}
C {lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=iref}
N 920 50 920 90 {lab=cref}
C {lab_wire.sym} 920 70 0 0 {name=l22 sig_type=std_logic lab=cref}
N 920 150 920 170 {lab=emit}
C {lab_pin.sym} 920 170 0 1 {name=l23 sig_type=std_logic lab=emit}
N 920 120 1010 120 {lab=gnd}
C {lab_pin.sym} 1010 120 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {reference ballast, same as one output unit} 560 210 0 0 0.25 0.25 {}
T {reference unit, mirror 1:16} 860 240 0 0 0.25 0.25 {}
T {drops the iref pin to the array VCE} 860 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 120 0 0 {name=CI model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
N 1300 90 1300 70 {lab=iref}
C {lab_pin.sym} 1300 70 0 1 {name=l25 sig_type=std_logic lab=iref}
N 1300 150 1300 170 {lab=gnd}
C {lab_pin.sym} 1300 170 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {5.4 pF: bias loop crosses near 1 GHz} 1200 210 0 0 0.25 0.25 {}
