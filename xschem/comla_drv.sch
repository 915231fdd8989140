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
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=CIN[6..1] model=cap_cmim w=5.5e-6 l=12.15e-6 m=1 spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MH l=0.13e-6 w=5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -50 320 -70 {lab=vddl}
C {lab_pin.sym} 320 -70 0 1 {name=lb1 sig_type=std_logic lab=vddl}
N 280 -20 260 -20 {lab=iref}
C {lab_pin.sym} 260 -20 0 0 {name=lb2 sig_type=std_logic lab=iref}
N 320 10 320 30 {lab=bias}
C {lab_pin.sym} 320 30 0 1 {name=lb3 sig_type=std_logic lab=bias}
N 320 -20 360 -20 {lab=gnd}
C {lab_pin.sym} 360 -20 0 1 {name=lb4 sig_type=std_logic lab=gnd}
T {5 um follower: its VGS is what MD tracks} 200 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 140 0 0 {name=RP w=0.5e-6 l=34e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=17.6k}
N 320 110 320 90 {lab=bias}
C {lab_pin.sym} 320 90 0 1 {name=lb5 sig_type=std_logic lab=bias}
N 320 170 320 190 {lab=gnd}
C {lab_pin.sym} 320 190 0 1 {name=lb6 sig_type=std_logic lab=gnd}
T {about 50 uA of follower current} 240 210 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=RBR[1..1] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 700 30 700 10 {lab=bias}
C {lab_pin.sym} 700 10 0 1 {name=lb7 sig_type=std_logic lab=bias}
N 700 90 700 110 {lab=bref[1..1] bus=true}
C {lab_pin.sym} 700 110 0 1 {name=lb8 sig_type=std_logic lab=bref[1..1]}
C {sg13g2_pr/npn13G2.sym} 900 160 0 0 {name=QR[1..1] model=npn13G2 spiceprefix=X Nx=1}
N 920 130 920 110 {lab=cref[1..1] bus=true}
C {lab_pin.sym} 920 110 0 1 {name=lb9 sig_type=std_logic lab=cref[1..1]}
N 880 160 860 160 {lab=bref[1..1] bus=true}
C {lab_pin.sym} 860 160 0 0 {name=lb10 sig_type=std_logic lab=bref[1..1]}
N 920 190 920 210 {lab=emit}
C {lab_pin.sym} 920 210 0 1 {name=lb11 sig_type=std_logic lab=emit}
N 920 160 960 160 {lab=gnd}
C {lab_pin.sym} 960 160 0 1 {name=lb12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MD[1..1] l=0.13e-6 w=300e-6 ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -70 920 -90 {lab=iref}
C {lab_pin.sym} 920 -90 0 1 {name=lb13 sig_type=std_logic lab=iref}
N 880 -40 860 -40 {lab=iref}
C {lab_pin.sym} 860 -40 0 0 {name=lb14 sig_type=std_logic lab=iref}
N 920 -10 920 10 {lab=cref[1..1] bus=true}
C {lab_pin.sym} 920 10 0 1 {name=lb15 sig_type=std_logic lab=cref[1..1]}
N 920 -40 960 -40 {lab=gnd}
C {lab_pin.sym} 960 -40 0 1 {name=lb16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CI[1..1] model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
N 1200 -30 1200 -50 {lab=iref}
C {lab_pin.sym} 1200 -50 0 1 {name=lb17 sig_type=std_logic lab=iref}
N 1200 30 1200 50 {lab=zero[1..1] bus=true}
C {lab_pin.sym} 1200 50 0 1 {name=lb18 sig_type=std_logic lab=zero[1..1]}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=RZ[1..1] w=4e-6 l=1.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=89}
N 1200 130 1200 110 {lab=zero[1..1] bus=true}
C {lab_pin.sym} 1200 110 0 1 {name=lb19 sig_type=std_logic lab=zero[1..1]}
N 1200 190 1200 210 {lab=gnd}
C {lab_pin.sym} 1200 210 0 1 {name=lb20 sig_type=std_logic lab=gnd}
T {reference ballast, equal to one emitter RB} 600 260 0 0 0.25 0.25 {}
T {reference unit, mirror 6:1} 840 290 0 0 0.25 0.25 {}
T {300 um diode per unit: VCE near the array's, tracks MH} 820 -160 0 0 0.25 0.25 {}
T {5.4 pF per unit: crossing below 0.5 GHz} 1140 -150 0 0 0.25 0.25 {}
T {89 ohm: loop zero below the crossing} 1240 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -80 0 0 {name=MPC l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -110 1520 -130 {lab=iref}
C {lab_pin.sym} 1520 -130 0 1 {name=lb21 sig_type=std_logic lab=iref}
N 1480 -80 1460 -80 {lab=vddl}
C {lab_pin.sym} 1460 -80 0 0 {name=lb22 sig_type=std_logic lab=vddl}
N 1520 -50 1520 -30 {lab=clamp}
C {lab_pin.sym} 1520 -30 0 1 {name=lb23 sig_type=std_logic lab=clamp}
N 1520 -80 1560 -80 {lab=iref}
C {lab_pin.sym} 1560 -80 0 1 {name=lb24 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNC l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 70 1520 50 {lab=clamp}
C {lab_pin.sym} 1520 50 0 1 {name=lb25 sig_type=std_logic lab=clamp}
N 1480 100 1460 100 {lab=vddl}
C {lab_pin.sym} 1460 100 0 0 {name=lb26 sig_type=std_logic lab=vddl}
N 1520 130 1520 150 {lab=gnd}
C {lab_pin.sym} 1520 150 0 1 {name=lb27 sig_type=std_logic lab=gnd}
N 1520 100 1560 100 {lab=gnd}
C {lab_pin.sym} 1560 100 0 1 {name=lb28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 10 0 0 {name=MC[1..1] l=0.45e-6 w=50e-6 ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 -20 1820 -40 {lab=iref}
C {lab_pin.sym} 1820 -40 0 1 {name=lb29 sig_type=std_logic lab=iref}
N 1780 10 1760 10 {lab=clamp}
C {lab_pin.sym} 1760 10 0 0 {name=lb30 sig_type=std_logic lab=clamp}
N 1820 40 1820 60 {lab=gnd}
C {lab_pin.sym} 1820 60 0 1 {name=lb31 sig_type=std_logic lab=gnd}
N 1820 10 1860 10 {lab=gnd}
C {lab_pin.sym} 1860 10 0 1 {name=lb32 sig_type=std_logic lab=gnd}
T {clamp: sinks the reference while vddl is down} 1420 -210 0 0 0.25 0.25 {}
T {thick oxide: the pin reaches 1.7 V} 1420 210 0 0 0.25 0.25 {}
