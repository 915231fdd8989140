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
C {sg13g2_pr/cap_cmim.sym} 2120 -460 0 0 {name=CSN model=cap_cmim w=70e-6 l=48e-6 m=1 spiceprefix=X}
N 2120 -490 2120 -510 {lab=vcc}
C {lab_pin.sym} 2120 -510 0 1 {name=l15 sig_type=std_logic lab=vcc}
N 2120 -430 2120 -390 {lab=snub}
C {lab_wire.sym} 2120 -410 0 0 {name=l16 sig_type=std_logic lab=snub}
C {sg13g2_pr/rppd.sym} 2120 -360 0 0 {name=RSN w=8.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=23.5}
N 2120 -330 2120 -310 {lab=gnd}
C {lab_pin.sym} 2120 -310 0 1 {name=l17 sig_type=std_logic lab=gnd}
T {5.0 pF vcc snubber: damps the bond wire and CD near 2.2 GHz} 2160 -490 0 0 0.25 0.25 {}
T {23.5 ohm at tt, 8.5 um wide: near the 20 ohm of the bond wire and CD} 2160 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MH l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -50 320 -70 {lab=vddl}
C {lab_pin.sym} 320 -70 0 1 {name=lb1 sig_type=std_logic lab=vddl}
N 280 -20 260 -20 {lab=iref}
C {lab_pin.sym} 260 -20 0 0 {name=lb2 sig_type=std_logic lab=iref}
N 320 10 320 30 {lab=bias}
C {lab_pin.sym} 320 30 0 1 {name=lb3 sig_type=std_logic lab=bias}
N 320 -20 360 -20 {lab=gnd}
C {lab_pin.sym} 360 -20 0 1 {name=lb4 sig_type=std_logic lab=gnd}
T {40 um follower: keeps the pin under 1.55 V at slow_cold} 200 -130 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MD[1..1] l=0.13e-6 w=2400e-6 ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -70 920 -90 {lab=iref}
C {lab_pin.sym} 920 -90 0 1 {name=lb13 sig_type=std_logic lab=iref}
N 880 -40 860 -40 {lab=cref[1..1] bus=true}
C {lab_pin.sym} 860 -40 0 0 {name=lb14 sig_type=std_logic lab=cref[1..1]}
N 920 -10 920 10 {lab=cref[1..1] bus=true}
C {lab_pin.sym} 920 10 0 1 {name=lb15 sig_type=std_logic lab=cref[1..1]}
N 920 -40 960 -40 {lab=iref}
C {lab_pin.sym} 960 -40 0 1 {name=lb16 sig_type=std_logic lab=iref}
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
T {PMOS diode per unit, body on the pin: reference VCE near the array's} 820 -160 0 0 0.25 0.25 {}
T {5.4 pF per unit: crossing below 0.5 GHz} 1140 -150 0 0 0.25 0.25 {}
T {89 ohm: loop zero below the crossing} 1240 230 0 0 0.25 0.25 {}
T {clamp: sinks the reference while vddl is down} 1420 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -80 0 0 {name=MPC l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -110 1520 -130 {lab=iref}
C {lab_pin.sym} 1520 -130 0 1 {name=lc1 sig_type=std_logic lab=iref}
N 1480 -80 1460 -80 {lab=vddl}
C {lab_pin.sym} 1460 -80 0 0 {name=lc2 sig_type=std_logic lab=vddl}
N 1520 -50 1520 -30 {lab=clamp}
C {lab_pin.sym} 1520 -30 0 1 {name=lc3 sig_type=std_logic lab=clamp}
N 1520 -80 1560 -80 {lab=iref}
C {lab_pin.sym} 1560 -80 0 1 {name=lc4 sig_type=std_logic lab=iref}
T {MPC thick oxide: its gate sees the whole pin voltage} 1420 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1700 -80 0 0 {name=RPU w=0.5e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=49.5k}
N 1700 -110 1700 -130 {lab=vddl}
C {lab_pin.sym} 1700 -130 0 1 {name=lc5 sig_type=std_logic lab=vddl}
N 1700 -50 1700 -30 {lab=clamp}
C {lab_pin.sym} 1700 -30 0 1 {name=lc6 sig_type=std_logic lab=clamp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -80 0 0 {name=MC[1..1] l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 -110 1920 -130 {lab=iref}
C {lab_pin.sym} 1920 -130 0 1 {name=lc7 sig_type=std_logic lab=iref}
N 1880 -80 1860 -80 {lab=clamp}
C {lab_pin.sym} 1860 -80 0 0 {name=lc8 sig_type=std_logic lab=clamp}
N 1920 -50 1920 -30 {lab=gnd}
C {lab_pin.sym} 1920 -30 0 1 {name=lc9 sig_type=std_logic lab=gnd}
N 1920 -80 1960 -80 {lab=gnd}
C {lab_pin.sym} 1960 -80 0 1 {name=lc10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=MNC l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -110 2120 -130 {lab=clamp}
C {lab_pin.sym} 2120 -130 0 1 {name=lc11 sig_type=std_logic lab=clamp}
N 2080 -80 2060 -80 {lab=ready}
C {lab_pin.sym} 2060 -80 0 0 {name=lc12 sig_type=std_logic lab=ready}
N 2120 -50 2120 -30 {lab=gnd}
C {lab_pin.sym} 2120 -30 0 1 {name=lc13 sig_type=std_logic lab=gnd}
N 2120 -80 2160 -80 {lab=gnd}
C {lab_pin.sym} 2160 -80 0 1 {name=lc14 sig_type=std_logic lab=gnd}
T {RPU holds the clamp at vddl until ready rises} 1860 -10 0 0 0.25 0.25 {}
T {vddl good: 0.72 vddl against one VBE, with the NMOS thresholds cancelled in a matched pair} 1420 140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=RT1 w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=29.9k}
N 1500 220 1500 200 {lab=vddl}
C {lab_pin.sym} 1500 200 0 1 {name=lc15 sig_type=std_logic lab=vddl}
N 1500 280 1500 300 {lab=sense}
C {lab_pin.sym} 1500 300 0 1 {name=lc16 sig_type=std_logic lab=sense}
C {sg13g2_pr/rppd.sym} 1500 430 0 0 {name=RT2 w=0.5e-6 l=154e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=79.3k}
N 1500 400 1500 380 {lab=sense}
C {lab_pin.sym} 1500 380 0 1 {name=lc17 sig_type=std_logic lab=sense}
N 1500 460 1500 480 {lab=gnd}
C {lab_pin.sym} 1500 480 0 1 {name=lc18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1700 250 0 0 {name=RD w=0.5e-6 l=194e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=99.8k}
N 1700 220 1700 200 {lab=vddl}
C {lab_pin.sym} 1700 200 0 1 {name=lc19 sig_type=std_logic lab=vddl}
N 1700 280 1700 300 {lab=vbe}
C {lab_pin.sym} 1700 300 0 1 {name=lc20 sig_type=std_logic lab=vbe}
C {sg13g2_pr/npn13G2.sym} 1700 430 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 1720 400 1720 380 {lab=vbe}
C {lab_pin.sym} 1720 380 0 1 {name=lc21 sig_type=std_logic lab=vbe}
N 1680 430 1660 430 {lab=vbe}
C {lab_pin.sym} 1660 430 0 0 {name=lc22 sig_type=std_logic lab=vbe}
N 1720 460 1720 480 {lab=gnd}
C {lab_pin.sym} 1720 480 0 1 {name=lc23 sig_type=std_logic lab=gnd}
N 1720 430 1760 430 {lab=gnd}
C {lab_pin.sym} 1760 430 0 1 {name=lc24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 250 0 0 {name=MPA l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 220 1920 200 {lab=vddl}
C {lab_pin.sym} 1920 200 0 1 {name=lc25 sig_type=std_logic lab=vddl}
N 1880 250 1860 250 {lab=na}
C {lab_pin.sym} 1860 250 0 0 {name=lc26 sig_type=std_logic lab=na}
N 1920 280 1920 300 {lab=na}
C {lab_pin.sym} 1920 300 0 1 {name=lc27 sig_type=std_logic lab=na}
N 1920 250 1960 250 {lab=vddl}
C {lab_pin.sym} 1960 250 0 1 {name=lc28 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=MPB l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 220 2120 200 {lab=vddl}
C {lab_pin.sym} 2120 200 0 1 {name=lc29 sig_type=std_logic lab=vddl}
N 2080 250 2060 250 {lab=na}
C {lab_pin.sym} 2060 250 0 0 {name=lc30 sig_type=std_logic lab=na}
N 2120 280 2120 300 {lab=ready}
C {lab_pin.sym} 2120 300 0 1 {name=lc31 sig_type=std_logic lab=ready}
N 2120 250 2160 250 {lab=vddl}
C {lab_pin.sym} 2160 250 0 1 {name=lc32 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 430 0 0 {name=MNA l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 400 1920 380 {lab=na}
C {lab_pin.sym} 1920 380 0 1 {name=lc33 sig_type=std_logic lab=na}
N 1880 430 1860 430 {lab=sense}
C {lab_pin.sym} 1860 430 0 0 {name=lc34 sig_type=std_logic lab=sense}
N 1920 460 1920 480 {lab=gnd}
C {lab_pin.sym} 1920 480 0 1 {name=lc35 sig_type=std_logic lab=gnd}
N 1920 430 1960 430 {lab=gnd}
C {lab_pin.sym} 1960 430 0 1 {name=lc36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 430 0 0 {name=MNB l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 400 2120 380 {lab=ready}
C {lab_pin.sym} 2120 380 0 1 {name=lc37 sig_type=std_logic lab=ready}
N 2080 430 2060 430 {lab=vbe}
C {lab_pin.sym} 2060 430 0 0 {name=lc38 sig_type=std_logic lab=vbe}
N 2120 460 2120 480 {lab=gnd}
C {lab_pin.sym} 2120 480 0 1 {name=lc39 sig_type=std_logic lab=gnd}
N 2120 430 2160 430 {lab=gnd}
C {lab_pin.sym} 2160 430 0 1 {name=lc40 sig_type=std_logic lab=gnd}
T {trips between the follower carry level and 1.05 V at every corner} 1420 520 0 0 0.25 0.25 {}
