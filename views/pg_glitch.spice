* pg_glitch schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_glitch din d0 d1 x b0 b1 pulse vdd vss
xckn_ck dinb din vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xckn_d1 x din vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_ckn_ckn_left dinb vss dinb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_ckn_ckn_right x vss x vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2n_n y x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_d2n_d2n_left vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_d2n_d2n_right y vss y vss sg13_lv_nmos w=1u l=0.13u ng=1
xd3n_n z y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_d3n_d3n_left vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_d3n_d3n_right z vss z vss sg13_lv_nmos w=1u l=0.13u ng=1
xnorn_a pulse din vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnorn_b pulse z vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_norn_norn_left vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_norn_norn_right vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xl0tn_tn l0m din d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l0tn_l0tn_left d0 vss d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l0tn_l0tn_right l0m vss l0m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl0hn_hn1 l0fb l0mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl0hn_hn2 l0m dinb l0fb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l0hn_l0hn_left vss vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l0hn_l0hn_right l0m vss l0m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbn_a l0mb l0m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbn_b l1mb l1m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_mbn_mbn_left l0mb vss l0mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_mbn_mbn_right l1mb vss l1mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1tn_tn l1m din d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l1tn_l1tn_left d1 vss d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l1tn_l1tn_right l1m vss l1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1hn_hn1 l1fb l1mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1hn_hn2 l1m dinb l1fb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l1hn_l1hn_left vss vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_l1hn_l1hn_right l1m vss l1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbn_a b0 l0mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbn_b b1 l1mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_bn_bn_left b0 vss b0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_bn_bn_right b1 vss b1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xckp_ck dinb din vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xckp_d1 x din vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_ckp_ckp_left dinb vdd dinb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_ckp_ckp_right x vdd x vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd2p_p y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_d2p_d2p_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_d2p_d2p_right y vdd y vdd sg13_lv_pmos w=2u l=0.13u ng=1
xd3p_p z y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_d3p_d3p_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_d3p_d3p_right z vdd z vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnorp_a nm din vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnorp_b pulse z nm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_norp_norp_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_norp_norp_right pulse vdd pulse vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl0tp_tp l0m dinb d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l0tp_l0tp_left d0 vdd d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l0tp_l0tp_right l0m vdd l0m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl0hp_hp1 l0fa l0mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl0hp_hp2 l0m din l0fa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l0hp_l0hp_left vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l0hp_l0hp_right l0m vdd l0m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbp_a l0mb l0m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbp_b l1mb l1m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_mbp_mbp_left l0mb vdd l0mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_mbp_mbp_right l1mb vdd l1mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl1tp_tp l1m dinb d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l1tp_l1tp_left d1 vdd d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l1tp_l1tp_right l1m vdd l1m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl1hp_hp1 l1fa l1mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl1hp_hp2 l1m din l1fa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l1hp_l1hp_left vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_l1hp_l1hp_right l1m vdd l1m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbp_a b0 l0mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbp_b b1 l1mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_bp_bp_left b0 vdd b0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_bp_bp_right b1 vdd b1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends pg_glitch
