* one size written four ways, areas and perimeters in every suffix and in plain exponents
.subckt sw a g b VSS
XF0 a g b VSS sg13_lv_nmos w=70u l=16u as=2f ad=3e-15 ps=4u pd=0.5m
XF1 a g b VSS sg13_lv_nmos w=70e-6 l=16000n as=0.002p ad=0.000003n ps=4000n pd=500e-6
XF2 a g b VSS sg13_lv_nmos w=0.07m l=0.016M as=2e-3P ad=3E-15 ps=4U pd=5e-4
XF3 a g b VSS sg13_lv_nmos w=7e-5 l=1.6e-5 as=2e-21meg ad=3e-24g ps=4e-18t pd=5e-7k
.ends sw
