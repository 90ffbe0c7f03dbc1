* first stage of the double-tail sense amplifier
.subckt first_stage vdd vss xp xn ck di_p di_n

* input pair, 2.4 um2 each for 3.6 mV sigma, long so that its low gm/Id puts more input
* voltage on each unit's charge and the trim compresses less
xm_inp di_p xp tail vss sg13_lv_nmos w=6u l=0.4u ng=8 as=1.275p ad=1.020p ps=10.90u pd=8.72u
xm_inn di_n xn tail vss sg13_lv_nmos w=6u l=0.4u ng=8 as=1.275p ad=1.020p ps=10.90u pd=8.72u

* clocked tail, narrow for more differential at di before regeneration
xm_tail tail ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u

* precharge, restores di within the low half of ck
xm_prep di_p ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_pren di_n ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends first_stage
