* output latch, holds q while both outputs of the second stage sit low in reset
.subckt sr_latch vdd vss out_p out_n q qb

* input inverters, nmos heavy so set_n and reset_n fall early in the rise of out_p and out_n
xm_psp set_n out_p vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm_nsp set_n out_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_psn reset_n out_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm_nsn reset_n out_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nand on the q side
xm_pq1 q set_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_pq2 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_nq1 q set_n stack_q vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_nq2 stack_q qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nand on the qb side
xm_pqb1 qb reset_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_pqb2 qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_nqb1 qb reset_n stack_qb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_nqb2 stack_qb q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
c_wire_setn set_n vss 0.5f
c_wire_resetn reset_n vss 0.5f
c_wire_q q vss 1f
c_wire_qb qb vss 1f
.ends sr_latch
