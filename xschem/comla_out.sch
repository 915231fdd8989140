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
C {ipin.sym} 60 -360 0 0 {name=p19 lab=bo1 sim_pinnumber=19}
C {ipin.sym} 60 -330 0 0 {name=p20 lab=bo0 sim_pinnumber=20}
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
C {sg13g2_pr/cap_cmim.sym} 5400 -460 0 0 {name=CSN model=cap_cmim w=70e-6 l=48e-6 m=1 spiceprefix=X}
N 5400 -490 5400 -510 {lab=vcc}
C {lab_pin.sym} 5400 -510 0 1 {name=ls1 sig_type=std_logic lab=vcc}
N 5400 -430 5400 -390 {lab=snub}
C {lab_wire.sym} 5400 -410 0 0 {name=ls2 sig_type=std_logic lab=snub}
C {sg13g2_pr/rppd.sym} 5400 -360 0 0 {name=RSN w=8.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=23.5}
N 5400 -330 5400 -310 {lab=gnd}
C {lab_pin.sym} 5400 -310 0 1 {name=ls3 sig_type=std_logic lab=gnd}
T {5.0 pF vcc snubber: damps the bond wire and CD near 2.2 GHz} 5440 -490 0 0 0.25 0.25 {}
T {23.5 ohm at tt, 8.5 um wide: near the 20 ohm of the bond wire and CD} 5440 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MH l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 70 320 50 {lab=vddl}
C {lab_pin.sym} 320 50 0 1 {name=lb1 sig_type=std_logic lab=vddl}
N 280 100 260 100 {lab=iref}
C {lab_pin.sym} 260 100 0 0 {name=lb2 sig_type=std_logic lab=iref}
N 320 130 320 150 {lab=bias}
C {lab_pin.sym} 320 150 0 1 {name=lb3 sig_type=std_logic lab=bias}
N 320 100 360 100 {lab=gnd}
C {lab_pin.sym} 360 100 0 1 {name=lb4 sig_type=std_logic lab=gnd}
T {40 um follower: keeps the pin under 1.55 V at slow_cold} 200 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=RP w=0.5e-6 l=34e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=17.6k}
N 320 230 320 210 {lab=bias}
C {lab_pin.sym} 320 210 0 1 {name=lb5 sig_type=std_logic lab=bias}
N 320 290 320 310 {lab=gnd}
C {lab_pin.sym} 320 310 0 1 {name=lb6 sig_type=std_logic lab=gnd}
T {about 50 uA of follower current} 240 330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 180 0 0 {name=RBR[2..1] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 700 150 700 130 {lab=bias}
C {lab_pin.sym} 700 130 0 1 {name=lb7 sig_type=std_logic lab=bias}
N 700 210 700 230 {lab=bref[2..1] bus=true}
C {lab_pin.sym} 700 230 0 1 {name=lb8 sig_type=std_logic lab=bref[2..1]}
C {sg13g2_pr/npn13G2.sym} 900 280 0 0 {name=QR[2..1] model=npn13G2 spiceprefix=X Nx=1}
N 920 250 920 230 {lab=cref[2..1] bus=true}
C {lab_pin.sym} 920 230 0 1 {name=lb9 sig_type=std_logic lab=cref[2..1]}
N 880 280 860 280 {lab=bref[2..1] bus=true}
C {lab_pin.sym} 860 280 0 0 {name=lb10 sig_type=std_logic lab=bref[2..1]}
N 920 310 920 330 {lab=emit3,emit2 bus=true}
C {lab_pin.sym} 920 330 0 1 {name=lb11 sig_type=std_logic lab=emit3,emit2}
N 920 280 960 280 {lab=gnd}
C {lab_pin.sym} 960 280 0 1 {name=lb12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 0 {name=MD[2..1] l=0.13e-6 w=2400e-6 ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 50 920 30 {lab=iref}
C {lab_pin.sym} 920 30 0 1 {name=lb13 sig_type=std_logic lab=iref}
N 880 80 860 80 {lab=cref[2..1] bus=true}
C {lab_pin.sym} 860 80 0 0 {name=lb14 sig_type=std_logic lab=cref[2..1]}
N 920 110 920 130 {lab=cref[2..1] bus=true}
C {lab_pin.sym} 920 130 0 1 {name=lb15 sig_type=std_logic lab=cref[2..1]}
N 920 80 960 80 {lab=iref}
C {lab_pin.sym} 960 80 0 1 {name=lb16 sig_type=std_logic lab=iref}
C {sg13g2_pr/cap_cmim.sym} 1200 120 0 0 {name=CI[2..1] model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
N 1200 90 1200 70 {lab=iref}
C {lab_pin.sym} 1200 70 0 1 {name=lb17 sig_type=std_logic lab=iref}
N 1200 150 1200 170 {lab=zero[2..1] bus=true}
C {lab_pin.sym} 1200 170 0 1 {name=lb18 sig_type=std_logic lab=zero[2..1]}
C {sg13g2_pr/rppd.sym} 1200 280 0 0 {name=RZ[2..1] w=4e-6 l=1.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=89}
N 1200 250 1200 230 {lab=zero[2..1] bus=true}
C {lab_pin.sym} 1200 230 0 1 {name=lb19 sig_type=std_logic lab=zero[2..1]}
N 1200 310 1200 330 {lab=gnd}
C {lab_pin.sym} 1200 330 0 1 {name=lb20 sig_type=std_logic lab=gnd}
T {reference ballast, same as one output unit} 600 380 0 0 0.25 0.25 {}
T {reference units beside groups 2 and 3, mirror 16:2} 840 410 0 0 0.25 0.25 {}
T {PMOS diode per unit, body on the pin: reference VCE near the array's} 820 -40 0 0 0.25 0.25 {}
T {5.4 pF per unit: crossing below 0.5 GHz} 1140 -30 0 0 0.25 0.25 {}
T {89 ohm: loop zero below the crossing} 1240 350 0 0 0.25 0.25 {}
T {clamp: sinks the reference while vddl is down} 1420 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 40 0 0 {name=MPC l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 10 1520 -10 {lab=iref}
C {lab_pin.sym} 1520 -10 0 1 {name=lc1 sig_type=std_logic lab=iref}
N 1480 40 1460 40 {lab=vddl}
C {lab_pin.sym} 1460 40 0 0 {name=lc2 sig_type=std_logic lab=vddl}
N 1520 70 1520 90 {lab=clamp}
C {lab_pin.sym} 1520 90 0 1 {name=lc3 sig_type=std_logic lab=clamp}
N 1520 40 1560 40 {lab=iref}
C {lab_pin.sym} 1560 40 0 1 {name=lc4 sig_type=std_logic lab=iref}
T {MPC thick oxide: its gate sees the whole pin voltage} 1420 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1700 40 0 0 {name=RPU w=0.5e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=49.5k}
N 1700 10 1700 -10 {lab=vddl}
C {lab_pin.sym} 1700 -10 0 1 {name=lc5 sig_type=std_logic lab=vddl}
N 1700 70 1700 90 {lab=clamp}
C {lab_pin.sym} 1700 90 0 1 {name=lc6 sig_type=std_logic lab=clamp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 40 0 0 {name=MC[2..1] l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 10 1920 -10 {lab=iref}
C {lab_pin.sym} 1920 -10 0 1 {name=lc7 sig_type=std_logic lab=iref}
N 1880 40 1860 40 {lab=clamp}
C {lab_pin.sym} 1860 40 0 0 {name=lc8 sig_type=std_logic lab=clamp}
N 1920 70 1920 90 {lab=gnd}
C {lab_pin.sym} 1920 90 0 1 {name=lc9 sig_type=std_logic lab=gnd}
N 1920 40 1960 40 {lab=gnd}
C {lab_pin.sym} 1960 40 0 1 {name=lc10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=MNC l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 10 2120 -10 {lab=clamp}
C {lab_pin.sym} 2120 -10 0 1 {name=lc11 sig_type=std_logic lab=clamp}
N 2080 40 2060 40 {lab=ready}
C {lab_pin.sym} 2060 40 0 0 {name=lc12 sig_type=std_logic lab=ready}
N 2120 70 2120 90 {lab=gnd}
C {lab_pin.sym} 2120 90 0 1 {name=lc13 sig_type=std_logic lab=gnd}
N 2120 40 2160 40 {lab=gnd}
C {lab_pin.sym} 2160 40 0 1 {name=lc14 sig_type=std_logic lab=gnd}
T {RPU holds the clamp at vddl until ready rises} 1860 110 0 0 0.25 0.25 {}
T {vddl good: 0.72 vddl against one VBE, with the NMOS thresholds cancelled in a matched pair} 1420 260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 370 0 0 {name=RT1 w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=29.9k}
N 1500 340 1500 320 {lab=vddl}
C {lab_pin.sym} 1500 320 0 1 {name=lc15 sig_type=std_logic lab=vddl}
N 1500 400 1500 420 {lab=sense}
C {lab_pin.sym} 1500 420 0 1 {name=lc16 sig_type=std_logic lab=sense}
C {sg13g2_pr/rppd.sym} 1500 550 0 0 {name=RT2 w=0.5e-6 l=154e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=79.3k}
N 1500 520 1500 500 {lab=sense}
C {lab_pin.sym} 1500 500 0 1 {name=lc17 sig_type=std_logic lab=sense}
N 1500 580 1500 600 {lab=gnd}
C {lab_pin.sym} 1500 600 0 1 {name=lc18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1700 370 0 0 {name=RD w=0.5e-6 l=194e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=99.8k}
N 1700 340 1700 320 {lab=vddl}
C {lab_pin.sym} 1700 320 0 1 {name=lc19 sig_type=std_logic lab=vddl}
N 1700 400 1700 420 {lab=vbe}
C {lab_pin.sym} 1700 420 0 1 {name=lc20 sig_type=std_logic lab=vbe}
C {sg13g2_pr/npn13G2.sym} 1700 550 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 1720 520 1720 500 {lab=vbe}
C {lab_pin.sym} 1720 500 0 1 {name=lc21 sig_type=std_logic lab=vbe}
N 1680 550 1660 550 {lab=vbe}
C {lab_pin.sym} 1660 550 0 0 {name=lc22 sig_type=std_logic lab=vbe}
N 1720 580 1720 600 {lab=gnd}
C {lab_pin.sym} 1720 600 0 1 {name=lc23 sig_type=std_logic lab=gnd}
N 1720 550 1760 550 {lab=gnd}
C {lab_pin.sym} 1760 550 0 1 {name=lc24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 370 0 0 {name=MPA l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 340 1920 320 {lab=vddl}
C {lab_pin.sym} 1920 320 0 1 {name=lc25 sig_type=std_logic lab=vddl}
N 1880 370 1860 370 {lab=na}
C {lab_pin.sym} 1860 370 0 0 {name=lc26 sig_type=std_logic lab=na}
N 1920 400 1920 420 {lab=na}
C {lab_pin.sym} 1920 420 0 1 {name=lc27 sig_type=std_logic lab=na}
N 1920 370 1960 370 {lab=vddl}
C {lab_pin.sym} 1960 370 0 1 {name=lc28 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 370 0 0 {name=MPB l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 340 2120 320 {lab=vddl}
C {lab_pin.sym} 2120 320 0 1 {name=lc29 sig_type=std_logic lab=vddl}
N 2080 370 2060 370 {lab=na}
C {lab_pin.sym} 2060 370 0 0 {name=lc30 sig_type=std_logic lab=na}
N 2120 400 2120 420 {lab=ready}
C {lab_pin.sym} 2120 420 0 1 {name=lc31 sig_type=std_logic lab=ready}
N 2120 370 2160 370 {lab=vddl}
C {lab_pin.sym} 2160 370 0 1 {name=lc32 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 550 0 0 {name=MNA l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 520 1920 500 {lab=na}
C {lab_pin.sym} 1920 500 0 1 {name=lc33 sig_type=std_logic lab=na}
N 1880 550 1860 550 {lab=sense}
C {lab_pin.sym} 1860 550 0 0 {name=lc34 sig_type=std_logic lab=sense}
N 1920 580 1920 600 {lab=gnd}
C {lab_pin.sym} 1920 600 0 1 {name=lc35 sig_type=std_logic lab=gnd}
N 1920 550 1960 550 {lab=gnd}
C {lab_pin.sym} 1960 550 0 1 {name=lc36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 550 0 0 {name=MNB l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 520 2120 500 {lab=ready}
C {lab_pin.sym} 2120 500 0 1 {name=lc37 sig_type=std_logic lab=ready}
N 2080 550 2060 550 {lab=vbe}
C {lab_pin.sym} 2060 550 0 0 {name=lc38 sig_type=std_logic lab=vbe}
N 2120 580 2120 600 {lab=gnd}
C {lab_pin.sym} 2120 600 0 1 {name=lc39 sig_type=std_logic lab=gnd}
N 2120 550 2160 550 {lab=gnd}
C {lab_pin.sym} 2160 550 0 1 {name=lc40 sig_type=std_logic lab=gnd}
T {trips between the follower carry level and 1.05 V at every corner} 1420 640 0 0 0.25 0.25 {}
T {back-off: switched reference units on the same iref, 3 on for 01 (0.67 mA), 4 on for 10 (0.5 mA)} 2400 -90 0 0 0.3 0.3 {}
T {code 11 is never sent; it turns both units on, as 10 does} 2400 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 80 0 0 {name=MS[4..3] l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 50 2520 30 {lab=bias}
C {lab_pin.sym} 2520 30 0 1 {name=ld1 sig_type=std_logic lab=bias}
N 2480 80 2460 80 {lab=off[4..3] bus=true}
C {lab_pin.sym} 2460 80 0 0 {name=ld2 sig_type=std_logic lab=off[4..3]}
N 2520 110 2520 130 {lab=sw[4..3] bus=true}
C {lab_pin.sym} 2520 130 0 1 {name=ld3 sig_type=std_logic lab=sw[4..3]}
N 2520 80 2560 80 {lab=bias}
C {lab_pin.sym} 2560 80 0 1 {name=ld4 sig_type=std_logic lab=bias}
T {20 um: 170 ohm on at tt, 0.2 mV at the few-uA base current} 2400 150 0 0 0.25 0.25 {}
T {body on the bias line: no body effect on the switch} 2400 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 80 0 0 {name=MG[4..3] l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 50 2820 30 {lab=sw[4..3] bus=true}
C {lab_pin.sym} 2820 30 0 1 {name=ld5 sig_type=std_logic lab=sw[4..3]}
N 2780 80 2760 80 {lab=off[4..3] bus=true}
C {lab_pin.sym} 2760 80 0 0 {name=ld6 sig_type=std_logic lab=off[4..3]}
N 2820 110 2820 130 {lab=gnd}
C {lab_pin.sym} 2820 130 0 1 {name=ld7 sig_type=std_logic lab=gnd}
N 2820 80 2860 80 {lab=gnd}
C {lab_pin.sym} 2860 80 0 1 {name=ld8 sig_type=std_logic lab=gnd}
T {2 um pull-down: holds the unit off through RBR, its leakage comes from the bias line} 2700 150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2500 280 0 0 {name=RBR[4..3] w=0.5e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1 value=3.12k}
N 2500 250 2500 230 {lab=sw[4..3] bus=true}
C {lab_pin.sym} 2500 230 0 1 {name=ld9 sig_type=std_logic lab=sw[4..3]}
N 2500 310 2500 330 {lab=bref[4..3] bus=true}
C {lab_pin.sym} 2500 330 0 1 {name=ld10 sig_type=std_logic lab=bref[4..3]}
C {sg13g2_pr/npn13G2.sym} 2800 380 0 0 {name=QR[4..3] model=npn13G2 spiceprefix=X Nx=1}
N 2820 350 2820 330 {lab=cref2,cref1 bus=true}
C {lab_pin.sym} 2820 330 0 1 {name=ld11 sig_type=std_logic lab=cref2,cref1}
N 2780 380 2760 380 {lab=bref[4..3] bus=true}
C {lab_pin.sym} 2760 380 0 0 {name=ld12 sig_type=std_logic lab=bref[4..3]}
N 2820 410 2820 430 {lab=emit1,emit1 bus=true}
C {lab_pin.sym} 2820 430 0 1 {name=ld13 sig_type=std_logic lab=emit1,emit1}
N 2820 380 2860 380 {lab=gnd}
C {lab_pin.sym} 2860 380 0 1 {name=ld14 sig_type=std_logic lab=gnd}
T {same ballast as QR1, QR2; collectors share MD1, MD2} 2400 470 0 0 0.25 0.25 {}
T {emitters on emit1, an outer group: same DC level as emit4 on the symmetric bus} 2400 500 0 0 0.25 0.25 {}
T {decoder on vddl: off3 = bo1 NOR bo0, off4 = NOT bo1} 3100 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 80 0 0 {name=MNP1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 50 3220 30 {lab=vddl}
C {lab_pin.sym} 3220 30 0 1 {name=le1 sig_type=std_logic lab=vddl}
N 3180 80 3160 80 {lab=bo1}
C {lab_pin.sym} 3160 80 0 0 {name=le2 sig_type=std_logic lab=bo1}
N 3220 110 3220 130 {lab=nor}
C {lab_pin.sym} 3220 130 0 1 {name=le3 sig_type=std_logic lab=nor}
N 3220 80 3260 80 {lab=vddl}
C {lab_pin.sym} 3260 80 0 1 {name=le4 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 230 0 0 {name=MNP0 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 200 3220 180 {lab=nor}
C {lab_pin.sym} 3220 180 0 1 {name=le5 sig_type=std_logic lab=nor}
N 3180 230 3160 230 {lab=bo0}
C {lab_pin.sym} 3160 230 0 0 {name=le6 sig_type=std_logic lab=bo0}
N 3220 260 3220 280 {lab=off3}
C {lab_pin.sym} 3220 280 0 1 {name=le7 sig_type=std_logic lab=off3}
N 3220 230 3260 230 {lab=vddl}
C {lab_pin.sym} 3260 230 0 1 {name=le8 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 380 0 0 {name=MNN1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 350 3220 330 {lab=off3}
C {lab_pin.sym} 3220 330 0 1 {name=le9 sig_type=std_logic lab=off3}
N 3180 380 3160 380 {lab=bo1}
C {lab_pin.sym} 3160 380 0 0 {name=le10 sig_type=std_logic lab=bo1}
N 3220 410 3220 430 {lab=gnd}
C {lab_pin.sym} 3220 430 0 1 {name=le11 sig_type=std_logic lab=gnd}
N 3220 380 3260 380 {lab=gnd}
C {lab_pin.sym} 3260 380 0 1 {name=le12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 380 0 0 {name=MNN0 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 350 3420 330 {lab=off3}
C {lab_pin.sym} 3420 330 0 1 {name=le13 sig_type=std_logic lab=off3}
N 3380 380 3360 380 {lab=bo0}
C {lab_pin.sym} 3360 380 0 0 {name=le14 sig_type=std_logic lab=bo0}
N 3420 410 3420 430 {lab=gnd}
C {lab_pin.sym} 3420 430 0 1 {name=le15 sig_type=std_logic lab=gnd}
N 3420 380 3460 380 {lab=gnd}
C {lab_pin.sym} 3460 380 0 1 {name=le16 sig_type=std_logic lab=gnd}
T {minimum logic at 2 um, the narrowest width the section's wiring takes} 3100 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 80 0 0 {name=MIP l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3720 50 3720 30 {lab=vddl}
C {lab_pin.sym} 3720 30 0 1 {name=le17 sig_type=std_logic lab=vddl}
N 3680 80 3660 80 {lab=bo1}
C {lab_pin.sym} 3660 80 0 0 {name=le18 sig_type=std_logic lab=bo1}
N 3720 110 3720 130 {lab=off4}
C {lab_pin.sym} 3720 130 0 1 {name=le19 sig_type=std_logic lab=off4}
N 3720 80 3760 80 {lab=vddl}
C {lab_pin.sym} 3760 80 0 1 {name=le20 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 230 0 0 {name=MIN l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3720 200 3720 180 {lab=off4}
C {lab_pin.sym} 3720 180 0 1 {name=le21 sig_type=std_logic lab=off4}
N 3680 230 3660 230 {lab=bo1}
C {lab_pin.sym} 3660 230 0 0 {name=le22 sig_type=std_logic lab=bo1}
N 3720 260 3720 280 {lab=gnd}
C {lab_pin.sym} 3720 280 0 1 {name=le23 sig_type=std_logic lab=gnd}
N 3720 230 3760 230 {lab=gnd}
C {lab_pin.sym} 3760 230 0 1 {name=le24 sig_type=std_logic lab=gnd}
