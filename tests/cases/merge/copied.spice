* kit cells, parasitic capacitors, MIM units and resistors around two fingers: all copied as written
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

* ds_cell, extracted by Magic
.subckt ds_cell VIN VSS A Y
.param kc=100e-12
X0 Y A VIN VSS sg13g2_inv_1
X1 Y A VIN VSS sg13g2_inv_1
X2 Y VSS cap_cmim l=73.99999u w=73.99999u
X3 Y VSS cap_cmim l=73.99999u w=73.99999u
XR1 n1 VSS VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR2 n1 Y VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
X4 Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X5 Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
C0 Y A 0.02512f
C1 VIN Y 0
Cw113 n1 A 1.589e-17
C2 Y VSS 6.55657p $ **FLOATING
R1 n1 n2 12.5
.ends ds_cell
