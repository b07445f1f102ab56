.subckt pair out bias vdd vss
XMdevice out bias vss vss sg13_hv_nmos w=6u l=0.5u ng=3
XRload vdd out vss rppd w=0.5u l=20u
XChold out vss cap_cmim w=5u l=5u
.ends pair
