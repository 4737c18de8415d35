v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -120 -380 0 0 {name=p3 lab=vcm}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=pd}
T {power-down switches, one at each end of the string with equal on-resistance (about 0.3 kohm),} -360 -560 0 0 0.2 0.2 {}
T {so the halves stay equal and vcm moves less than 1 mV at every corner} -360 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -460 0 0 {name=MSW l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 -460 0 0 {name=l27 lab=pd}
C {lab_pin.sym} 0 -490 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 0 -430 0 1 {name=l29 lab=string}
N 0 -460 30 -460 {lab=vdd}
C {lab_pin.sym} 30 -460 0 1 {name=l30 lab=vdd}
T {upper half, 4 x 27.4 kohm} 60 -420 0 0 0.2 0.2 {}
T {w = 1u keeps rppd near its sheet value and matching} 60 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=R1 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -370 0 0 {name=l1 lab=string}
C {lab_pin.sym} 0 -310 0 0 {name=l2 lab=top1}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R2 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l3 lab=top1}
C {lab_pin.sym} 0 -210 0 0 {name=l4 lab=top2}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=R3 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l5 lab=top2}
C {lab_pin.sym} 0 -110 0 0 {name=l6 lab=top3}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R4 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 0 0 {name=l7 lab=top3}
C {lab_pin.sym} 0 -10 0 0 {name=l8 lab=vcm}
T {lower half, same units as the upper half so vcm = vdd/2} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R5 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 0 90 0 0 {name=l10 lab=bottom1}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R6 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=bottom1}
C {lab_pin.sym} 0 190 0 0 {name=l12 lab=bottom2}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R7 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=bottom2}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=bottom3}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R8 w=1e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l15 lab=bottom3}
C {lab_pin.sym} 0 390 0 0 {name=l16 lab=bottom4}
T {decoupling, 4 x 2.5 pF: 10 pF sets kT/C near 20 uV rms} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 500 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 600 30 0 0 {name=l24 lab=vss}
T {vcm runs to the driving stage} 700 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 700 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 460 0 0 {name=MSWN l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 460 0 0 {name=l31 lab=pdb}
C {lab_pin.sym} 0 430 0 1 {name=l32 lab=bottom4}
C {lab_pin.sym} 0 490 0 1 {name=l33 lab=vss}
N 0 460 30 460 {lab=vss}
C {lab_pin.sym} 30 460 0 1 {name=l34 lab=vss}
T {6u nmos matches the 20u pmos at the top} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 380 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -300 380 0 0 {name=l35 lab=pd}
C {lab_pin.sym} -260 350 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -260 410 0 1 {name=l37 lab=pdb}
N -260 380 -230 380 {lab=vdd}
C {lab_pin.sym} -230 380 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 480 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -300 480 0 0 {name=l39 lab=pd}
C {lab_pin.sym} -260 450 0 1 {name=l40 lab=pdb}
C {lab_pin.sym} -260 510 0 1 {name=l41 lab=vss}
N -260 480 -230 480 {lab=vss}
C {lab_pin.sym} -230 480 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 160 0 0 {name=MHOLD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 160 0 0 {name=l43 lab=pd}
C {lab_pin.sym} 300 130 0 1 {name=l44 lab=vcm}
C {lab_pin.sym} 300 190 0 1 {name=l45 lab=vss}
N 300 160 330 160 {lab=vss}
C {lab_pin.sym} 330 160 0 1 {name=l46 lab=vss}
T {holds vcm at vss in power-down} 350 150 0 0 0.2 0.2 {}
