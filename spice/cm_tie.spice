* input switches, data in normal mode and vcm on both sampler inputs during calibration
.subckt cm_tie vdd vss inp inn vcm cal xp xn

* cal inverter
xm_pc cal_n cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nc cal_n cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* series gates, on with cal low
* at 1.08 V the nmos half barely conducts at 0.85 V, so the pmos half carries the signal
xm_sp_p xp cal inp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_sp_n xp cal_n inp vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm_sn_p xn cal inn vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_sn_n xn cal_n inn vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* shunt gates to vcm, on with cal high
xm_hp_p xp cal_n vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_hp_n xp cal vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_hn_p xn cal_n vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_hn_n xn cal vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
c_wire_caln cal_n vss 1f
c_wire_xp xp vss 2f
c_wire_xn xn vss 2f
.ends cm_tie
