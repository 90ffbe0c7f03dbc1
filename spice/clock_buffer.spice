* clock phases for the slicer
.subckt clock_buffer vdd vss clk ck ckb ckd

* ck, two inverters
xm_p1 ck_n clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_n1 ck_n clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_p2 ck ck_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm_n2 ck ck_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ckb, an always-on transmission gate matches the first inverter's delay
* wide, because it also drives the ckd inverter
xm_tgn clk_pass vdd clk vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=9.86u pd=5.01u
xm_tgp clk_pass vss clk vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=18.36u pd=9.51u
xm_p3 ckb clk_pass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_n3 ckb clk_pass vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ckd for the trim tiles, so the window is one nand delay after ck rises
* its edge sets the trim law: a faster edge compresses the steps towards the ends of the
* range, and a slower one makes every step larger; this size keeps every step within 2 mV
* and both ranges above 40 mV at the three corners on the drawn core, whose ckd wiring
* it is sized for
xm_p4 ckd clk_pass vdd vdd sg13_lv_pmos w=10.2u l=0.13u ng=6 as=2.312p ad=1.734p ps=16.32u pd=12.24u
xm_n4 ckd clk_pass vss vss sg13_lv_nmos w=5.1u l=0.13u ng=3 as=1.156p ad=1.156p ps=8.16u pd=8.16u
.ends clock_buffer
