* an end finger and an inner finger of one switch: unequal source diffusion, merge to their mean
.subckt sw a g b VSS
XF0 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
XF1 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
.ends sw
