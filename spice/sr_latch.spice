* output latch, holds q while both outputs of the second stage sit low in reset
.subckt sr_latch vdd vss out_p out_n q qb

* input inverters
* nmos heavy so set_n and reset_n fall early in the rise of out_p and out_n, with the pmos
* wide enough to keep the losing side above half supply while both outputs rise together
xm_psp set_n out_p vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.152p ps=2.96u pd=1.56u
xm_nsp set_n out_p vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xm_psn reset_n out_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.152p ps=2.96u pd=1.56u
xm_nsn reset_n out_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u

* nand on the q side
* a falling q comes one gate after a rising qb, so the stack is wide and the pmos on qb, which
* only holds q, is small to keep the load on qb low
* the set_n pmos is narrower than the reset_n one: a rising q, some 60 ps ahead of a falling
* one at ss_cold, kicks qb above the supply while neither pmos of qb drives it
xm_pq q set_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
xm_pq_hold q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nq q qb stack_q vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xm_nq_set stack_q set_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u

* nand on the qb side
xm_pqb qb reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm_pqb_hold qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nqb qb q stack_qb vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xm_nqb_reset stack_qb reset_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
.ends sr_latch
