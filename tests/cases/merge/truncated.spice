* an extraction cut short: the subcircuit opened on line 2 has no .ends
.subckt sw a g b VSS
XF0 a g b VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
XF1 a g b VSS sg13_lv_nmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
C0 a g 0.02512f
