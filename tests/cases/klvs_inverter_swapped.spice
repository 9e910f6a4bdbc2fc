* Inverter with in and out swapped on both devices
.subckt inverter in out vdd vss
XMN in out vss vss sg13_lv_nmos w=4u l=0.25u ng=2
XMP in out vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2
XDN1 vss vss vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XDN2 vss vss vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XDP1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1
XDP2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1
.ends
