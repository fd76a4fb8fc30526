* mirrortrim 60 GHz input network, pumped and replica sides

* Lumped coil with the series loss of Q = 15 at 60 GHz
.subckt mt_coil a b l=1n
Lcoil a loss {l}
Rloss loss b {3.769911e11*l/15}
.ends mt_coil

.subckt mt_frontend rf_in rf_p rf_n bb_p bb_n vss

* pumped side
* match: series coil, then a near-minimum MIM to ground
Xmatch_p rf_in match_p mt_coil l=1.11n
Xshunt_p match_p vss cap_cmim w=1.16u l=1.16u
Xcouple_p match_p rf_p cap_cmim w=2.57u l=2.57u

* quarter-wave pi at 452 ohm, its near arm completed by the 2 fF wire to the base
Xnear_p rf_p vss cap_cmim w=1.555u l=1.555u
Xquarter_p rf_p quarter_p mt_coil l=1.2n
Xfar_p quarter_p vss cap_cmim w=1.925u l=1.925u

* low-pass arm and 60 GHz trap at the baseband end
Xfilter_p quarter_p bb_p mt_coil l=0.19n
Xtrapl_p bb_p trap_p mt_coil l=0.783n
Xtrapc_p trap_p vss cap_cmim w=2.395u l=2.395u

* replica side, its input terminated in 50 ohm
Xterm_n term_n vss vss rppd w=4u l=0.5u b=0 m=1
Xmatch_n term_n match_n mt_coil l=1.11n
Xshunt_n match_n vss cap_cmim w=1.16u l=1.16u
Xcouple_n match_n rf_n cap_cmim w=2.57u l=2.57u
Xnear_n rf_n vss cap_cmim w=1.555u l=1.555u
Xquarter_n rf_n quarter_n mt_coil l=1.2n
Xfar_n quarter_n vss cap_cmim w=1.925u l=1.925u
Xfilter_n quarter_n bb_n mt_coil l=0.19n
Xtrapl_n bb_n trap_n mt_coil l=0.783n
Xtrapc_n trap_n vss cap_cmim w=2.395u l=2.395u

.ends mt_frontend
