v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} 20 100 0 1 {name=p2 lab=vss}
C {ipin.sym} 200 0 0 0 {name=p3 lab=in}
C {opin.sym} 420 -60 0 0 {name=p4 lab=out}
C {ipin.sym} 20 -80 0 0 {name=p5 lab=ib}
C {ipin.sym} 460 120 0 0 {name=p6 lab=pd}
N 20 -200 120 -200 {lab=vdd}
N 120 -200 320 -200 {lab=vdd}
N 120 -200 120 -170 {lab=vdd}
N 120 -170 120 -140 {lab=vdd}
N 320 -200 320 -170 {lab=vdd}
N 320 -170 320 -140 {lab=vdd}
N 20 -80 60 -80 {lab=ib}
N 60 -80 60 -140 {lab=ib}
N 60 -140 80 -140 {lab=ib}
N 60 -80 120 -80 {lab=ib}
N 120 -110 120 -80 {lab=ib}
N 120 -80 160 -80 {lab=ib}
N 160 -80 200 -80 {lab=ib}
N 200 -80 200 -140 {lab=ib}
N 200 -140 280 -140 {lab=ib}
N 200 0 240 0 {lab=in}
N 240 0 280 0 {lab=in}
N 320 -110 320 -60 {lab=out}
N 320 -60 320 -30 {lab=out}
N 320 -30 320 0 {lab=out}
N 320 -60 380 -60 {lab=out}
N 380 -60 420 -60 {lab=out}
N 320 30 320 100 {lab=vss}
N 20 100 160 100 {lab=vss}
N 160 100 240 100 {lab=vss}
N 240 100 320 100 {lab=vss}
N 320 100 380 100 {lab=vss}
N 160 -20 160 100 {lab=vss}
N 240 60 240 100 {lab=vss}
N 380 0 380 100 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -140 0 0 {name=M3 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bias diode, one 6u finger of the mirror unit} -120 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -140 0 0 {name=M2 l=3u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=4.32p ad=4.32p ps=25.44u pd=25.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {three unit fingers, 30 uA} 360 -190 0 0 0.2 0.2 {}
T {long l for flicker and gds, vdsat fits 3.0 v} 360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {follower in its own n-well, bulk on out} 360 20 0 0 0.2 0.2 {}
T {near weak inversion for gm and low vsg} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 -50 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
T {bias route from the dac} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 30 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
T {route from node b} 180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 -30 0 0 {name=C3 model=cparasitic C=40f spiceprefix=X lvs_ignore=open}
T {follower n-well and route to the adc} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 40 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 520 10 0 1 {name=l2 lab=out}
C {lab_pin.sym} 520 70 0 1 {name=l3 lab=vss}
N 520 40 550 40 {lab=vss}
C {lab_pin.sym} 550 40 0 1 {name=l4 lab=vss}
N 460 120 480 120 {lab=pd}
C {lab_pin.sym} 480 120 0 1 {name=l5 lab=pd}
T {holds out at vss in power-down, small for its drain load on out} 570 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 220 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 220 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 520 190 0 1 {name=l7 lab=in}
C {lab_pin.sym} 520 250 0 1 {name=l8 lab=vss}
N 520 220 550 220 {lab=vss}
C {lab_pin.sym} 550 220 0 1 {name=l9 lab=vss}
T {holds node b at vss in power-down, where the conveyor leaves it floating} 570 200 0 0 0.2 0.2 {}
T {narrow and long like the dac holds, it carries leakage only} 570 220 0 0 0.2 0.2 {}
