v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comla driver stage} 0 -1000 0 0 0.6 0.6 {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=in sim_pinnumber=1}
C {iopin.sym} 60 -870 0 0 {name=p2 lab=col sim_pinnumber=2}
C {iopin.sym} 60 -840 0 0 {name=p3 lab=emit sim_pinnumber=3}
C {ipin.sym} 60 -810 0 0 {name=p4 lab=iref sim_pinnumber=4}
C {iopin.sym} 60 -780 0 0 {name=p5 lab=vcc sim_pinnumber=5}
C {iopin.sym} 60 -750 0 0 {name=p6 lab=vddl sim_pinnumber=6}
C {iopin.sym} 60 -720 0 0 {name=p7 lab=gnd sim_pinnumber=7}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=CIN[6..1] model=cap_cmim w=8.18e-6 l=8.18e-6 m=1 spiceprefix=X}
N 200 -530 200 -550 {lab=in}
C {lab_pin.sym} 200 -550 0 1 {name=l1 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} 480 -540 0 0 {name=RB[6..1] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 480 -570 480 -590 {lab=bias}
C {lab_pin.sym} 480 -590 0 1 {name=l2 sig_type=std_logic lab=bias}
N 200 -470 200 -400 {lab=base[6..1] bus=true}
N 200 -400 480 -400 {lab=base[6..1] bus=true}
N 480 -510 480 -400 {lab=base[6..1] bus=true}
T {input DC block, one per emitter, part of the input match} 100 -640 0 0 0.25 0.25 {}
T {3.12 kohm ballast per emitter, as RBR: thermal loop gain 0.14} 400 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 760 -400 0 0 {name=Q[6..1] model=npn13G2 spiceprefix=X Nx=1}
N 780 -430 780 -450 {lab=col}
C {lab_pin.sym} 780 -450 0 1 {name=l3 sig_type=std_logic lab=col}
N 780 -370 780 -350 {lab=emit}
C {lab_pin.sym} 780 -350 0 1 {name=l4 sig_type=std_logic lab=emit}
N 780 -400 870 -400 {lab=gnd}
C {lab_pin.sym} 870 -400 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {1.0 mA each: fT 303 GHz, swing peak under 3 mA} 680 -320 0 0 0.25 0.25 {}
N 480 -400 740 -400 {lab=base[6..1] bus=true}
C {lab_wire.sym} 610 -400 0 0 {name=l6 sig_type=std_logic lab=base[6..1]}
C {sg13g2_pr/cap_cmim.sym} 1720 -460 0 0 {name=CD model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1720 -490 1720 -510 {lab=vcc}
C {lab_pin.sym} 1720 -510 0 1 {name=l11 sig_type=std_logic lab=vcc}
N 1720 -430 1720 -410 {lab=gnd}
C {lab_pin.sym} 1720 -410 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {vcc decoupling} 1660 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -460 0 0 {name=CDL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1920 -490 1920 -510 {lab=vddl}
C {lab_pin.sym} 1920 -510 0 1 {name=l13 sig_type=std_logic lab=vddl}
N 1920 -430 1920 -410 {lab=gnd}
C {lab_pin.sym} 1920 -410 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {vddl decoupling} 1860 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -130 0 0 {name=MH l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -160 320 -180 {lab=vddl}
C {lab_pin.sym} 320 -180 0 1 {name=l15 sig_type=std_logic lab=vddl}
N 280 -130 260 -130 {lab=iref}
C {lab_pin.sym} 260 -130 0 0 {name=l16 sig_type=std_logic lab=iref}
N 320 -130 430 -130 {lab=gnd}
C {lab_pin.sym} 430 -130 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 320 20 0 0 {name=RP w=0.5e-6 l=34e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=17.6k}
N 320 -100 320 -50 {lab=bias}
N 320 -50 320 -10 {lab=bias}
N 320 -50 240 -50 {lab=bias}
C {lab_pin.sym} 240 -50 0 0 {name=l18 sig_type=std_logic lab=bias}
N 320 50 320 70 {lab=gnd}
C {lab_pin.sym} 320 70 0 1 {name=l19 sig_type=std_logic lab=gnd}
T {40 um: low VGS keeps iref pin under 1.6 V} 200 -230 0 0 0.25 0.25 {}
T {about 50 uA of follower current} 240 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 -40 0 0 {name=RBR w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 700 -70 700 -90 {lab=bias}
C {lab_pin.sym} 700 -90 0 1 {name=l20 sig_type=std_logic lab=bias}
C {sg13g2_pr/npn13G2.sym} 900 20 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 700 -10 700 20 {lab=bref}
N 700 20 880 20 {lab=bref}
C {lab_wire.sym} 800 20 0 0 {name=l21 sig_type=std_logic lab=bref}
C {sg13g2_pr/rppd.sym} 920 -80 0 0 {name=RD w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=500}
N 920 -110 920 -130 {lab=iref}
C {lab_pin.sym} 920 -130 0 1 {name=l22 sig_type=std_logic lab=iref}
N 920 -50 920 -10 {lab=cref}
C {lab_wire.sym} 920 -30 0 0 {name=l23 sig_type=std_logic lab=cref}
N 920 50 920 70 {lab=emit}
C {lab_pin.sym} 920 70 0 1 {name=l24 sig_type=std_logic lab=emit}
N 920 20 1010 20 {lab=gnd}
C {lab_pin.sym} 1010 20 0 1 {name=l25 sig_type=std_logic lab=gnd}
T {reference ballast, same as one output unit} 560 110 0 0 0.25 0.25 {}
T {reference unit, mirror 1:6} 860 140 0 0 0.25 0.25 {}
T {drops the iref pin to the array VCE} 860 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 20 0 0 {name=CI model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
N 1300 -10 1300 -30 {lab=iref}
C {lab_pin.sym} 1300 -30 0 1 {name=l26 sig_type=std_logic lab=iref}
N 1300 50 1300 70 {lab=gnd}
C {lab_pin.sym} 1300 70 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {5.4 pF: bias loop crosses near 1 GHz} 1200 110 0 0 0.25 0.25 {}
