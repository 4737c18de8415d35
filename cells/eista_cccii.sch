v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -500 0 0 {name=p3 lab=y}
C {iopin.sym} -700 -460 0 1 {name=p4 lab=x}
C {opin.sym} -640 -420 0 0 {name=p5 lab=zn}
C {opin.sym} -640 -380 0 0 {name=p6 lab=zp}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=ib}
T {tail mirror} -340 -700 0 0 0.3 0.3 {}
T {fingers 10 : 8 : 2 of 20u, so each tail carries 0.8 ib} -340 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=MPB l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X as=44p ad=38p ps=244.4u pd=203.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 -600 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -280 -630 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -570 0 1 {name=l3 lab=ib}
N -280 -600 -250 -600 {lab=vdd}
C {lab_pin.sym} -250 -600 0 1 {name=l4 lab=vdd}
T {ib diode, same fingers as the tails} -330 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -600 0 0 {name=MPBL l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=7.6p ps=81.36u pd=40.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -60 -600 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -20 -630 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -20 -570 0 1 {name=l7 lab=bn}
N -20 -600 10 -600 {lab=vdd}
C {lab_pin.sym} 10 -600 0 1 {name=l8 lab=vdd}
T {0.2 ib to the nmos diode} -70 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -600 0 0 {name=MPT l=1u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=36.4p ad=30.4p ps=203.64u pd=163.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -600 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 240 -630 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 240 -570 0 1 {name=l11 lab=sp}
N 240 -600 270 -600 {lab=vdd}
C {lab_pin.sym} 270 -600 0 1 {name=l12 lab=vdd}
T {pmos tail, near weak inversion} 190 -540 0 0 0.2 0.2 {}
T {for headroom at 3.0 v} 190 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 120 0 0 {name=MNB l=4u w=64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=21.76p ad=12.16p ps=129.36u pd=64.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -60 120 0 0 {name=l13 lab=bn}
C {lab_pin.sym} -20 90 0 1 {name=l14 lab=bn}
C {lab_pin.sym} -20 150 0 1 {name=l15 lab=vss}
N -20 120 10 120 {lab=vss}
C {lab_pin.sym} 10 120 0 1 {name=l16 lab=vss}
T {2 : 8 fingers of 32u} -70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 120 0 0 {name=MNT l=4u w=256u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=58.24p ad=48.64p ps=323.64u pd=259.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 120 0 0 {name=l17 lab=bn}
C {lab_pin.sym} 240 90 0 1 {name=l18 lab=sn}
C {lab_pin.sym} 240 150 0 1 {name=l19 lab=vss}
N 240 120 270 120 {lab=vss}
C {lab_pin.sym} 270 120 0 1 {name=l20 lab=vss}
T {nmos tail, near weak inversion} 190 180 0 0 0.2 0.2 {}
T {for headroom at 3.0 v. l = 4u because its vds} 190 200 0 0 0.2 0.2 {}
T {follows vdd/2 while the diode's stays} 190 220 0 0 0.2 0.2 {}
T {pmos pair} 160 -440 0 0 0.3 0.3 {}
T {own n-well on sp, so no body effect} 160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=MPY l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -300 0 0 {name=l21 lab=y}
C {lab_pin.sym} 240 -330 0 1 {name=l22 lab=sp}
C {lab_pin.sym} 240 -270 0 1 {name=l23 lab=dnp}
N 240 -300 270 -300 {lab=sp}
C {lab_pin.sym} 270 -300 0 1 {name=l24 lab=sp}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -300 0 0 {name=MPX l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -300 0 0 {name=l25 lab=x}
C {lab_pin.sym} 500 -330 0 1 {name=l26 lab=sp}
C {lab_pin.sym} 500 -270 0 1 {name=l27 lab=x}
N 500 -300 530 -300 {lab=sp}
C {lab_pin.sym} 530 -300 0 1 {name=l28 lab=sp}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -300 0 0 {name=MPZ l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -300 0 0 {name=l29 lab=x}
C {lab_pin.sym} 760 -330 0 1 {name=l30 lab=sp}
C {lab_pin.sym} 760 -270 0 1 {name=l31 lab=zp}
N 760 -300 790 -300 {lab=sp}
C {lab_pin.sym} 790 -300 0 1 {name=l32 lab=sp}
T {w/l sets rx with the nmos pair, vsg at full scale} 160 -240 0 0 0.2 0.2 {}
T {is held by the tail headroom at 3.0 v} 160 -220 0 0 0.2 0.2 {}
T {nmos pair} 160 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -100 0 0 {name=MNY l=1.15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -100 0 0 {name=l33 lab=y}
C {lab_pin.sym} 240 -130 0 1 {name=l34 lab=dpn}
C {lab_pin.sym} 240 -70 0 1 {name=l35 lab=sn}
N 240 -100 270 -100 {lab=vss}
C {lab_pin.sym} 270 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MNX l=1.15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -100 0 0 {name=l37 lab=x}
C {lab_pin.sym} 500 -130 0 1 {name=l38 lab=x}
C {lab_pin.sym} 500 -70 0 1 {name=l39 lab=sn}
N 500 -100 530 -100 {lab=vss}
C {lab_pin.sym} 530 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -100 0 0 {name=MNZ l=1.15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -100 0 0 {name=l41 lab=x}
C {lab_pin.sym} 760 -130 0 1 {name=l42 lab=zn}
C {lab_pin.sym} 760 -70 0 1 {name=l43 lab=sn}
N 760 -100 790 -100 {lab=vss}
C {lab_pin.sym} 790 -100 0 1 {name=l44 lab=vss}
T {smallest gate above 1 um2 for flicker, short l flattens gm at full scale} 160 -40 0 0 0.2 0.2 {}
T {and offsets moderate inversion at the lowest code in the rx law} 160 -20 0 0 0.2 0.2 {}
T {load of the nmos pair, diode and copies to x and zp} 960 -700 0 0 0.3 0.3 {}
T {w/l sets vsg, which leaves the nmos pair saturated at full scale. small gates keep} 960 -670 0 0 0.2 0.2 {}
T {the mirror pole far above f0, since its delay raises Q} 960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MPL1 l=1.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -600 0 0 {name=l45 lab=dpn}
C {lab_pin.sym} 1020 -630 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1020 -570 0 1 {name=l47 lab=dpn}
N 1020 -600 1050 -600 {lab=vdd}
C {lab_pin.sym} 1050 -600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -600 0 0 {name=MPL2 l=1.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 -600 0 0 {name=l49 lab=dpn}
C {lab_pin.sym} 1280 -630 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1280 -570 0 1 {name=l51 lab=x}
N 1280 -600 1310 -600 {lab=vdd}
C {lab_pin.sym} 1310 -600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -600 0 0 {name=MPL3 l=1.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 -600 0 0 {name=l53 lab=dpn}
C {lab_pin.sym} 1540 -630 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1540 -570 0 1 {name=l55 lab=zp}
N 1540 -600 1570 -600 {lab=vdd}
C {lab_pin.sym} 1570 -600 0 1 {name=l56 lab=vdd}
T {y-side copy, cancels the two thirds of the x current} 1440 -540 0 0 0.2 0.2 {}
T {that the z device misses} 1440 -520 0 0 0.2 0.2 {}
T {load of the pmos pair, diode and copies to x and zn} 960 40 0 0 0.3 0.3 {}
T {w/l sets vgs, which leaves the pmos pair saturated at full scale. small gates keep} 960 70 0 0 0.2 0.2 {}
T {the mirror pole far above f0, since its delay raises Q} 960 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=MNL1 l=1.5u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 120 0 0 {name=l57 lab=dnp}
C {lab_pin.sym} 1020 90 0 1 {name=l58 lab=dnp}
C {lab_pin.sym} 1020 150 0 1 {name=l59 lab=vss}
N 1020 120 1050 120 {lab=vss}
C {lab_pin.sym} 1050 120 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=MNL2 l=1.5u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 120 0 0 {name=l61 lab=dnp}
C {lab_pin.sym} 1280 90 0 1 {name=l62 lab=x}
C {lab_pin.sym} 1280 150 0 1 {name=l63 lab=vss}
N 1280 120 1310 120 {lab=vss}
C {lab_pin.sym} 1310 120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 120 0 0 {name=MNL3 l=1.5u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 120 0 0 {name=l65 lab=dnp}
C {lab_pin.sym} 1540 90 0 1 {name=l66 lab=zn}
C {lab_pin.sym} 1540 150 0 1 {name=l67 lab=vss}
N 1540 120 1570 120 {lab=vss}
C {lab_pin.sym} 1570 120 0 1 {name=l68 lab=vss}
T {y-side copy} 1440 180 0 0 0.2 0.2 {}
T {wire loads} -340 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -300 370 0 0 {name=l69 lab=x}
C {lab_pin.sym} -300 430 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -160 370 0 0 {name=l71 lab=zn}
C {lab_pin.sym} -160 430 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -20 370 0 0 {name=l73 lab=zp}
C {lab_pin.sym} -20 430 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 120 370 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 120 430 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 260 370 0 0 {name=l77 lab=sp}
C {lab_pin.sym} 260 430 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 400 370 0 0 {name=l79 lab=dpn}
C {lab_pin.sym} 400 430 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 400 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 540 370 0 0 {name=l81 lab=dnp}
C {lab_pin.sym} 540 430 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 400 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 680 370 0 0 {name=l83 lab=ib}
C {lab_pin.sym} 680 430 0 0 {name=l84 lab=vss}
T {x runs to its capacitor and the next y, ib to the dac} -340 470 0 0 0.2 0.2 {}
T {sp includes the well of the pmos pair} -340 490 0 0 0.2 0.2 {}
