v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {===================================================
 vbe_ref.sch  -  comparator threshold, one npn VBE
===================================================} -400 -420 0 0 0.3 0.3 {}
T {ports} -400 -260 0 0 0.25 0.25 {}
C {iopin.sym} -380 -220 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -160 0 0 {name=p3 lab=vbp}
C {ipin.sym} -380 -130 0 0 {name=p4 lab=vbpc}
C {opin.sym} -380 -100 0 0 {name=p5 lab=vbe}
T {0.5 uA copy} -20 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MS w=5u l=45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=source_drain}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=VDDA}
T {source unit, 225 um2 for 0.3 mV sigma} 80 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MC w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=source_drain}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vbe}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDDA}
T {cascode unit} 80 -80 0 0 0.2 0.2 {}
T {threshold diode} -20 20 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=vbe}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=vbe}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
T {Nx=1, 0.51-0.74 V over temperature} 80 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=vbe}
C {lab_pin.sym} 300 130 0 0 {name=l14 lab=VSS}
T {1.0 pF, kickback filter
smallest allowed, settles fastest
return to the ramp array VSS} 360 80 0 0 0.2 0.2 {}
T {wire loads, length x 0.15 fF/um} 560 -260 0 0 0.25 0.25 {}
T {40 x 40 um floorplan: copy pair above the diode, C1 beside it
minimum Metal1 or Metal2, area and fringe caps from the kit's
extraction rules, plus half again for neighbouring lines} 560 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 580 -120 0 0 {name=CW_source_drain model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l15 lab=source_drain}
C {lab_pin.sym} 580 -90 0 0 {name=l16 lab=VSS}
T {8 um, source to cascode} 600 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 -120 0 0 {name=CW_vbe model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l17 lab=vbe}
C {lab_pin.sym} 780 -90 0 0 {name=l18 lab=VSS}
T {30 um, cascode drain to the diode and C1} 800 -80 0 0 0.15 0.15 {}
