* output latch, holds q while both outputs of the second stage sit low in reset
.subckt sr_latch vdd vss out_p out_n q qb

* input inverters, nmos heavy so set_n and reset_n fall early in the rise of out_p and out_n
xm_psp set_n out_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nsp set_n out_p vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_psn reset_n out_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_nsn reset_n out_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* nand on the q side, late input qb next to the output
xm_pq1 q set_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_pq2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nq1 q qb stack_q vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_nq2 stack_q set_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* nand on the qb side, late input q next to the output
xm_pqb1 qb reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_pqb2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nqb1 qb q stack_qb vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_nqb2 stack_qb reset_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire estimates
c_wire_setn set_n vss 0.5f
c_wire_resetn reset_n vss 0.5f
c_wire_q q vss 1f
c_wire_qb qb vss 1f
.ends sr_latch
