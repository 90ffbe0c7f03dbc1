* binary-weighted trim on one integration node
.subckt trim_array vdd vss ckd di en0 en1 en2 en3 en4 half

* bit drivers: nand of enable and ckd, widths scaled with the bit so every gate edge is alike
* the pmos on ckd is three times wide because its rise closes the injection window
xm_dh_pe gate_h half vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dh_pc gate_h ckd vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xm_dh_ne gate_h half stack_h vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dh_nc stack_h ckd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xm_d0_pe gate_0 en0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_d0_pc gate_0 ckd vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xm_d0_ne gate_0 en0 stack_0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_d0_nc stack_0 ckd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xm_d1_pe gate_1 en1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_d1_pc gate_1 ckd vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_d1_ne gate_1 en1 stack_1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_d1_nc stack_1 ckd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xm_d2_pe gate_2 en2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_d2_pc gate_2 ckd vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xm_d2_ne gate_2 en2 stack_2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_d2_nc stack_2 ckd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

xm_d3_pe gate_3 en3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_d3_pc gate_3 ckd vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xm_d3_ne gate_3 en3 stack_3 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_d3_nc stack_3 ckd vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

xm_d4_pe gate_4 en4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xm_d4_pc gate_4 ckd vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xm_d4_ne gate_4 en4 stack_4 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xm_d4_nc stack_4 ckd vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u

* half unit, a short device of about half the unit's charge
xm_uh di gate_h vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit devices, 0.15u x 0.17u each, repeated so that every unit draws its own mismatch
xm_u0_0 di gate_0 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xm_u1_0 di gate_1 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u1_1 di gate_1 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xm_u2_0 di gate_2 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u2_1 di gate_2 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u2_2 di gate_2 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u2_3 di gate_2 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xm_u3_0 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u3_1 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u3_2 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u3_3 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u3_4 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u3_5 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u3_6 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u3_7 di gate_3 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xm_u4_0 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_1 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_2 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_3 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_4 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_5 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_6 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_7 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_8 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_9 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_10 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_11 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_12 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_13 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_14 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_u4_15 di gate_4 vdd vdd sg13_lv_pmos w=0.15u l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire estimates
c_wire_gate_h gate_h vss 0.2f
c_wire_gate_0 gate_0 vss 0.2f
c_wire_gate_1 gate_1 vss 0.4f
c_wire_gate_2 gate_2 vss 0.8f
c_wire_gate_3 gate_3 vss 1.6f
c_wire_gate_4 gate_4 vss 3.2f
.ends trim_array
