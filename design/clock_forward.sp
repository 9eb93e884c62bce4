.subckt clock_forward ph45 ph135 ph225 ph315 tf0 tf1 tf2 tf3 tf4 ckp ckn vdd vddq vss
Xmux_p vdd vss vdd vss ph45 ph135 ph225 ph315 yp vdd vss mux4
Xpredriver_p yp yp yp tf0 tf1 tf2 tf3 tf4 tf0 tf1 tf2 tf3 tf4 tf0 tf1 tf2 tf3 tf4 rp_hp0 rp_hp1 rp_hp2 rp_hp3 rp_hp4 rp_hp5 rp_hn0 rp_hn1 rp_hn2 rp_hn3 rp_hn4 rp_hn5 rp_mp0 rp_mp1 rp_mp2 rp_mp3 rp_mp4 rp_mp5 rp_mn0 rp_mn1 rp_mn2 rp_mn3 rp_mn4 rp_mn5 rp_lp0 rp_lp1 rp_lp2 rp_lp3 rp_lp4 rp_lp5 rp_ln0 rp_ln1 rp_ln2 rp_ln3 rp_ln4 rp_ln5 vdd vss predriver
Xdriver_p rp_hp0 rp_hp1 rp_hp2 rp_hp3 rp_hp4 rp_hp5 rp_hn0 rp_hn1 rp_hn2 rp_hn3 rp_hn4 rp_hn5 rp_mp0 rp_mp1 rp_mp2 rp_mp3 rp_mp4 rp_mp5 rp_mn0 rp_mn1 rp_mn2 rp_mn3 rp_mn4 rp_mn5 rp_lp0 rp_lp1 rp_lp2 rp_lp3 rp_lp4 rp_lp5 rp_ln0 rp_ln1 rp_ln2 rp_ln3 rp_ln4 rp_ln5 ckp vddq vss driver
Xpad_p ckp vddq vss pad

Xmux_n vss vdd vss vdd ph45 ph135 ph225 ph315 yn vdd vss mux4
Xpredriver_n yn yn yn tf0 tf1 tf2 tf3 tf4 tf0 tf1 tf2 tf3 tf4 tf0 tf1 tf2 tf3 tf4 rn_hp0 rn_hp1 rn_hp2 rn_hp3 rn_hp4 rn_hp5 rn_hn0 rn_hn1 rn_hn2 rn_hn3 rn_hn4 rn_hn5 rn_mp0 rn_mp1 rn_mp2 rn_mp3 rn_mp4 rn_mp5 rn_mn0 rn_mn1 rn_mn2 rn_mn3 rn_mn4 rn_mn5 rn_lp0 rn_lp1 rn_lp2 rn_lp3 rn_lp4 rn_lp5 rn_ln0 rn_ln1 rn_ln2 rn_ln3 rn_ln4 rn_ln5 vdd vss predriver
Xdriver_n rn_hp0 rn_hp1 rn_hp2 rn_hp3 rn_hp4 rn_hp5 rn_hn0 rn_hn1 rn_hn2 rn_hn3 rn_hn4 rn_hn5 rn_mp0 rn_mp1 rn_mp2 rn_mp3 rn_mp4 rn_mp5 rn_mn0 rn_mn1 rn_mn2 rn_mn3 rn_mn4 rn_mn5 rn_lp0 rn_lp1 rn_lp2 rn_lp3 rn_lp4 rn_lp5 rn_ln0 rn_ln1 rn_ln2 rn_ln3 rn_ln4 rn_ln5 ckn vddq vss driver
Xpad_n ckn vddq vss pad

* wire estimates
Cw_yp yp vss 4f
Cw_yn yn vss 4f
Cw_ckp ckp vss 10f
Cw_ckn ckn vss 10f
.ends clock_forward
