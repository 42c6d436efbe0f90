* parallel devices of another W, L or finger count: only the two equal ones (XF0, XF4) merge
.subckt sw a g b VSS
XF0 a g b VSS sg13_lv_nmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF1 a g b VSS sg13_lv_nmos w=5u l=0.13u as=0.95p ad=0.95p ps=5.38u pd=5.38u
XF2 a g b VSS sg13_lv_nmos w=4u l=0.5u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF3 a g b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=4.38u pd=4.38u
XF4 a g b VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
.ends sw
