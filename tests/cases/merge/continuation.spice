* fingers written over continuation lines, one of them with a comment between its lines
.subckt sw a g b VSS
XF0 a g b VSS sg13_lv_nmos
+ w=4u l=0.13u
+ as=1.36p ad=0.76p ps=8.68u pd=4.38u
XF1 a g b VSS sg13_lv_nmos w=4u
* inner finger
+ l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF2 a g VSS VSS sg13_lv_nmos w=4u
+ l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
.ends sw
