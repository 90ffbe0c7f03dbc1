* second stage, cross-coupled inverters on a clocked PMOS tail
.subckt second_stage vdd vss ckb di_p di_n out_p out_n

* clocked tail
xm_tail top ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* cross-coupled inverters, pmos heavy: at ss and -40 C the pmos pair does most of the regeneration
xm_pp out_p out_n top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_pn out_n out_p top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_np out_p out_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nn out_n out_p vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* transfer pair, holds both outputs low while di is high
xm_tp out_p di_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn out_n di_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
c_wire_outp out_p vss 1.5f
c_wire_outn out_n vss 1.5f
c_wire_top top vss 1f
.ends second_stage
