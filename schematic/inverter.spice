* TIA inverter, sg13_lv, one end dummy on each side of each device
.subckt inverter in out vdd vss
XMN out in vss vss sg13_lv_nmos w=4u l=0.25u ng=2
XMP out in vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2
XDN1 vss vss vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XDN2 vss vss vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XDP1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1
XDP2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1
.ends
