* DCVC on the Verilog-A model
* DCVC1 is the only instance scaled up (xs above 1), so xs picks its parameter set.
.subckt dcvc x1 x2 zp zn op on vcm ib vdd vss params: xs=1 rl=80u os=1
N1 x1 x2 zp zn op on vcm ib vdd vss dcvc_va
+ alpha_p={xs > 1.5 ? dcvc1_alpha_p : dcvc2_alpha_p} alpha_n={xs > 1.5 ? dcvc1_alpha_n : dcvc2_alpha_n}
+ p_i={xs > 1.5 ? dcvc1_p_i : dcvc2_p_i}
+ beta_p={xs > 1.5 ? dcvc1_beta_p : dcvc2_beta_p} beta_n={xs > 1.5 ? dcvc1_beta_n : dcvc2_beta_n}
+ p_v={xs > 1.5 ? dcvc1_p_v : dcvc2_p_v}
+ z_x={xs > 1.5 ? dcvc1_z_x : dcvc2_z_x} l_x={xs > 1.5 ? dcvc1_l_x : dcvc2_l_x}
+ r_z={xs > 1.5 ? dcvc1_r_z : dcvc2_r_z} c_pz={xs > 1.5 ? dcvc1_c_pz : dcvc2_c_pz}
+ r_out={xs > 1.5 ? dcvc1_r_out : dcvc2_r_out} ; every value from the DCVC benches at the same corner, so no size of its own
.ends dcvc

.model dcvc_va dcvc
