* output latch, holds q while both outputs of the second stage sit low in reset
.subckt sr_latch vdd vss out_p out_n q qb

* input inverters, nmos heavy so set_n and reset_n fall early in the rise of out_p and out_n
xm_psp set_n out_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nsp set_n out_p vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_psn reset_n out_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nsn reset_n out_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* each output is pulled up through its own set side and pulled down directly by the other
* output of the second stage, so a falling q is one gate after out_n
xm_pq q set_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_nq q out_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_pqb qb reset_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_nqb qb out_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* keepers, weak against the drivers
xm_pkq q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nkq q qb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_pkqb qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nkqb qb q vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sr_latch
