* caparray, extracted by Magic
.subckt caparray s0_ip1 s0_ip2 s0_in1 s0_in2 s0_qp1 s0_qp2 s0_qn1 s0_qn2 s1_ip1 s1_ip2 s1_in1 s1_in2 s1_qp1 s1_qp2 s1_qn1 s1_qn2 s2_ip1 s2_ip2 s2_in1 s2_in2 s2_qp1 s2_qp2 s2_qn1 s2_qn2 s3_ip1 s3_ip2 s3_in1 s3_in2 s3_qp1 s3_qp2 s3_qn1 s3_qn2 bot0_ip bot0_in bot0_qp bot0_qn bot1_ip bot1_in bot1_qp bot1_qn bot2_ip bot2_in bot2_qp bot2_qn bot3_ip bot3_in bot3_qp bot3_qn vss
X0 s0_ip1 bot0_ip sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X2 s2_ip1 bot2_ip sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
Cw0 s0_ip1 vss 4.1532e-15
Cw1 s0_ip1 a_1204_3310# 2.214e-16
Cw2 a_1204_3310# s2_ip1 1.9871e-16
Cw3 bot0_ip vss 9.0113e-15
.ends caparray
