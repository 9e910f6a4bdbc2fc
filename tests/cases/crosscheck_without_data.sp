* Charge-step deck that runs but writes no data file
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include values.sp

* FRONT END
.subckt front_end in tia nc mid vdd rst rst_b

* inverter, two fingers on each device as the primitive draws it
XMN tia in 0 0 sg13_lv_nmos w={wn} l={length} ng=2
XMP tia in vdd vdd sg13_lv_pmos w={wp} l={length} ng=2
Cwire_int in tia {c_wire_int}

* reset transmission gate with half-size dummies
XSN in rst tia 0 sg13_lv_nmos w={switch_wn} l={switch_length} ng=2
XSP in rst_b tia vdd sg13_lv_pmos w={switch_wp} l={switch_length} ng=2
XDNA in rst_b in 0 sg13_lv_nmos w={switch_wn/2} l={switch_length} ng=1
XDNB tia rst_b tia 0 sg13_lv_nmos w={switch_wn/2} l={switch_length} ng=1
XDPA in rst in vdd sg13_lv_pmos w={switch_wp/2} l={switch_length} ng=1
XDPB tia rst tia vdd sg13_lv_pmos w={switch_wp/2} l={switch_length} ng=1

* photodiode and wiring
Cpd in 0 {c_pd}
Cwire_in in 0 {c_wire_in}
Cwire_tia tia 0 {c_wire_tia}

* divider
C1_nc nc mid {c1}
C2 mid 0 {c2}
C1_in mid in {c1}

* VGA input, coupled through Cc and restored to vb during reset
Cc tia g1 {c_c}
Cg1 g1 0 {c_g1}
Sg1 g1 vb rst 0 hold
Vb vb 0 {v_b}

* PAIR AND CASCODES
* Every VGA node sits at 0 V here and moves as the transistor-level one does about its bias;
* the pair's gate drive is g1 less vb.
Egate gate 0 g1 vb 1
Cgs g1 s1 {c_gs}
Cgd g1 d1 {c_gd}
Gpair1 s1 d1 s1 gate {gm}
Gbody1 s1 d1 s1 0 {gmb}
Rpair1 s1 d1 {1/gds}
Gpair2 s2 d2 s2 0 {gm+gmb}
Rpair2 s2 d2 {1/gds}
Rtail1 s1 0 {1/gds_tail}
Rtail2 s2 0 {1/gds_tail}
Cs1 s1 0 {c_s1}
Cs2 s2 0 {c_s2}
Gcascode1 d1 nl1 d1 0 {gm_cascode}
Rcascode1 d1 nl1 {1/gds_cascode}
Gcascode2 d2 nl2 d2 0 {gm_cascode}
Rcascode2 d2 nl2 {1/gds_cascode}
Cd1 d1 0 {c_d}
Cd2 d2 0 {c_d+c_gd}
Rload1 nl1 0 {r_load}
Rload2 nl2 0 {r_load}
Cnl1 nl1 0 {c_nl1}
Cnl2 nl2 0 {c_nl2}

Rdeg s1 s2 {r_degeneration}

* attenuator units on g1, written by crosscheck.py at code 15
.include network.sp

* follower onto nc
Gfollower nc 0 nc nl1 {gm_follower}
Rout nc 0 {r_out}
Cfollower nl1 nc {c_follower_gs}
Cnc nc 0 {c_nc}
Vref ref 0 {v_ref}

* mid held during reset
Smid mid ref rst 0 hold
.ends front_end

.model hold sw vt={vdd/2} vh=0 ron=1 roff=1e12

* SUPPLY AND RESET
Vdd vdd 0 {vdd}
Vrst rst 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset + t_edge} 0)
Vrst_b rst_b 0 PWL(0 0 {t_reset} 0 {t_reset + t_edge} {vdd})

* LIGHT AND DARK COPIES
* Both copies share one transient, so they see the same time steps and the
* difference holds only the charge step.
Xlight in_light tia_light nc_light mid_light vdd rst rst_b front_end
Xdark in_dark tia_dark nc_dark mid_dark vdd rst rst_b front_end

* photocurrent out of in, as the settle bench places it
Iphoto in_light 0 PULSE(0 {charge/t_width} {t_charge} {t_rise} {t_rise} {t_width - t_rise} 1)

.tran {t_step} {t_stop} 0 {t_step}

.control
save v(in_light) v(tia_light) v(in_dark) v(tia_dark) v(nc_light) v(nc_dark)
run
set wr_singlescale
set wr_vecnames
.endc
.end
