* three fingers on the same nets, the second already carrying m=2
.subckt sw a g b VIN
XF0 a g b VIN sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=1.52p ps=16.68u pd=8.38u
XF1 a g b VIN sg13_lv_pmos w=8u l=0.13u ng=1 as=1.52p ad=1.52p ps=8.38u pd=8.38u m=2
XF2 a g b VIN sg13_lv_pmos w=8u l=0.13u ng=1 as=1.52p ad=2.72p ps=8.38u pd=16.68u
.ends sw
