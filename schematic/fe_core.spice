* Front-end core: inverter TIA with reset, C1-C2-C1 divider, AC-coupled PMOS VGA with a
* capacitive gain code at its input, a follower on nc, and a DC loop that balances the pair
.subckt fe_core in tia nc rst rst_b th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 nc_en ibias vdd vss

* TIA
XINV in tia vdd vss inverter wn=4u wp=8u l=0.25u fingers=2
XRST in tia rst rst_b vdd vss reset_switch wn=0.5u wp=1u l=0.13u

* DIVIDER
* mid is cleared through a gate with half-size dummies, like the TIA reset, because a
* bare NMOS there put about 50 mV of pedestal on tia at code 15.
XDIV nc mid in vss cap_divider c1_units=2 c2_units=2 unit=2.4u
XMID mid vss rst rst_b vdd vss reset_switch wn=1u wp=2u l=0.13u

* VGA INPUT
* tia reaches g1 through Cc, and g1 is restored to vb during rst. vb is a replica of a
* tail's headroom and the pair's V_SG below vdd, at the pair's current density.
XCC tia g1 vss mim_cap units=1 unit=5.1u
XRG1 g1 vb rst rst_b vdd vss reset_switch wn=0.5u wp=1u l=0.13u
XVBR vdd vm vm vr vss rppd_pair w=1u l=2.9u
XVBP vb vb vr vdd lv_device_pmos w=8u l=0.13u fingers=4
XVBN vb ibias vss vss lv_device w=16u l=1u fingers=8
XVBC vb vss vss mim_cap units=1 unit=2.4u

* GAIN CODE
* Unit k hangs on g1 while th_k is high; code k drives th1 to thk low and takes units 1 to
* k off, so the gain rises with the code. Unit 1 is on only at code 0, where the tails are
* off. Units below the kit's smallest MIM are two MIMs in series with the switch between
* them. sizing/attenuator.py sizes the units for equal steps of C_M.
XATT1 g1 u1 vss mim_cap units=1 unit=2.35u
XASW1 u1 th1 w1 vss lv_device w=0.3u l=0.13u fingers=2
XATB1 w1 vss vss mim_cap units=1 unit=2.35u
XATT2 g1 u2 vss mim_cap units=1 unit=8.23u
XASW2 u2 th2 vss vss lv_device w=4.84u l=0.13u fingers=2
XATT3 g1 u3 vss mim_cap units=1 unit=6.32u
XASW3 u3 th3 vss vss lv_device w=2.87u l=0.13u fingers=2
XATT4 g1 u4 vss mim_cap units=1 unit=5.13u
XASW4 u4 th4 vss vss lv_device w=1.89u l=0.13u fingers=2
XATT5 g1 u5 vss mim_cap units=1 unit=4.32u
XASW5 u5 th5 vss vss lv_device w=1.35u l=0.13u fingers=2
XATT6 g1 u6 vss mim_cap units=1 unit=3.72u
XASW6 u6 th6 vss vss lv_device w=1.01u l=0.13u fingers=2
XATT7 g1 u7 vss mim_cap units=1 unit=3.27u
XASW7 u7 th7 vss vss lv_device w=0.78u l=0.13u fingers=2
XATT8 g1 u8 vss mim_cap units=1 unit=2.92u
XASW8 u8 th8 vss vss lv_device w=0.62u l=0.13u fingers=2
XATT9 g1 u9 vss mim_cap units=1 unit=2.63u
XASW9 u9 th9 vss vss lv_device w=0.51u l=0.13u fingers=2
XATT10 g1 u10 vss mim_cap units=1 unit=2.4u
XASW10 u10 th10 vss vss lv_device w=0.42u l=0.13u fingers=2
XATT11 g1 u11 vss mim_cap units=1 unit=2.2u
XASW11 u11 th11 vss vss lv_device w=0.36u l=0.13u fingers=2
XATT12 g1 u12 vss mim_cap units=1 unit=2.03u
XASW12 u12 th12 vss vss lv_device w=0.31u l=0.13u fingers=2
XATT13 g1 u13 vss mim_cap units=1 unit=2.69u
XASW13 u13 th13 w13 vss lv_device w=0.3u l=0.13u fingers=2
XATB13 w13 vss vss mim_cap units=1 unit=2.69u
XATT14 g1 u14 vss mim_cap units=1 unit=2.51u
XASW14 u14 th14 w14 vss lv_device w=0.3u l=0.13u fingers=2
XATB14 w14 vss vss mim_cap units=1 unit=2.51u
XATT15 g1 u15 vss mim_cap units=1 unit=2.35u
XASW15 u15 th15 w15 vss lv_device w=0.3u l=0.13u fingers=2
XATB15 w15 vss vss mim_cap units=1 unit=2.35u

* VGA
* One fixed degeneration of about 200 Ohm, both halves of an rppd_pair in parallel.
XPAIR dc1 dc2 g1 g2 s1 s2 vdd lv_pair_pmos w=12u l=0.13u fingers=6
XCAS1 nl1 vss dc1 vdd lv_device_pmos w=12u l=0.13u fingers=6
XCAS2 nl2 vss dc2 vdd lv_device_pmos w=12u l=0.13u fingers=6
XLOAD nl1 vss nl2 vss vss rppd_pair w=0.5u l=2.4u
XTAIL1 pbt s1 vdd mirror_pmos w=2u l=0.25u ratio=6 fingers=2
XTAIL2 s2 pbt vdd vdd lv_device_pmos w=12u l=0.25u fingers=12
XDEG s1 s2 s1 s2 vss rppd_pair w=2u l=0.5u

* NC DRIVER
* The follower's well is its source, so it has no body effect. Its current source sits on
* pb, which carries 30 uA so that the swing on nc that reaches pb through the source's
* drain overlap dies out within the settling window.
XFOL vss nl1 nc nc lv_device_pmos w=12u l=0.13u fingers=6
XBP pb nc vdd mirror_pmos w=8u l=0.25u ratio=3 fingers=2

* DC LOOP
* A small amplifier compares the load nodes and moves g2 during rst only: its tail and its
* output are both cut for the rest of the bit. g2 holds on Cg2 to vss, so the step does not
* reach it through a bias line.
XCH g2 vss vss mim_cap units=20 unit=2.4u
XOTA oa ota nl2 nl1 so so vdd lv_pair_pmos w=2u l=0.5u fingers=4
XOTM oa ota vss mirror w=1u l=4u ratio=1 fingers=2
XOTT st pb vdd vdd lv_device_pmos w=0.3u l=3u fingers=2
XOTG so rst_b st vdd lv_device_pmos w=1u l=0.13u fingers=2
XSG2 g2 ota rst rst_b vdd vss reset_switch wn=1u wp=2u l=0.13u

* BIAS
* ibias sets pb for the follower and the loop amplifier, and vb. The tails have their own
* diode, pbt, fed from an NMOS leg through XEN1; nc_en low opens that leg and pulls pbt to
* vdd.
XBN ibias pb vss mirror w=4u l=1u ratio=3 fingers=2
XBN2 xen ibias vss vss lv_device w=4u l=1u fingers=2
XEN1 pbt nc_en xen vss lv_device w=2u l=0.13u fingers=2
XEN2 pbt nc_en vdd vdd lv_device_pmos w=1u l=0.13u fingers=2
.ends
