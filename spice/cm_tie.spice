* input switches, data in normal mode and vcm on both sampler inputs during calibration
* both modes present the same impedance to xp, xn, so the kickback and the trim step match
.subckt cm_tie vdd vss inp inn vcm cal xp xn

* cal inverter, sized for the gate load of the switches
xm_pc cal_n cal vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xm_nc cal_n cal vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* series gates, on with cal low
* at 1.08 V the nmos half barely conducts at 0.85 V, so the pmos half carries the signal
* wide and long, their resistance mismatch is not common to both modes
* drawn in four fingers, not eight, so the extracted core has fewer devices to simulate
xm_sp_p mid_p cal inp vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xm_sp_n mid_p cal_n inp vss sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xm_sn_p mid_n cal inn vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xm_sn_n mid_n cal_n inn vss sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* shunt gates to vcm, on with cal high, copies of the series gates, also in four fingers
xm_hp_p mid_p cal_n tie_p vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xm_hp_n mid_p cal tie_p vss sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xm_hn_p mid_n cal_n tie_n vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xm_hn_n mid_n cal tie_n vss sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* stand-ins for the 50 ohm data sources
xr_hp tie_p vcm vss rsil w=1u l=6u
xr_hn tie_n vcm vss rsil w=1u l=6u

* common input resistors, about 650 ohm, shared by both modes so their mismatch calibrates out
xr_xp mid_p xp vss rppd w=1u l=2.3u
xr_xn mid_n xn vss rppd w=1u l=2.3u
.ends cm_tie
