* Path from in ^ to out v
.include "./models.sp"
.include "path_rise.sp_1.subckt"
.tran 1e-13 5.93e-10

.print tran v(in) v(lead1/A) v(lead1/Y) v(lead2/A) v(lead2/Y) v(s1/A) v(s1/Y) v(s2/A) v(s2/Y) v(s3/A) v(s3/Y) v(s4/A) v(s4/Y) v(s5/A) v(s5/Y) v(s6/A) v(s6/Y) v(s7/A) v(s7/Y) v(s8/A) v(s8/Y) v(s9/A) v(s9/Y) v(s10/A) v(s10/Y) v(s11/A) v(s11/Y) v(load1/A) v(load1/Y) v(load2/A) v(load2/Y) v(out)

**************
* Input source
**************

v1 in 0 pwl(
+0.000e+00 0.000e+00
+4.969e-11 1.800e+00
+5.929e-10 1.800e+00
+)

*****************
* Stage instances
*****************

xstage1 in lead1/A stage1
xstage2 lead1/A lead1/Y lead2/A stage2
xstage3 lead2/A lead2/Y s1/A stage3
xstage4 s1/A s1/Y s2/A stage4
xstage5 s2/A s2/Y s3/A stage5
xstage6 s3/A s3/Y s4/A stage6
xstage7 s4/A s4/Y s5/A stage7
xstage8 s5/A s5/Y s6/A stage8
xstage9 s6/A s6/Y s7/A stage9
xstage10 s7/A s7/Y s8/A stage10
xstage11 s8/A s8/Y s9/A stage11
xstage12 s9/A s9/Y s10/A stage12
xstage13 s10/A s10/Y s11/A stage13
xstage14 s11/A s11/Y load1/A stage14
xstage15 load1/A load1/Y load2/A stage15
xstage16 load2/A load2/Y out stage16

***************
* Stage subckts
***************

.subckt stage1 in lead1/A
* Net in
* Net has no parasitics.
R1 in lead1/A 1.000e-04
.ends

.subckt stage2 lead1/A lead1/Y lead2/A
* Gate lead1 A -> Y
xlead1 lead1/A lead1/B lead1/VGND lead1/VNB lead1/VPB lead1/VPWR lead1/Y sky130_fd_sc_hd__nand2_1
v1 lead1/B 0 1.800
v2 lead1/VGND 0 0.000
v3 lead1/VNB 0 0.000
v4 lead1/VPB 0 1.800
v5 lead1/VPWR 0 1.800

* Load pins
* Net n0
* Net has no parasitics.
R1 lead1/Y lead2/A 1.000e-04
.ends

.subckt stage3 lead2/A lead2/Y s1/A
* Gate lead2 A -> Y
xlead2 lead2/A lead2/B lead2/VGND lead2/VNB lead2/VPB lead2/VPWR lead2/Y sky130_fd_sc_hd__nand2_1
v1 lead2/B 0 1.800
v2 lead2/VGND 0 0.000
v3 lead2/VNB 0 0.000
v4 lead2/VPB 0 1.800
v5 lead2/VPWR 0 1.800

* Load pins
* Net n1
* Net has no parasitics.
R1 lead2/Y s1/A 1.000e-04
.ends

.subckt stage4 s1/A s1/Y s2/A
* Gate s1 A -> Y
xs1 s1/A s1/B s1/VGND s1/VNB s1/VPB s1/VPWR s1/Y sky130_fd_sc_hd__nand2_1
v1 s1/B 0 1.800
v2 s1/VGND 0 0.000
v3 s1/VNB 0 0.000
v4 s1/VPB 0 1.800
v5 s1/VPWR 0 1.800

* Load pins
* Net n2
* Net has no parasitics.
R1 s1/Y s2/A 1.000e-04
.ends

.subckt stage5 s2/A s2/Y s3/A
* Gate s2 A -> Y
xs2 s2/A s2/B s2/VGND s2/VNB s2/VPB s2/VPWR s2/Y sky130_fd_sc_hd__nand2_1
v1 s2/B 0 1.800
v2 s2/VGND 0 0.000
v3 s2/VNB 0 0.000
v4 s2/VPB 0 1.800
v5 s2/VPWR 0 1.800

* Load pins
* Net n3
* Net has no parasitics.
R1 s2/Y s3/A 1.000e-04
.ends

.subckt stage6 s3/A s3/Y s4/A
* Gate s3 A -> Y
xs3 s3/A s3/B s3/VGND s3/VNB s3/VPB s3/VPWR s3/Y sky130_fd_sc_hd__nand2_1
v1 s3/B 0 1.800
v2 s3/VGND 0 0.000
v3 s3/VNB 0 0.000
v4 s3/VPB 0 1.800
v5 s3/VPWR 0 1.800

* Load pins
* Net n4
* Net has no parasitics.
R1 s3/Y s4/A 1.000e-04
.ends

.subckt stage7 s4/A s4/Y s5/A
* Gate s4 A -> Y
xs4 s4/A s4/B s4/VGND s4/VNB s4/VPB s4/VPWR s4/Y sky130_fd_sc_hd__nand2_1
v1 s4/B 0 1.800
v2 s4/VGND 0 0.000
v3 s4/VNB 0 0.000
v4 s4/VPB 0 1.800
v5 s4/VPWR 0 1.800

* Load pins
* Net n5
* Net has no parasitics.
R1 s4/Y s5/A 1.000e-04
.ends

.subckt stage8 s5/A s5/Y s6/A
* Gate s5 A -> Y
xs5 s5/A s5/B s5/VGND s5/VNB s5/VPB s5/VPWR s5/Y sky130_fd_sc_hd__nand2_1
v1 s5/B 0 1.800
v2 s5/VGND 0 0.000
v3 s5/VNB 0 0.000
v4 s5/VPB 0 1.800
v5 s5/VPWR 0 1.800

* Load pins
* Net n6
* Net has no parasitics.
R1 s5/Y s6/A 1.000e-04
.ends

.subckt stage9 s6/A s6/Y s7/A
* Gate s6 A -> Y
xs6 s6/A s6/B s6/VGND s6/VNB s6/VPB s6/VPWR s6/Y sky130_fd_sc_hd__nand2_1
v1 s6/B 0 1.800
v2 s6/VGND 0 0.000
v3 s6/VNB 0 0.000
v4 s6/VPB 0 1.800
v5 s6/VPWR 0 1.800

* Load pins
* Net n7
* Net has no parasitics.
R1 s6/Y s7/A 1.000e-04
.ends

.subckt stage10 s7/A s7/Y s8/A
* Gate s7 A -> Y
xs7 s7/A s7/B s7/VGND s7/VNB s7/VPB s7/VPWR s7/Y sky130_fd_sc_hd__nand2_1
v1 s7/B 0 1.800
v2 s7/VGND 0 0.000
v3 s7/VNB 0 0.000
v4 s7/VPB 0 1.800
v5 s7/VPWR 0 1.800

* Load pins
* Net n8
* Net has no parasitics.
R1 s7/Y s8/A 1.000e-04
.ends

.subckt stage11 s8/A s8/Y s9/A
* Gate s8 A -> Y
xs8 s8/A s8/B s8/VGND s8/VNB s8/VPB s8/VPWR s8/Y sky130_fd_sc_hd__nand2_1
v1 s8/B 0 1.800
v2 s8/VGND 0 0.000
v3 s8/VNB 0 0.000
v4 s8/VPB 0 1.800
v5 s8/VPWR 0 1.800

* Load pins
* Net n9
* Net has no parasitics.
R1 s8/Y s9/A 1.000e-04
.ends

.subckt stage12 s9/A s9/Y s10/A
* Gate s9 A -> Y
xs9 s9/A s9/B s9/VGND s9/VNB s9/VPB s9/VPWR s9/Y sky130_fd_sc_hd__nand2_1
v1 s9/B 0 1.800
v2 s9/VGND 0 0.000
v3 s9/VNB 0 0.000
v4 s9/VPB 0 1.800
v5 s9/VPWR 0 1.800

* Load pins
* Net n10
* Net has no parasitics.
R1 s9/Y s10/A 1.000e-04
.ends

.subckt stage13 s10/A s10/Y s11/A
* Gate s10 A -> Y
xs10 s10/A s10/B s10/VGND s10/VNB s10/VPB s10/VPWR s10/Y sky130_fd_sc_hd__nand2_1
v1 s10/B 0 1.800
v2 s10/VGND 0 0.000
v3 s10/VNB 0 0.000
v4 s10/VPB 0 1.800
v5 s10/VPWR 0 1.800

* Load pins
* Net n11
* Net has no parasitics.
R1 s10/Y s11/A 1.000e-04
.ends

.subckt stage14 s11/A s11/Y load1/A
* Gate s11 A -> Y
xs11 s11/A s11/B s11/VGND s11/VNB s11/VPB s11/VPWR s11/Y sky130_fd_sc_hd__nand2_1
v1 s11/B 0 1.800
v2 s11/VGND 0 0.000
v3 s11/VNB 0 0.000
v4 s11/VPB 0 1.800
v5 s11/VPWR 0 1.800

* Load pins
* Net n12
* Net has no parasitics.
R1 s11/Y load1/A 1.000e-04
.ends

.subckt stage15 load1/A load1/Y load2/A
* Gate load1 A -> Y
xload1 load1/A load1/B load1/VGND load1/VNB load1/VPB load1/VPWR load1/Y sky130_fd_sc_hd__nand2_1
v1 load1/B 0 1.800
v2 load1/VGND 0 0.000
v3 load1/VNB 0 0.000
v4 load1/VPB 0 1.800
v5 load1/VPWR 0 1.800

* Load pins
* Net n13
* Net has no parasitics.
R1 load1/Y load2/A 1.000e-04
.ends

.subckt stage16 load2/A load2/Y out
* Gate load2 A -> Y
xload2 load2/A load2/B load2/VGND load2/VNB load2/VPB load2/VPWR load2/Y sky130_fd_sc_hd__nand2_1
v1 load2/B 0 1.800
v2 load2/VGND 0 0.000
v3 load2/VNB 0 0.000
v4 load2/VPB 0 1.800
v5 load2/VPWR 0 1.800

* Load pins
* Net out
* Net has no parasitics.
R1 load2/Y out 1.000e-04
.ends

.end
