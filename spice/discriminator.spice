.subckt discriminator node ith out freeze ibias vdda vss null_out null_in clamp_drive clamp_gate clamp_sense

* bias references
XMbias ibias ibias vss vss sg13_hv_nmos w=8u l=2u $ 10 uA unit
XMpmos_reference pmos_bias ibias vss vss sg13_hv_nmos w=8u l=2u
XMpmos_diode pmos_bias pmos_bias vdda vdda sg13_hv_pmos w=6u l=1u
XMcascode_reference cascode_p ibias vss vss sg13_hv_nmos w=4u l=2u
XMcascode_diode1 cascode_mid cascode_mid vdda vdda sg13_hv_pmos w=1u l=1u
XMcascode_diode2 cascode_p cascode_p cascode_mid cascode_mid sg13_hv_pmos w=2u l=1u

* cancel source, trimmed through its reference
XMcancel_reference cancel_gate ibias vss vss sg13_hv_nmos w=14.4u l=2u $ 18 uA, 180 uA at the node
XMcancel_diode cancel_gate cancel_gate vdda vdda sg13_hv_pmos w=6u l=1u
XMcancel cascode_source cancel_gate vdda vdda sg13_hv_pmos w=60u l=1u ng=10
XMtrim cancel_gate null_in vss vss sg13_hv_nmos w=1u l=10u $ up to 4 uA, 40 uA at the node

* threshold mirror
XMthreshold_diode ith ith vdda vdda sg13_hv_pmos w=20u l=2u ng=10 $ 2 um by 2 um fingers, shared with the null copy
XMthreshold_copy cascode_source ith vdda vdda sg13_hv_pmos w=20u l=2u ng=10
XMsource_cascode node cascode_p cascode_source vdda sg13_hv_pmos w=10u l=0.4u ng=2 $ small drain on the node
* The sources' common drain rings with the clamp loop near 100 MHz at 4 uA and cost it some
* 7 degrees of margin, so it is held to vdda by a capacitor. The signal does not pass there.
XCsource cascode_source vdda cap_cmim w=13u l=13u $ 0.25 pF

* first stage rail
* The rail sits one pmos drop above a ground-referenced stack of two nmos diodes, so the idle node and
* the second inverter's threshold move together over supply and corner. The diodes run in moderate
* inversion: a single long diode in strong inversion moved the idle drive by about +3.4 mV/K, 0.29 V
* between ss_cold and ss_hot, and the cold corners lost speed to the extra distance.
XMrail_reference_source rail_gate pmos_bias vdda vdda sg13_hv_pmos w=6u l=1u
XMrail_reference rail_gate rail_gate rail_middle vss sg13_hv_nmos w=30u l=1u ng=2
XMrail_reference_lower rail_middle rail_middle vss vss sg13_hv_nmos w=30u l=1u ng=2
XMrail_source rail pmos_bias vdda vdda sg13_hv_pmos w=24u l=1u ng=4 $ 40 uA, the follower sinks what the first stage leaves
XMrail_follower vss rail_gate rail rail sg13_hv_pmos w=8u l=0.4u
XCrail rail vss cap_cmim w=18u l=18u $ 0.5 pF supplies the first stage's edge

* first stage
XMfirst_p clamp_drive node rail rail sg13_hv_pmos w=12u l=0.4u ng=2
XMfirst_n clamp_drive ibias vss vss sg13_hv_nmos w=2u l=0.5u $ 10 uA, small drain; the short length lowers the loop gain near crossover

* clamp
XMclamp clamp_sense clamp_gate node node sg13_hv_pmos w=6u l=0.4u $ keeps its gate off the rail at 40 uA
XMclamp_sense clamp_sense clamp_sense vss vss sg13_hv_nmos w=40u l=2u ng=10 $ 4 um by 2 um fingers, shared with the null copy

* output inverters
XMsecond_p second clamp_drive vdda vdda sg13_hv_pmos w=1.2u l=0.4u $ threshold well above the idle drive at 4 uA, so the clamp is cut off before it trips
XMsecond_n second clamp_drive vss vss sg13_hv_nmos w=1.4u l=0.45u
* A sink of 2.5 times the threshold current lowers the second inverter's threshold at high settings,
* where the idle drive sits lowest, and leaves it high at 4 uA, where the drive must rise until the
* clamp is cut off or the switching current falls short of the threshold.
XMtrip_source trip_mirror ith vdda vdda sg13_hv_pmos w=2u l=2u $ one finger of the threshold diode, threshold over 10
XMtrip_diode trip_mirror trip_mirror vss vss sg13_hv_nmos w=1u l=1u
XMtrip_sink second trip_mirror vss vss sg13_hv_nmos w=25u l=1u ng=5 $ 2.5 times the threshold current; idle second 0.4 V above the next threshold at 40 uA on ss_hot
XMout_p out second vdda vdda sg13_hv_pmos w=2u l=0.4u $ rising edge into the shifter's 2 um nmos
XMout_n out second vss vss sg13_hv_nmos w=0.5u l=0.45u $ release edge only

* idle null, open while freeze is high
XMfreeze_p freeze_bar freeze vdda vdda sg13_hv_pmos w=1u l=0.4u
XMfreeze_n freeze_bar freeze vss vss sg13_hv_nmos w=0.5u l=0.45u
XMnull_threshold null_source ith vdda vdda sg13_hv_pmos w=2u l=2u $ threshold over 10, one finger; smaller fingers left 0.5 uA sigma
XMnull_source_switch null_out freeze null_source vdda sg13_hv_pmos w=1u l=0.4u
XMnull_clamp null_sink clamp_sense vss vss sg13_hv_nmos w=4u l=2u $ clamp current over 10, one finger
XMnull_sink_switch null_out freeze_bar null_sink vss sg13_hv_nmos w=1u l=0.45u
XChold null_out vss cap_cmim w=36u l=36u $ 2 pF, loop crossover near 0.3 MHz

* wire estimates
Cwire_node node vss 3f
Cwire_clamp_drive clamp_drive vss 2f
Cwire_out out vss 3f

.ends discriminator
