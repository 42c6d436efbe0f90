* parallel devices of one size but another model or another parameter: none merges
.subckt sw a g b VSS
XF0 a g b VSS sg13_lv_nmos w=4u l=0.45u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF1 a g b VSS sg13_hv_nmos w=4u l=0.45u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF2 a g b VSS sg13_lv_pmos w=4u l=0.45u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF3 a g b VSS sg13_lv_nmos w=4u l=0.45u as=0.76p ad=0.76p ps=4.38u pd=4.38u pre_layout=0
XF4 a g b VSS sg13_lv_nmos w=4u l=0.45u as=0.76p ad=0.76p ps=4.38u pd=4.38u trise=5
.ends sw
