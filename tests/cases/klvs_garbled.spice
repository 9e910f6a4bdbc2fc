* Inverter cut off in the middle of a line by a bad merge
.subckt inverter in out vdd vss
XMN out in vss vss sg13_lv_nmos w=2u l=0.25u ng=2
XMP out in vdd vdd sg13_lv_pmos w=6u l=0.2<<<<<<< HEAD
XDN1 vss vss vss vss sg13_lv_nmos w=1u l=0.25u ng=1
.ends
