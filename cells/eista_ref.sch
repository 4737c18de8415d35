v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -800 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -760 0 0 {name=p4 lab=refsel}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=pd}
C {opin.sym} -540 -660 0 0 {name=p6 lab=iout}
T {mode logic} -600 -560 0 0 0.3 0.3 {}
T {on = refsel and not pd runs the reference, pin_on = not refsel and not pd passes the iref pin} -600 -530 0 0 0.2 0.2 {}
T {minimum gates, nothing here is on the signal or bias path} -600 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -440 0 0 {name=MI1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -440 0 0 {name=l1 lab=refsel}
C {lab_pin.sym} -540 -470 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -540 -410 0 1 {name=l3 lab=refselb}
N -540 -440 -510 -440 {lab=vdd}
C {lab_pin.sym} -510 -440 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -340 0 0 {name=MI1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -340 0 0 {name=l5 lab=refsel}
C {lab_pin.sym} -540 -370 0 1 {name=l6 lab=refselb}
C {lab_pin.sym} -540 -310 0 1 {name=l7 lab=vss}
N -540 -340 -510 -340 {lab=vss}
C {lab_pin.sym} -510 -340 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -440 0 0 {name=MO1P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -440 0 0 {name=l9 lab=refselb}
C {lab_pin.sym} -340 -470 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -340 -410 0 1 {name=l11 lab=on_mid}
N -340 -440 -310 -440 {lab=vdd}
C {lab_pin.sym} -310 -440 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -340 0 0 {name=MO2P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -340 0 0 {name=l13 lab=pd}
C {lab_pin.sym} -340 -370 0 1 {name=l14 lab=on_mid}
C {lab_pin.sym} -340 -310 0 1 {name=l15 lab=on}
N -340 -340 -310 -340 {lab=vdd}
C {lab_pin.sym} -310 -340 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -240 0 0 {name=MO1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -240 0 0 {name=l17 lab=refselb}
C {lab_pin.sym} -340 -270 0 1 {name=l18 lab=on}
C {lab_pin.sym} -340 -210 0 1 {name=l19 lab=vss}
N -340 -240 -310 -240 {lab=vss}
C {lab_pin.sym} -310 -240 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -140 0 0 {name=MO2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -140 0 0 {name=l21 lab=pd}
C {lab_pin.sym} -340 -170 0 1 {name=l22 lab=on}
C {lab_pin.sym} -340 -110 0 1 {name=l23 lab=vss}
N -340 -140 -310 -140 {lab=vss}
C {lab_pin.sym} -310 -140 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -440 0 0 {name=MI2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -440 0 0 {name=l25 lab=on}
C {lab_pin.sym} -140 -470 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -140 -410 0 1 {name=l27 lab=onb}
N -140 -440 -110 -440 {lab=vdd}
C {lab_pin.sym} -110 -440 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -340 0 0 {name=MI2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -340 0 0 {name=l29 lab=on}
C {lab_pin.sym} -140 -370 0 1 {name=l30 lab=onb}
C {lab_pin.sym} -140 -310 0 1 {name=l31 lab=vss}
N -140 -340 -110 -340 {lab=vss}
C {lab_pin.sym} -110 -340 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -440 0 0 {name=MS1P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -440 0 0 {name=l33 lab=refsel}
C {lab_pin.sym} 60 -470 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 60 -410 0 1 {name=l35 lab=pin_mid}
N 60 -440 90 -440 {lab=vdd}
C {lab_pin.sym} 90 -440 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -340 0 0 {name=MS2P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -340 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 60 -370 0 1 {name=l38 lab=pin_mid}
C {lab_pin.sym} 60 -310 0 1 {name=l39 lab=pin_on}
N 60 -340 90 -340 {lab=vdd}
C {lab_pin.sym} 90 -340 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=MS1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -240 0 0 {name=l41 lab=refsel}
C {lab_pin.sym} 60 -270 0 1 {name=l42 lab=pin_on}
C {lab_pin.sym} 60 -210 0 1 {name=l43 lab=vss}
N 60 -240 90 -240 {lab=vss}
C {lab_pin.sym} 90 -240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -140 0 0 {name=MS2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -140 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 60 -170 0 1 {name=l46 lab=pin_on}
C {lab_pin.sym} 60 -110 0 1 {name=l47 lab=vss}
N 60 -140 90 -140 {lab=vss}
C {lab_pin.sym} 90 -140 0 1 {name=l48 lab=vss}
T {dac input selection} -600 0 0 0 0.3 0.3 {}
T {iout sits at the dac diode, about 1.2 v, where only nmos switches conduct well} -600 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 120 0 0 {name=MTN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 120 0 0 {name=l49 lab=pin_on}
C {lab_pin.sym} -540 90 0 1 {name=l50 lab=iout}
C {lab_pin.sym} -540 150 0 1 {name=l51 lab=iref}
N -540 120 -510 120 {lab=vss}
C {lab_pin.sym} -510 120 0 1 {name=l52 lab=vss}
T {iref pin switch} -600 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 120 0 0 {name=MCL l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 120 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -340 90 0 1 {name=l54 lab=iref}
C {lab_pin.sym} -340 150 0 1 {name=l55 lab=vdd}
N -340 120 -310 120 {lab=vdd}
C {lab_pin.sym} -310 120 0 1 {name=l56 lab=vdd}
T {clamp, returns a driven iref to vdd} -400 180 0 0 0.2 0.2 {}
T {while the switch is open} -400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 120 0 0 {name=MSO l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 120 0 0 {name=l57 lab=on}
C {lab_pin.sym} -140 90 0 1 {name=l58 lab=iout}
C {lab_pin.sym} -140 150 0 1 {name=l59 lab=dout}
N -140 120 -110 120 {lab=vss}
C {lab_pin.sym} -110 120 0 1 {name=l60 lab=vss}
T {reference output switch} -200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 120 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 60 90 0 1 {name=l62 lab=iout}
C {lab_pin.sym} 60 150 0 1 {name=l63 lab=vss}
N 60 120 90 120 {lab=vss}
C {lab_pin.sym} 90 120 0 1 {name=l64 lab=vss}
T {power-down holds the dac off} 0 180 0 0 0.2 0.2 {}
T {constant-gm reference, K = 4, 10 uA out at typical} 600 -900 0 0 0.3 0.3 {}
T {i = 2 (1 - 1/sqrt(K))^2 / (mu cox (w/l) rs^2) sets gm of m1 to 1/rs, and the conveyor pair devices} 600 -870 0 0 0.2 0.2 {}
T {at the same length and current density follow it, so rx follows rs and not mobility} 600 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -760 0 0 {name=MP1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -760 0 0 {name=l65 lab=gp}
C {lab_pin.sym} 660 -790 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 660 -730 0 1 {name=l67 lab=f1}
N 660 -760 690 -760 {lab=vdd}
C {lab_pin.sym} 690 -760 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -660 0 0 {name=MPC1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -660 0 0 {name=l69 lab=cp}
C {lab_pin.sym} 660 -690 0 1 {name=l70 lab=f1}
C {lab_pin.sym} 660 -630 0 1 {name=l71 lab=h1}
N 660 -660 690 -660 {lab=vdd}
C {lab_pin.sym} 690 -660 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -540 0 0 {name=MSL l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -540 0 0 {name=l73 lab=on}
C {lab_pin.sym} 660 -570 0 1 {name=l74 lab=h1}
C {lab_pin.sym} 660 -510 0 1 {name=l75 lab=cn}
N 660 -540 690 -540 {lab=vss}
C {lab_pin.sym} 690 -540 0 1 {name=l76 lab=vss}
T {loop switch, opens the left branch when off} 710 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -540 0 0 {name=MSC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -540 0 0 {name=l77 lab=onb}
C {lab_pin.sym} 360 -570 0 1 {name=l78 lab=cn}
C {lab_pin.sym} 360 -510 0 1 {name=l79 lab=vss}
N 360 -540 390 -540 {lab=vss}
C {lab_pin.sym} 390 -540 0 1 {name=l80 lab=vss}
T {holds the open branch at vss while off} 220 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -440 0 0 {name=RN w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -470 0 0 {name=l81 lab=cn}
C {lab_pin.sym} 660 -410 0 0 {name=l82 lab=gn}
T {30 kohm, 0.3 v across it puts the m1 drain} 710 -450 0 0 0.2 0.2 {}
T {about vdsat + 0.1 v above vss (wide swing)} 710 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -340 0 0 {name=MNC1 l=1u w=7.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.55p ad=1.425p ps=16.36u pd=8.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -340 0 0 {name=l83 lab=cn}
C {lab_pin.sym} 660 -370 0 1 {name=l84 lab=gn}
C {lab_pin.sym} 660 -310 0 1 {name=l85 lab=d1}
N 660 -340 690 -340 {lab=vss}
C {lab_pin.sym} 690 -340 0 1 {name=l86 lab=vss}
T {cascode twice as wide as m1, so its vgs stays below m1 vgs} 710 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -240 0 0 {name=M1 l=1.15u w=3.75u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X as=0.9p ad=0.9p ps=6.44u pd=6.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -240 0 0 {name=l87 lab=gn}
C {lab_pin.sym} 660 -270 0 1 {name=l88 lab=d1}
C {lab_pin.sym} 660 -210 0 1 {name=l89 lab=vss}
N 660 -240 690 -240 {lab=vss}
C {lab_pin.sym} 690 -240 0 1 {name=l90 lab=vss}
T {three 1.25u fingers at the conveyor pair length,} 710 -250 0 0 0.2 0.2 {}
T {2.67 uA per um as in the pair at code 64} 710 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -760 0 0 {name=MP2 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -760 0 0 {name=l91 lab=gp}
C {lab_pin.sym} 1260 -790 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1260 -730 0 1 {name=l93 lab=f2}
N 1260 -760 1290 -760 {lab=vdd}
C {lab_pin.sym} 1290 -760 0 1 {name=l94 lab=vdd}
T {mirror 1:1:1, l = 2u for matching and output resistance} 1310 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -660 0 0 {name=MPC2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -660 0 0 {name=l95 lab=cp}
C {lab_pin.sym} 1260 -690 0 1 {name=l96 lab=f2}
C {lab_pin.sym} 1260 -630 0 1 {name=l97 lab=gp}
N 1260 -660 1290 -660 {lab=vdd}
C {lab_pin.sym} 1290 -660 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/rppd.sym} 1260 -560 0 0 {name=RP w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -590 0 0 {name=l99 lab=gp}
C {lab_pin.sym} 1260 -530 0 0 {name=l100 lab=cp}
T {30 kohm sets the pmos cascode gates 0.3 v below the mirror gates} 1310 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -440 0 0 {name=MNC2 l=1u w=7.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.55p ad=1.425p ps=16.36u pd=8.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -440 0 0 {name=l101 lab=cn}
C {lab_pin.sym} 1260 -470 0 1 {name=l102 lab=cp}
C {lab_pin.sym} 1260 -410 0 1 {name=l103 lab=d2}
N 1260 -440 1290 -440 {lab=vss}
C {lab_pin.sym} 1290 -440 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -340 0 0 {name=M2 l=1.15u w=15u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X as=3.225p ad=2.85p ps=22.66u pd=19.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -340 0 0 {name=l105 lab=gn}
C {lab_pin.sym} 1260 -370 0 1 {name=l106 lab=d2}
C {lab_pin.sym} 1260 -310 0 1 {name=l107 lab=src}
N 1260 -340 1290 -340 {lab=vss}
C {lab_pin.sym} 1290 -340 0 1 {name=l108 lab=vss}
T {K = 4, twelve fingers as in m1} 1310 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -240 0 0 {name=RS w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -270 0 0 {name=l109 lab=src}
C {lab_pin.sym} 1260 -210 0 0 {name=l110 lab=rmid}
T {rs, about 8 kohm of rppd (+170 ppm/K)} 1310 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 -140 0 0 {name=RH w=1e-6 l=1.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -170 0 0 {name=l111 lab=rmid}
C {lab_pin.sym} 1260 -110 0 0 {name=l112 lab=vss}
T {about 2.4 kohm of rhigh (-2300 ppm/K) in series. its length sets the drift} 1310 -150 0 0 0.2 0.2 {}
T {of f0 with temperature, which it holds within about 1% from -40 to 85 C} 1310 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -760 0 0 {name=MP3 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -760 0 0 {name=l113 lab=gp}
C {lab_pin.sym} 1860 -790 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1860 -730 0 1 {name=l115 lab=f3}
N 1860 -760 1890 -760 {lab=vdd}
C {lab_pin.sym} 1890 -760 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -660 0 0 {name=MPC3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -660 0 0 {name=l117 lab=cp}
C {lab_pin.sym} 1860 -690 0 1 {name=l118 lab=f3}
C {lab_pin.sym} 1860 -630 0 1 {name=l119 lab=dout}
N 1860 -660 1890 -660 {lab=vdd}
C {lab_pin.sym} 1890 -660 0 1 {name=l120 lab=vdd}
T {output copy} 1910 -660 0 0 0.2 0.2 {}
T {gate line capacitors} 1840 -500 0 0 0.3 0.3 {}
T {gp follows vdd on a supply ramp, so the ramp alone never starts the loop} 1840 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -380 0 0 {name=MCP l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1860 -380 0 0 {name=l121 lab=gp}
C {lab_pin.sym} 1900 -410 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1900 -350 0 1 {name=l123 lab=vdd}
N 1900 -380 1930 -380 {lab=vdd}
C {lab_pin.sym} 1930 -380 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -260 0 0 {name=MCN l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1860 -260 0 0 {name=l125 lab=gn}
C {lab_pin.sym} 1900 -290 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1900 -230 0 1 {name=l127 lab=vss}
N 1900 -260 1930 -260 {lab=vss}
C {lab_pin.sym} 1930 -260 0 1 {name=l128 lab=vss}
T {start-up} 600 0 0 0 0.3 0.3 {}
T {sense rises while the loop is off and the block is on, and the injector then pulls gp low.} 600 30 0 0 0.2 0.2 {}
T {running, m1 gate holds sense near vss and the injector leaks only picoamps into the loop} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 140 0 0 {name=MSE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 140 0 0 {name=l129 lab=onb}
C {lab_pin.sym} 660 110 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 660 170 0 1 {name=l131 lab=sup}
N 660 140 690 140 {lab=vdd}
C {lab_pin.sym} 690 140 0 1 {name=l132 lab=vdd}
T {enable, so the injector is gated by on} 710 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=MSU l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 240 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 660 210 0 1 {name=l134 lab=sup}
C {lab_pin.sym} 660 270 0 1 {name=l135 lab=sense}
N 660 240 690 240 {lab=vdd}
C {lab_pin.sym} 690 240 0 1 {name=l136 lab=vdd}
T {long pull-up, about 1 uA} 710 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 340 0 0 {name=MSD l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 340 0 0 {name=l137 lab=gn}
C {lab_pin.sym} 660 310 0 1 {name=l138 lab=sense}
C {lab_pin.sym} 660 370 0 1 {name=l139 lab=vss}
N 660 340 690 340 {lab=vss}
C {lab_pin.sym} 690 340 0 1 {name=l140 lab=vss}
T {detector on m1 gate, many times the pull-up} 710 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 340 0 0 {name=MSF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 340 0 0 {name=l141 lab=onb}
C {lab_pin.sym} 1060 310 0 1 {name=l142 lab=sense}
C {lab_pin.sym} 1060 370 0 1 {name=l143 lab=vss}
N 1060 340 1090 340 {lab=vss}
C {lab_pin.sym} 1090 340 0 1 {name=l144 lab=vss}
T {holds sense low when off} 1110 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MSI l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 140 0 0 {name=l145 lab=sense}
C {lab_pin.sym} 1060 110 0 1 {name=l146 lab=gp}
C {lab_pin.sym} 1060 170 0 1 {name=l147 lab=vss}
N 1060 140 1090 140 {lab=vss}
C {lab_pin.sym} 1090 140 0 1 {name=l148 lab=vss}
T {injector} 1110 140 0 0 0.2 0.2 {}
T {holds while off} -600 460 0 0 0.3 0.3 {}
T {with pd high or refsel low each node of the loop and of the mode gates has a path to a rail} -600 490 0 0 0.2 0.2 {}
T {narrow and long, so they carry leakage only and never fight the running loop hard at the pd edge} -600 510 0 0 0.2 0.2 {}
T {the on_mid and pin_mid holds take the other branch's output as gate, low wherever their own stack can float} -600 530 0 0 0.2 0.2 {}
T {and high wherever a hold would fight the stack} -600 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 640 0 0 {name=MHON l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 640 0 0 {name=l149 lab=pin_on}
C {lab_pin.sym} -540 610 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} -540 670 0 1 {name=l151 lab=on_mid}
N -540 640 -510 640 {lab=vdd}
C {lab_pin.sym} -510 640 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 640 0 0 {name=MHPIN l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 640 0 0 {name=l153 lab=on}
C {lab_pin.sym} -340 610 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} -340 670 0 1 {name=l155 lab=pin_mid}
N -340 640 -310 640 {lab=vdd}
C {lab_pin.sym} -310 640 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 640 0 0 {name=MHGP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 640 0 0 {name=l157 lab=on}
C {lab_pin.sym} -140 610 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} -140 670 0 1 {name=l159 lab=gp}
N -140 640 -110 640 {lab=vdd}
C {lab_pin.sym} -110 640 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 640 0 0 {name=MHF1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 640 0 0 {name=l161 lab=on}
C {lab_pin.sym} 60 610 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 60 670 0 1 {name=l163 lab=f1}
N 60 640 90 640 {lab=vdd}
C {lab_pin.sym} 90 640 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 640 0 0 {name=MHF2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 640 0 0 {name=l165 lab=on}
C {lab_pin.sym} 260 610 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 260 670 0 1 {name=l167 lab=f2}
N 260 640 290 640 {lab=vdd}
C {lab_pin.sym} 290 640 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 640 0 0 {name=MHF3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 640 0 0 {name=l169 lab=on}
C {lab_pin.sym} 460 610 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 460 670 0 1 {name=l171 lab=f3}
N 460 640 490 640 {lab=vdd}
C {lab_pin.sym} 490 640 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 640 0 0 {name=MHH1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 640 0 0 {name=l173 lab=on}
C {lab_pin.sym} 660 610 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 660 670 0 1 {name=l175 lab=h1}
N 660 640 690 640 {lab=vdd}
C {lab_pin.sym} 690 640 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MHDOUT l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 640 0 0 {name=l177 lab=on}
C {lab_pin.sym} 860 610 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 860 670 0 1 {name=l179 lab=dout}
N 860 640 890 640 {lab=vdd}
C {lab_pin.sym} 890 640 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 800 0 0 {name=MHD1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 800 0 0 {name=l181 lab=onb}
C {lab_pin.sym} -540 770 0 1 {name=l182 lab=d1}
C {lab_pin.sym} -540 830 0 1 {name=l183 lab=vss}
N -540 800 -510 800 {lab=vss}
C {lab_pin.sym} -510 800 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 800 0 0 {name=MHD2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 800 0 0 {name=l185 lab=onb}
C {lab_pin.sym} -340 770 0 1 {name=l186 lab=d2}
C {lab_pin.sym} -340 830 0 1 {name=l187 lab=vss}
N -340 800 -310 800 {lab=vss}
C {lab_pin.sym} -310 800 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 800 0 0 {name=MHSUP l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 800 0 0 {name=l189 lab=onb}
C {lab_pin.sym} -140 770 0 1 {name=l190 lab=sup}
C {lab_pin.sym} -140 830 0 1 {name=l191 lab=vss}
N -140 800 -110 800 {lab=vss}
C {lab_pin.sym} -110 800 0 1 {name=l192 lab=vss}
