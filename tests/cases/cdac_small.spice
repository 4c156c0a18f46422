* A few units of the P array, as Magic writes them
.subckt cdac VINP VGP TOPP VCM VGT VSS
X1 TOPP xp_p2 cap_cmim l=2u w=2u
X2 TOPP xp_p2 cap_cmim
+ l=2u w=2u
X3 TOPP xp_p1 cap_cmim l=2u w=2u
X4 xp_v1 xp_pb cap_cmim l=1.5u w=3u
X5 VSS VSS cap_cmim l=2u w=2u
Cw0 TOPP VSS 6.8e-14
Cw1 TOPP xp_p2 4.5f
X20 VCM VGT TOPP VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X21 VINP VGP xp_v1 VSS sg13_lv_nmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=0.13u
X22 VINP VGP xp_p1 VSS sg13_lv_nmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=0.13u
.ends
