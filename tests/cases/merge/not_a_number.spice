* a finger whose source area on line 4 is not a number
.subckt sw a g b VSS
XF0 a g b VSS sg13_lv_nmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF1 a g b VSS sg13_lv_nmos w=4u l=0.13u as=0.7.6p ad=0.76p ps=4.38u pd=4.38u
.ends sw
