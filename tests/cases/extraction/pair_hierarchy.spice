* hierarchical extraction of a three-finger nmos, a two-segment resistor and a capacitor

.subckt nmos_3f sub gate left right
X0 left gate right sub sg13_hv_nmos ad=1p pd=5u as=2p ps=9u w=2u l=0.5u
X1 left gate right sub sg13_hv_nmos ad=3p pd=11u as=1p ps=5u w=2u l=0.5u
X2 right gate left sub sg13_hv_nmos ad=1.5p pd=7u as=0.5p ps=3u w=2u l=0.5u
C0 gate sub 1f
C1 left right 0.5f
.ends

.subckt rppd_seg top bottom sub body
X0 top bottom sub rppd l=10u w=0.5u
C0 body sub 2f
.ends

.subckt cmim_unit top bottom
X0 top bottom cap_cmim l=5u w=5u
.ends

.subckt pair
XXMdevice vss bias out vss nmos_3f
XXRload_0 vdd mid vss XRload_0/body rppd_seg
XXRload_1 mid out vss XRload_1/body rppd_seg
XXChold out vss cmim_unit
C0 out bias 0.25f
C1 XRload_0/body out 4f
C2 out bias 0.75f
C3 vss vss 1f
.ends
