* split.spice: three fingers, two varactor fingers and untouched lines, in the
* form that Magic's extraction writes (hand-written test input)
.subckt core vdd vss a b g t
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X3 t a t vss sg13_lv_nmos ad=1.7p pd=10.68u as=25.84p ps=0.22256m w=5u l=0.5u pre_layout=0
X4 t a t vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X5 a b vss vss npn13g2 nx=1
X6 a b cap_cmim l=3.3u w=3.3u
Cw0 a b 3.16e-18
.ends core
