* gain_array, extracted by Magic (a few lines of it)
.subckt gain_array inp_i inn_i dp_i dn_i vss
X3 dn_i inp_i xcore_i_sp vss sky130_fd_pr__nfet_01v8_lvt ad=1.6 pd=10.32 as=3.2 ps=20.64 w=10 l=0.35
Cw0 xcore_i_sp vss 1.5e-13
Cw1 xcore_i_sn xcore_i_sp 4.0e-14
Cw2 xcore_i_sn vss 200f
Cw3 dp_i dn_i 0.01p
Cw4 dp_i vss 1.2e-13
Cw5 dn_i vss 1.3e-13
.ends gain_array
