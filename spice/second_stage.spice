* second stage, cross-coupled inverters on a clocked PMOS tail
.subckt second_stage vdd vss ckb di_p di_n out_p out_n

* clocked tail, wide so top stays near vdd
xm_tail top ckb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u

* cross-coupled inverters, pmos heavy: at ss and -40 C the pmos pair does most of the regeneration
xm_pp out_p out_n top vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xm_pn out_n out_p top vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xm_np out_p out_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nn out_n out_p vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* transfer pair, holds both outputs low while di is high
* sized for gain from di as it releases, and a wider pair slows di and widens the trim step at ss_cold
xm_tp out_p di_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm_tn out_n di_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
.ends second_stage
