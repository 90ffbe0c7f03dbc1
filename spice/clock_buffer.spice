* clock phases for the slicer
.subckt clock_buffer vdd vss clk ck ckb ckd

* ck, two inverters
xm_p1 ck_n clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_n1 ck_n clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_p2 ck ck_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm_n2 ck ck_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ckb, an always-on transmission gate matches the first inverter's delay
xm_tgn clk_pass vdd clk vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm_tgp clk_pass vss clk vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_p3 ckb clk_pass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_n3 ckb clk_pass vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ckd, a copy of ckb for the trim drivers, so the window is one nand delay after ck rises
* its edge sets the trim step, and this size holds the range with the drawn gate nets
xm_p4 ckd clk_pass vdd vdd sg13_lv_pmos w=7.8u l=0.13u ng=4 as=2.067p ad=1.482p ps=13.53u pd=9.12u
xm_n4 ckd clk_pass vss vss sg13_lv_nmos w=3.9u l=0.13u ng=2 as=1.326p ad=0.741p ps=8.98u pd=4.56u
.ends clock_buffer
